"""The shipped conversion, twotone, ifband and supply decks on a block of known figures.

tests/cases/known_mixer.spice has the ports of dubsy_mixer and is built from behavioural sources
and linear parts. Each bench runs as signoff calls it: the bench command with SIGNOFF_NETLIST
pointing at the case. Each figure is held against the hand calculation below, and each change of
a deck in CHANGES, made on a copy of the project's decks and package, must move the figure that
the change names out of its tolerance.

Hand calculation, from the element values of the case and the levels of targets/mixer.yaml:

- Source: -30 dBm a tone from 50 ohm differential is 20 mV of differential EMF,
  sqrt(8 x 50 ohm x 1 uW). The RF ports draw no current, so the port voltage is the EMF.
- Cubic: y = v + a3 v^3 with a3 = -10/3 per V^2. Its intercept is the EMF at which
  (3/4) |a3| A^3 equals A, sqrt(4 / (3 |a3|)) = 0.6325 V, which is 0 dBm from 50 ohm.
  One tone of A = 20 mV comes out at A (1 + (3/4) a3 A^2) = 0.999 A; with two tones each
  fundamental is A (1 + (9/4) a3 A^2) = 0.997 A and the product (3/4) |a3| A^3.
- Mixer: the IF current is kmix y (v(lop) - v(lon)), kmix = 10 mA/V^2. The LO is a sine of
  0.3 V a leg, 0.6 V differential, so the 10 MHz current is kmix x 0.999 A x 0.6 / 2.
- Load: 1200 ohm a leg with 3.789 pF a leg, one pole at 1 / (2 pi 1200 ohm 3.789 pF)
  = 35.0037 MHz. The differential IF voltage is the differential current times one leg's
  impedance, 1200 ohm / sqrt(1 + (10 / 35.0037)^2) = 1153.8 ohm at 10 MHz.
- Gain: 20 log(10 mA/V^2 x 0.999 x 0.3 x 1153.8 ohm) = 10.776 dB.
- IIP3: the bench refers the tone and the product to the input through its own .ac reading of
  the IF impedance, so the pole drops out: -30 dBm + 20 log(0.997 / (0.75 x 10/3 x 0.02^2)) / 2
  = -0.013 dBm. Uncorrected it reads higher by 10 log((1 + (30/fp)^2) / (1 + (10/fp)^2)) / 2.
- IF corner: the -3 dB point against the 1 MHz value, f = fp sqrt((1 + (1/fp)^2) 10^0.3 - 1)
  with fp in MHz, 34.949 MHz.
- Supply: 1.5 mA of the stated sink, 2 x 0.25 mA through the loads, 1.2 V / 24 kohm and
  1.2 V / 30 kohm through the common-mode dividers: 2.090 mA drawn from vdd, positive.

What no figure of these four benches can see: the two LO legs swapped and the IF read the other
way round (v(ifn) - v(ifp)) each only flip the IF's sign, and every figure here is a magnitude.
The LO amplitude and the IF read from one leg leave the intercept as it is, because the tone and
the product move together, and the IF corner as it is, because it is read against the 1 MHz
value. The sign is read by the transconductance bench (tests/test_transconductance.py runs its
deck with the LO legs swapped) and will be read by the offset bench when it is built.
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dubsy import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BLOCK = CASES / "known_mixer.spice"
HEADER = CASES / "known_mixer_header.spice"

EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (-30 / 10))
A3 = -10 / 3
KMIX = 10e-3
LO_DIFF = 0.6
R_LEG = 1200.0
POLE_MHZ = 1 / (2 * math.pi * R_LEG * 3.789e-12) / 1e6


def pole(f_mhz):
    return 1 / math.sqrt(1 + (f_mhz / POLE_MHZ) ** 2)


GAIN_DB = 20 * math.log10(KMIX * (1 + 0.75 * A3 * EMF**2) * LO_DIFF / 2 * R_LEG * pole(10))
IIP3_DBM = -30 + 20 * math.log10((1 + 2.25 * A3 * EMF**2) / (0.75 * abs(A3) * EMF**2)) / 2
IIP3_RAW_DBM = IIP3_DBM + 20 * math.log10(pole(10) / pole(30)) / 2
F3DB_MHZ = POLE_MHZ * math.sqrt((1 + (1 / POLE_MHZ) ** 2) * 10**0.3 - 1)
IDD_MA = 1.5 + 2 * 0.25 + 1e3 * (1.2 / 24e3 + 1.2 / 30e3)

# (figure, bench, hand value, tolerance, relative)
EXPECTED = [
    ("gain_db", "conversion", GAIN_DB, 0.2, False),
    ("iip3_dbm", "twotone", IIP3_DBM, 0.3, False),
    ("f3db_mhz", "ifband", F3DB_MHZ, 0.01, True),
    ("idd_ma", "supply", IDD_MA, 0.01, True),
]

# changes of a deck's text, each with the figure that must catch it
CHANGES = {
    "conversion_emf_doubled": ("conversion", [("{tone / 2}", "{tone}"), ("{-tone / 2}", "{-tone}")], "gain_db"),
    "twotone_emf_doubled": ("twotone", [("{tone / 2}", "{tone}"), ("{-tone / 2}", "{-tone}")], "iip3_dbm"),
    "conversion_lo_halved": ("conversion", [("{lo}", "{lo / 2}"), ("{-lo}", "{-lo / 2}")], "gain_db"),
    "conversion_if_one_leg": ("conversion", [("let vif = v(ifp) - v(ifn)", "let vif = v(ifp)")], "gain_db"),
    "supply_wrong_source": ("supply", [("i(vdd)", "i(vtrim3)")], "idd_ma"),
    "supply_other_sign": ("supply", [("let idd = -i(vdd)", "let idd = i(vdd)")], "idd_ma"),
}


def bench(name, folder, cwd=ROOT, path=None):
    """The bench command as signoff runs it, at tt, typ; its printed figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(HEADER),
                       SIGNOFF_NETLIST=str(BLOCK), SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ",
                       PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if path:
        environment["PYTHONPATH"] = str(path)
    done = subprocess.run([sys.executable, "-m", "dubsy.benches", name], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    figures = spice.values(done.stdout)
    if name == "ifband":
        corners = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("f3db_mhz ")]
        assert len(corners) == 2
        figures["f3db_mhz"] = corners
    return figures


