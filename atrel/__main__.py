import sys

# an interrupt while the modules still load gets the same one-line message as one during a command
try:
    from atrel.cli import main
    status = main()
except KeyboardInterrupt:
    print("interrupted", file=sys.stderr)
    status = 130

sys.exit(status)
