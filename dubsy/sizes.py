"""Reading design/sizes.yaml."""

import math
from pathlib import Path

import yaml

# blocks and keys that the cell templates read; the bias block is checked by its own context
REQUIRED = {
    "doublet": ("ratio", "length_um", "unit_width_um", "unit_fingers", "large_width_um", "large_fingers"),
    "tails": ("width_um", "fingers", "length_um", "current_ma"),
    "fold": ("width_um", "fingers", "length_um", "sense_width_um", "sense_length_um"),
    "coupling": ("side_um",),
    "sinks": ("width_um", "fingers", "length_um", "current_ma"),
    "quad": ("switch_width_um", "fingers", "length_um"),
    "loads": ("width_um", "length_um", "if_cap_side_um", "cm_cap_side_um"),
    "bleed": ("current_ma", "drop_v"),
}

# levels of the bias cell's rfcm and locm replicas, which the bias sizer reads
LEVELS = ("rfcm_level_v", "locm_level_v")
LEVEL_FLAGS = ("rfcm_level_ptat",)

# the large device is ratio unit devices side by side, so its width is held to float noise
WIDTH_TOLERANCE = 1e-6


class SizesError(ValueError):
    pass


def _positive(path, block, key, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise SizesError(f"sizes file {path}: {block}.{key} must be a positive number, got {value!r}")
    if (key == "ratio" or key.endswith("fingers")) and value != int(value):
        raise SizesError(f"sizes file {path}: {block}.{key} must be a whole number, got {value!r}")


def _doublet(path, doublet):
    ratio = doublet["ratio"]
    width = ratio * doublet["unit_width_um"]
    if not math.isclose(doublet["large_width_um"], width, rel_tol=WIDTH_TOLERANCE):
        raise SizesError(f"sizes file {path}: doublet.large_width_um must be doublet.ratio times "
                         f"doublet.unit_width_um ({width:g}), got {doublet['large_width_um']!r}")
    fingers = ratio * doublet["unit_fingers"]
    if doublet["large_fingers"] != fingers:
        raise SizesError(f"sizes file {path}: doublet.large_fingers must be doublet.ratio times "
                         f"doublet.unit_fingers ({fingers:g}), got {doublet['large_fingers']!r}")


def _levels(path, levels):
    if not isinstance(levels, dict):
        raise SizesError(f"sizes file {path} has no block 'levels'")
    for key in LEVELS:
        _positive(path, "levels", key, levels.get(key))
    for key in LEVEL_FLAGS:
        if not isinstance(levels.get(key), bool):
            raise SizesError(f"sizes file {path}: levels.{key} must be true or false, got {levels.get(key)!r}")


def load(path="design/sizes.yaml", blocks=None):
    """The sizes as a dict, with the named blocks checked (every block of REQUIRED when none are named)."""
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
        if block == "levels":
            _levels(path, sizes.get(block))
            continue
        if block not in REQUIRED:
            raise SizesError(f"sizes file {path}: there is no check for a block '{block}'")
        entry = sizes.get(block)
        if not isinstance(entry, dict):
            raise SizesError(f"sizes file {path} has no block '{block}'")
        for key in REQUIRED[block]:
            _positive(path, block, key, entry.get(key))
        if block == "doublet":
            _doublet(path, entry)
    if blocks is None:
        _levels(path, sizes.get("levels"))
    return sizes


def gm_target_ms(path="design/sizes.yaml"):
    """The sizer's prediction of the transconductance bench at tt, the gm row's target."""
    sizes = load(path, blocks=())
    _positive(path, "sizes", "gm_target_ms", sizes.get("gm_target_ms"))
    return float(sizes["gm_target_ms"])
