"""Reading design/sizes.yaml."""

from pathlib import Path

import yaml

# blocks and keys that the cell templates read; the bias block is checked by its own context
REQUIRED = {
    "doublet": ("length_um", "unit_width_um", "unit_fingers", "large_width_um", "large_fingers"),
    "tails": ("width_um", "fingers", "length_um", "current_ma"),
    "fold": ("width_um", "fingers", "length_um", "sense_width_um", "sense_length_um"),
    "coupling": ("side_um",),
    "sinks": ("width_um", "fingers", "length_um", "current_ma"),
    "quad": ("switch_width_um", "fingers", "length_um"),
    "loads": ("width_um", "length_um", "if_cap_side_um", "cm_cap_side_um"),
}


class SizesError(ValueError):
    pass


def load(path="design/sizes.yaml", blocks=None):
    """The sizes as a dict, with the named blocks of REQUIRED checked (every block when none are named)."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} is missing")
    try:
        sizes = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizesError(f"sizes file {path} does not parse: {error}") from None
    if not isinstance(sizes, dict):
        raise SizesError(f"sizes file {path} holds no mapping")
    for block in REQUIRED if blocks is None else blocks:
        keys = REQUIRED[block]
        entry = sizes.get(block)
        if not isinstance(entry, dict):
            raise SizesError(f"sizes file {path} has no block '{block}'")
        for key in keys:
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise SizesError(f"sizes file {path}: {block}.{key} must be a positive number, got {value!r}")
            if key.endswith("fingers") and value != int(value):
                raise SizesError(f"sizes file {path}: {block}.{key} must be a whole number")
    return sizes
