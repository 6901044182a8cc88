"""Reading design/sizes.yaml."""

from pathlib import Path

import yaml

REQUIRED = {
    "quad": ("switch_width_um", "fingers", "length_um"),
}


class SizesError(ValueError):
    pass


def load(path="design/sizes.yaml"):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} is missing")
    try:
        sizes = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizesError(f"sizes file {path} does not parse: {error}") from None
    if not isinstance(sizes, dict):
        raise SizesError(f"sizes file {path} holds no mapping")
    for block, keys in REQUIRED.items():
        entry = sizes.get(block)
        if not isinstance(entry, dict):
            raise SizesError(f"sizes file {path} has no block '{block}'")
        for key in keys:
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise SizesError(f"sizes file {path}: {block}.{key} must be a positive number, got {value!r}")
    if sizes["quad"]["fingers"] != int(sizes["quad"]["fingers"]):
        raise SizesError(f"sizes file {path}: quad.fingers must be a whole number")
    return sizes
