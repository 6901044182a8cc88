"""Paths into the IHP SG13G2 kit under $PDK_ROOT."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def tech_path(*parts, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so {what} cannot be found")
    path = Path(root, KIT, "libs.tech", *parts)
    if not path.exists():
        raise KitError(f"{what} is missing: there is no {path}")
    return path
