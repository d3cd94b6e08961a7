import sys

from atrel.cli import main

sys.exit(main())
