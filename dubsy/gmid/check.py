"""Table lookups held against second ngspice runs of single sized devices."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from . import table
from .sweep import BOLTZMANN, DEVICES

# (device, total width um, fingers, L um, VGS, VDS, VSB)
ON_GRID = [
    ("sg13_lv_nmos", 10, 4, 0.13, 0.6, 0.4, 0.0),
    ("sg13_lv_pmos", 10, 4, 0.13, 0.6, 0.4, 0.0),
]
OFF_GRID = [
    ("sg13_lv_nmos", 20, 8, 0.145, 0.613, 0.4125, 0.05),
    ("sg13_lv_pmos", 20, 8, 0.21, 0.713, 0.3375, 0.05),
]

# relative, but absolute in volts for vth
TOLERANCE = {"id": 0.02, "gm": 0.03, "gds": 0.05, "cgg": 0.02, "cgs": 0.02, "cgd": 0.02, "cdb": 0.02,
             "gamma": 0.03, "vth": 0.005}

HEADER = """* {title}
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
"""

OPERATING_POINT = """vg g 0 dc {vg}
vd d 0 dc {vd}
vb b 0 dc {vb}
xm1 d g 0 b {device} w={w}u l={l}u ng={ng}
* gate and drain moved by 1 mV for the slopes
vgp gp 0 dc {vgp}
vd2 d2 0 dc {vd}
xm2 d2 gp 0 b {device} w={w}u l={l}u ng={ng}
vdp dp 0 dc {vdp}
xm3 dp g 0 b {device} w={w}u l={l}u ng={ng}
.control
op
let vth = @n.xm1.n{device}[vth]
print i(vd) i(vd2) i(vdp) vth
.endc
.end
"""

CAPACITANCES = """vb b 0 dc {vb}
* gate driven
vg1 g1 0 dc {vg} ac 1
vd1 d1 0 dc {vd}
xm1 d1 g1 0 b {device} w={w}u l={l}u ng={ng}
* drain driven
vg2 g2 0 dc {vg}
vd2 d2 0 dc {vd} ac 1
xm2 d2 g2 0 b {device} w={w}u l={l}u ng={ng}
* source driven
vg3 g3 0 dc {vg}
vd3 d3 0 dc {vd}
vs3 s3 0 dc 0 ac 1
xm3 d3 g3 s3 b {device} w={w}u l={l}u ng={ng}
* bulk driven
vg4 g4 0 dc {vg}
vd4 d4 0 dc {vd}
vb4 b4 0 dc {vb} ac 1
xm4 d4 g4 0 b4 {device} w={w}u l={l}u ng={ng}
.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cgg = imag(-i(vg1))/omega
let cgd = imag(i(vg2))/omega
let cgs = imag(i(vg3))/omega
let cdb = imag(i(vd4))/omega
print cgg cgd cgs cdb
.endc
.end
"""

# drain noise current read through a 1 ohm transresistance
NOISE = """vg g 0 dc {vg} ac 1
vd d 0 dc {vd}
vb b 0 dc {vb}
xm1 d g 0 b {device} w={w}u l={l}u ng={ng}
hout out 0 vd 1
rout out 0 1e12
.control
op
let rg = @n.xm1.n{device}[rg]
let tk = @n.xm1.n{device}[tk]
print rg tk
noise v(out) vg lin 2 {low} {high}
setplot noise1
let density_low = onoise_spectrum[0]^2
let density_high = onoise_spectrum[1]^2
print density_low density_high
.endc
.end
"""

RAMP = """vg g 0 dc 0
vd d 0 dc {vd}
xm1 d g 0 0 {device} w={w}u l={l}u ng={ng}
.control
dc vg 0 {vg_max} {vg_step}
let current = abs(i(vd))
wrdata ramp.txt current
.endc
.end
"""


class CheckError(RuntimeError):
    pass


def _deck(body, title, corner, temp, device, w, ng, l, vgs=0.0, vds=0.0, vsb=0.0, **more):
    sign = DEVICES[device]
    fields = dict(device=device, w=w, ng=ng, l=l, vg=sign * vgs, vd=sign * vds, vb=-sign * vsb, **more)
    return HEADER.format(title=title, corner=corner, temp=temp) + body.format(**fields)


def _run(deck, folder, name):
    try:
        return spice.values(spice.run(deck, folder, name=name))
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None


def _need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def operating_point(folder, device, w, ng, l, vgs, vds, vsb, corner="tt", temp=27):
    """Drain current and, from 1 mV steps of gate and drain, gm and gds."""
    step = 1e-3
    sign = DEVICES[device]
    deck = _deck(OPERATING_POINT, "operating point of one sized device", corner, temp, device, w, ng, l,
                 vgs, vds, vsb, vgp=sign * (vgs + step), vdp=sign * (vds + step))
    current, gate_step, drain_step, threshold = (abs(value) for value in _need(
        _run(deck, folder, "op"), ("i(vd)", "i(vd2)", "i(vdp)", "vth"), f"operating point in {folder}"))
    return {"id": current, "gm": (gate_step - current) / step, "gds": (drain_step - current) / step,
            "vth": threshold}


def capacitances(folder, device, w, ng, l, vgs, vds, vsb, corner="tt", temp=27):
    """cgg, cgs, cgd and cdb from small-signal terminal currents at 1 MHz."""
    deck = _deck(CAPACITANCES, "capacitances of one sized device at 1 MHz", corner, temp, device, w, ng, l,
                 vgs, vds, vsb)
    names = ("cgg", "cgs", "cgd", "cdb")
    return dict(zip(names, _need(_run(deck, folder, "ac"), names, f"ac run in {folder}")))


def noise_factor(folder, device, w, ng, l, vgs, vds, vsb, gm, corner="tt", temp=27, flicker=True):
    """Channel noise factor from one .noise run at 1 and 4 GHz, gate resistance noise taken off."""
    low, high = 1e9, 4e9
    deck = _deck(NOISE, "drain noise of one sized device", corner, temp, device, w, ng, l, vgs, vds, vsb,
                 low=f"{low:g}", high=f"{high:g}")
    density_low, density_high, rg, kelvin = _need(_run(deck, folder, "noise"), (
        "density_low", "density_high", "rg", "tk"), f"noise run in {folder}")

    # Flicker noise still reaches a few per cent of the channel noise at 1 GHz in a cold
    # PMOS, so the white part is taken from the two frequencies as A + B/f. The gate
    # resistance adds 4kT rg gm^2 at the drain, which is not channel noise either.
    white = (high * density_high - low * density_low) / (high - low) if flicker else density_low
    four_kt = 4 * BOLTZMANN * kelvin
    return (white - four_kt * rg * gm ** 2) / (four_kt * gm)


def extrapolated_threshold(folder, device, w, ng, l, vds=0.05, corner="tt", temp=27):
    """VGS at the steepest point of ID(VGS) less ID/gm there and VDS/2 (linear region)."""
    deck = _deck(RAMP, "ID against VGS at low VDS", corner, temp, device, w, ng, l, vds=vds,
                 vg_max=DEVICES[device] * 1.2, vg_step=DEVICES[device] * 0.005)
    _run(deck, folder, "ramp")
    try:
        gate, current = np.loadtxt(Path(folder) / "ramp.txt", unpack=True)
    except (OSError, ValueError) as error:
        raise CheckError(f"ramp in {folder} wrote no readable ramp.txt ({error})") from None
    gate = np.abs(gate)
    slope = np.gradient(current, gate)
    peak = int(np.argmax(slope))
    return gate[peak] - current[peak] / slope[peak] - vds / 2, gate[peak]


@dataclass
class Row:
    quantity: str
    point: str
    table: float
    ngspice: float

    @property
    def deviation(self):
        if self.quantity == "vth":
            return self.table - self.ngspice
        return self.table / self.ngspice - 1

    @property
    def passed(self):
        return abs(self.deviation) <= TOLERANCE[self.quantity]


def compare(found, folder, point):
    """Every checked quantity at one point of one table."""
    device, w, ng, l, vgs, vds, vsb = point
    if device != found.device:
        raise CheckError(f"point for {device} asked of the {found.device} table {found.path}")
    corner, temp = found.corner, found.temp
    folder = Path(folder)
    name = f"{device} {corner} {temp:g} C, W {w} um in {ng}, L {l} um, VGS {vgs}, VDS {vds}, VSB {vsb}"
    length = l * 1e-6
    measured = operating_point(folder / "op", device, w, ng, l, vgs, vds, vsb, corner, temp)
    current = found.lookup("id_w", length, vgs, vds, vsb) * w * 1e-6
    rows = [
        Row("id", name, current, measured["id"]),
        Row("gm", name, found.lookup("gm_id", length, vgs, vds, vsb) * current, measured["gm"]),
        Row("gds", name, found.lookup("gds_id", length, vgs, vds, vsb) * current, measured["gds"]),
    ]
    for key, value in capacitances(folder / "ac", device, w, ng, l, vgs, vds, vsb, corner, temp).items():
        rows.append(Row(key, name, found.capacitance(key, w * 1e-6, length, vgs, vds, vsb), value))
    gm = found.lookup("gm_id", length, vgs, vds, vsb) * current
    rows.append(Row("gamma", name, found.lookup("gamma", length, vgs, vds, vsb),
                    noise_factor(folder / "noise", device, w, ng, l, vgs, vds, vsb, gm, corner, temp)))
    rows.append(Row("vth", name, found.lookup("vth", length, vgs, vds, vsb), measured["vth"]))
    return rows


# the on-grid points at the extremes of the corner set, the off-grid ones at tt
REPORT = [(point, "tt", 27) for point in ON_GRID + OFF_GRID] + \
         [(point, corner, temp) for point in ON_GRID for corner, temp in (("ss", 85), ("ff", -45))]


def report(tables_folder, run_folder, out, command):
    """Write the comparison at every REPORT point; true when every row is inside its tolerance."""
    rows = []
    for index, (point, corner, temp) in enumerate(REPORT):
        found = table.load(point[0], corner, temp, tables_folder)
        rows += compare(found, Path(run_folder) / f"point{index}", point)
    lines = [f"# generated by {command}",
             "# quantity, table, ngspice, deviation (relative; volts for vth), tolerance, verdict, point"]
    for row in rows:
        unit = "V" if row.quantity == "vth" else ""
        deviation = f"{row.deviation * 1e3:+.1f} mV" if unit else f"{row.deviation * 100:+.2f} %"
        tolerance = f"{TOLERANCE[row.quantity] * 1e3:.0f} mV" if unit else f"{TOLERANCE[row.quantity] * 100:.0f} %"
        lines.append(f"{row.quantity:6s} {row.table:.5g} {row.ngspice:.5g} {deviation} {tolerance} "
                     f"{'pass' if row.passed else 'MISS'} | {row.point}")
    misses = sum(not row.passed for row in rows)
    lines.append(f"{len(rows) - misses} passed, {misses} missed")
    Path(out).write_text("\n".join(lines) + "\n")
    return misses == 0
