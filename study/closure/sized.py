"""The committed sizes, the specification's corners and the sized bias cell, for the model scripts of this study."""

import argparse
from dataclasses import dataclass
from pathlib import Path

import yaml

from dubsy import targets
from dubsy.size import bias as bias_cell
from dubsy.size.cli import design_of
from dubsy.size.devices import Passives

ROOT = Path(__file__).resolve().parents[2]


@dataclass
class Sized:
    sizes: dict
    rows: list
    design: object
    passives: Passives
    bias: object
    tables: str


def parser(description):
    found = argparse.ArgumentParser(description=description)
    found.add_argument("--sizes", default=str(ROOT / "design/sizes.yaml"))
    found.add_argument("--limits", default=str(ROOT / "signoff/mixer.limits.toml"))
    found.add_argument("--tables", default=str(ROOT / "build/gmid"))
    found.add_argument("--passives", default=str(ROOT / "build/gmid/passives.csv"))
    return found


def load(args):
    sizes = yaml.safe_load(Path(args.sizes).read_text())
    rows = targets.spec_corners(args.limits)
    bias = bias_cell.size_bias(sizes, rows, tables=args.tables, passives=args.passives)
    return Sized(sizes, rows, design_of(sizes), Passives(args.passives), bias, args.tables)
