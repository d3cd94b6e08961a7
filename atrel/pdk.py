import os
from pathlib import Path


class KitMissing(Exception):
    pass


def path(*parts):
    """A file or folder of the IHP SG13G2 kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set")
    found = Path(root, "ihp-sg13g2", *parts)
    if not found.exists():
        raise KitMissing(f"{found}: the IHP SG13G2 kit is not installed there")
    return found
