"""ngspice runs on the kit: one folder and one thread a run."""

import os
import shutil
import subprocess
from pathlib import Path

from .kit import KIT, KitError, tech_path

# Guard against a hung simulator; no run of ours comes near it.
RUN_TIMEOUT_S = 1800


class SpiceError(RuntimeError):
    pass


def kit_models():
    try:
        return tech_path("ngspice", ".spiceinit", what="the kit's ngspice set-up").parent
    except KitError as error:
        raise SpiceError(str(error)) from None


def corner_libraries(process="tt", res="typ", cap="typ"):
    return [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}"]


def corner_header(title, process, res, cap, temp, vdd, options=()):
    """Model libraries of one corner by their full paths, with its temperature and supply."""
    models = kit_models() / "models"
    return "\n".join([
        f"* {title}",
        *options,
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        "",
    ])


def run(deck_text, folder, name="deck"):
    """Write the deck beside the kit's .spiceinit and run ngspice in batch mode."""
    models = kit_models()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, and the second
    # spins: set the count here to keep one thread a run
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {RUN_TIMEOUT_S} s on {deck}") from None
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "\nError" in output or output.startswith("Error"):
        raise SpiceError(f"ngspice failed on {deck} (exit {done.returncode}), see {folder / (name + '.out')}")
    return output


def read_wrdata(path, columns=2):
    """Numeric columns below the one header line that wrdata writes with wr_vecnames set."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(row) != columns:
            raise SpiceError(f"{path}:{number}: expected {columns} columns, found {len(row)}")
        rows.append(row)
    return rows


def values(output):
    """Lines of the form 'name = number' as a dict."""
    found = {}
    for line in output.splitlines():
        left, sep, right = line.partition("=")
        if not sep:
            continue
        key = left.strip()
        try:
            found[key] = float(right.split()[0])
        except (ValueError, IndexError):
            continue
    return found