def off(figure, value, expected, tolerance, relative):
    """How far a reading lies from its hand value, in its tolerance's unit; past 1 is a miss."""
    values = value if isinstance(value, list) else [value]
    scale = abs(expected) if relative else 1.0
    return max(abs(item - expected) / scale / tolerance for item in values)


def project_copy(folder, deck, changes):
    """The package, the decks and the inputs that the bench reads, with one deck changed."""
    for name in ("dubsy", "benches"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("targets/mixer.yaml", "signoff/mixer.limits.toml", "design/sizes.yaml", "design/trim_table.csv"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    path = folder / "benches" / f"{deck}.sp"
    text = path.read_text()
    for old, new in changes:
        assert old in text, f"{deck}.sp no longer holds '{old}'"
        text = text.replace(old, new)
    path.write_text(text)
    return folder


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known_mixer")
    return {name: bench(name, folder / name) for name in ("conversion", "twotone", "ifband", "supply")}


def test_hand_calculation():
    # the figures written out in the module's text
    assert EMF == pytest.approx(0.02)
    assert POLE_MHZ == pytest.approx(35.0037, abs=1e-4)
    assert GAIN_DB == pytest.approx(10.776, abs=1e-3)
    assert IIP3_DBM == pytest.approx(-0.013, abs=1e-3)
    assert F3DB_MHZ == pytest.approx(34.949, abs=1e-3)
    assert IDD_MA == pytest.approx(2.090, abs=1e-9)


@pytest.mark.parametrize("figure, name, expected, tolerance, relative", EXPECTED, ids=[row[0] for row in EXPECTED])
def test_shipped_deck_against_hand_calculation(readings, figure, name, expected, tolerance, relative):
    assert off(figure, readings[name][figure], expected, tolerance, relative) <= 1, \
        f"{figure} reads {readings[name][figure]} against {expected:.4f} by hand"


def test_uncorrected_intercept_carries_the_pole(readings):
    assert readings["twotone"]["iip3_raw_dbm"] == pytest.approx(IIP3_RAW_DBM, abs=0.3)


def test_supply_current_is_drawn_from_vdd(readings):
    assert readings["supply"]["idd_ma"] > 0


def test_case_has_the_ports_of_the_instance():
    for deck in ("conversion", "twotone", "ifband", "supply"):
        instance = next(line for line in (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
                        if line.startswith("Xmixer")).split()
        subcircuit = next(line for line in BLOCK.read_text().splitlines() if line.startswith(".subckt")).split()
        assert instance[-1] == subcircuit[1]
        assert instance[1:-1] == ["0" if port == "vss" else port for port in subcircuit[2:]]


def test_copy_runs_its_own_decks(tmp_path):
    # a copy with no change reads what the project reads, so a change is all that a miss can come from
    folder = project_copy(tmp_path / "project", "supply", [])
    figures = bench("supply", tmp_path / "run", cwd=folder, path=folder)
    assert off("idd_ma", figures["idd_ma"], IDD_MA, 0.01, True) <= 1
    probe = subprocess.run([sys.executable, "-c", "import dubsy.benches.__main__ as m; print(m.DECKS)"],
                           cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True, text=True)
    assert Path(probe.stdout.strip()) == folder / "benches"


@pytest.mark.parametrize("change", sorted(CHANGES))
def test_changed_deck_misses_its_figure(tmp_path, change):
    deck, edits, figure = CHANGES[change]
    folder = project_copy(tmp_path / "project", deck, edits)
    figures = bench(deck, tmp_path / "run", cwd=folder, path=folder)
    _, name, expected, tolerance, relative = next(row for row in EXPECTED if row[0] == figure)
    assert name == deck
    assert off(figure, figures[figure], expected, tolerance, relative) > 1, \
        f"{change}: {figure} still reads {figures[figure]} against {expected:.4f}"
