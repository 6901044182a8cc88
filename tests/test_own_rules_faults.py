"""Planted layout faults that the own rule scripts must find on the drawn cells."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Without its strips the NMOS block's ring sides, inner edges at x = -28.255 and +28.255 um,
# are the nearest ties to the middle of the rows, so the farthest N+ sits on x = 0.
CASES = [
    ("doublet_tap_strips.patch", "dubsy_doublet", "dubsy.checks.latchup",
     "LU.b farthest N+ point 28.255 um from a substrate tie at (0.000,", "latchup FAIL"),
    ("quad_strap_space.patch", "dubsy_quad", "dubsy.checks.wide_space",
     "FAIL Metal3 space 0.220 um under 0.240 um beside a line wider than 0.390 um", "wide_space FAIL"),
]


def run(copy, *arguments):
    return subprocess.run([sys.executable, *arguments], cwd=copy, capture_output=True, text=True)


@pytest.mark.parametrize("patch, cell, script, failure, verdict", CASES)
def test_planted_fault_fails_its_script(tmp_path, patch, cell, script, failure, verdict):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "dubsy", copy / "dubsy", ignore=shutil.ignore_patterns("__pycache__"))
    sizes = str(ROOT / "design" / "sizes.yaml")

    # the copy as it is passes
    built = run(copy, "-m", "dubsy.layout", cell, "--sizes", sizes, "--out", "clean")
    assert built.returncode == 0, built.stderr
    clean = run(copy, "-m", script, f"clean/{cell}.gds", "--cell", cell)
    assert clean.returncode == 0, clean.stdout

    applied = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    built = run(copy, "-m", "dubsy.layout", cell, "--sizes", sizes, "--out", "faulty")
    assert built.returncode == 0, built.stderr
    faulty = run(copy, "-m", script, f"faulty/{cell}.gds", "--cell", cell)
    assert faulty.returncode == 1, faulty.stdout
    assert failure in faulty.stdout
    assert faulty.stdout.rstrip().endswith(verdict)
