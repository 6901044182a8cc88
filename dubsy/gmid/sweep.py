"""gm/ID sweeps of the kit's low-voltage MOS devices, one ngspice process a corner and temperature."""

import hashlib
import json
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from .. import spice
from ..kit import tech_path
from . import raw

BOLTZMANN = 1.380649e-23

# +1 for NMOS, -1 for PMOS: the sign of gate, drain and source-to-bulk voltages
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}

# Every table is swept on two devices of 2.5 um fingers in parallel, with 2 and 4 fingers.
# ID/W of the kit's devices falls by about 5 % from 2.5 um to 2 um fingers (narrow-width
# effect), so the sizer draws 2.5 um fingers. The overlap capacitances carry a part that
# does not grow with the finger count (about 0.5 fF for cgd at L = 0.13 um), so the table
# holds the slope per width from the difference of the two devices and that part apart.
FINGER_WIDTH_UM = 2.5
FINGERS = (2, 4)

QUANTITIES = {
    "id_w": ("A/m", "drain current over total width"),
    "gm_id": ("1/V", "transconductance over drain current"),
    "gds_id": ("1/V", "output conductance over drain current"),
    "cgg_w": ("F/m", "total gate capacitance with both overlaps, per width"),
    "cgs_w": ("F/m", "gate-source capacitance with overlap, per width"),
    "cgd_w": ("F/m", "gate-drain capacitance with overlap, per width"),
    "cdb_w": ("F/m", "drain junction plus intrinsic drain-bulk capacitance, per width"),
    "cgg_0": ("F", "part of cgg that does not grow with width, per device"),
    "cgs_0": ("F", "part of cgs that does not grow with width, per device"),
    "cgd_0": ("F", "part of cgd that does not grow with width, per device"),
    "cdb_0": ("F", "part of cdb that does not grow with width, per device"),
    "vth": ("V", "threshold voltage magnitude as the model reports it"),
    "gamma": ("1", "thermal noise factor S_id / (4 k T gm)"),
}

# PSP operating-point outputs read for every point
OPVARS = ("l", "ids", "gm", "gds", "cgg", "cgs", "cgd", "cdb", "cgsol", "cgdol", "cjd", "vth", "sid", "tk")


class SweepError(RuntimeError):
    pass


def _grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


@dataclass
class Grid:
    lengths_um: list = field(default_factory=lambda: [0.13, 0.14, 0.15, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.3, 0.36,
                                                      0.43, 0.5, 0.6, 0.72, 0.85, 1.0, 1.25, 1.5, 2.0])
    vgs_step: float = 0.02
    vgs_max: float = 1.32
    # finer steps below 0.5 V, where the doublet and the tails sit near the saturation knee
    vds: list = field(default_factory=lambda: _grid(0.05, 0.5, 0.025) + _grid(0.55, 1.3, 0.05) + [1.32])
    # up to 0.8 V because the quad's sources reach about 0.65 V at the LO peak
    vsb: list = field(default_factory=lambda: _grid(0.0, 0.8, 0.1))

    @property
    def vgs(self):
        return _grid(0.0, self.vgs_max, self.vgs_step)


def kit_corners():
    """Process corners of the kit's cornerMOSlv.lib (its mos_tt, mos_ss, ... sections)."""
    library = tech_path("ngspice", "models", "cornerMOSlv.lib", what="the kit's MOS corner library")
    return re.findall(r"^\s*\.lib\s+mos_([a-z]{2})\s*$", library.read_text(), flags=re.IGNORECASE | re.MULTILINE)


def check_names(device, corner):
    if device not in DEVICES:
        raise SweepError(f"device {device} is not one the tables are built for ({', '.join(DEVICES)})")
    corners = kit_corners()
    if corner not in corners:
        raise SweepError(f"corner {corner} is not a section of the kit's cornerMOSlv.lib ({', '.join(corners)})")


def instances(device):
    return [f"@n.xm{index + 1}.n{device}" for index in range(len(FINGERS))]


def render(device, corner, temp, grid, raw_name="sweep.raw"):
    sign = DEVICES[device]
    environment = jinja2.Environment(loader=jinja2.PackageLoader("dubsy", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    names = instances(device)
    vectors = ["v(g)", "v(d)", "v(b)"] + [f"{name}[{opvar}]" for name in names for opvar in OPVARS]
    units = [{"name": f"xm{index + 1}", "instance": name, "fingers": fingers,
              "width_um": f"{FINGER_WIDTH_UM * fingers:g}"} for index, (name, fingers) in enumerate(zip(names, FINGERS))]
    return environment.get_template("gmid_sweep.sp.j2").render(
        device=device, corner=corner, temp=f"{temp:g}", units=units, vectors=vectors, raw=raw_name,
        lengths_um=[f"{length:g}" for length in grid.lengths_um],
        vgs_max=f"{grid.vgs_max:g}", vgs_step=f"{grid.vgs_step:g}",
        vds=[f"{value:g}" for value in grid.vds], vsb=[f"{value:g}" for value in grid.vsb],
        gate_sign="" if sign > 0 else "-", drain_sign="" if sign > 0 else "-", bulk_sign="-" if sign > 0 else "",
    )


def assemble(plots, device, grid, source="sweep"):
    """Stack the plots of one sweep into arrays over (L, VGS, VDS, VSB) and form the table quantities."""
    sign = DEVICES[device]
    shape = (len(grid.lengths_um), len(grid.vgs), len(grid.vds), len(grid.vsb))
    expected = shape[0] * shape[2] * shape[3]
    if len(plots) != expected:
        raise SweepError(f"{source} holds {len(plots)} dc runs, the grid needs {expected}")
    names = instances(device)
    stacked = [{opvar: np.empty(shape) for opvar in OPVARS} for _ in names]
    index = 0
    for il, length in enumerate(grid.lengths_um):
        for ib, vsb in enumerate(grid.vsb):
            for idx, vds in enumerate(grid.vds):
                vectors = plots[index][1]
                index += 1
                where = f"{source}, run {index} (L {length} um, VDS {vds} V, VSB {vsb} V)"
                try:
                    gate = sign * vectors["v(g)"]
                    drain = sign * vectors["v(d)"]
                    bulk = -sign * vectors["v(b)"]
                    columns = [{opvar: vectors[f"{name}[{opvar}]"] for opvar in OPVARS} for name in names]
                except KeyError as missing:
                    raise SweepError(f"{where} lacks the vector {missing}") from None
                if len(gate) != shape[1] or np.max(np.abs(gate - grid.vgs)) > 1e-9:
                    raise SweepError(f"{where}: the gate sweep does not match the VGS grid")
                if np.max(np.abs(drain - vds)) > 1e-9 or np.max(np.abs(bulk - vsb)) > 1e-9:
                    raise SweepError(f"{where}: drain or bulk voltage is not the one the grid asks")
                for unit, column in zip(stacked, columns):
                    if np.max(np.abs(column["l"] - length * 1e-6)) > 1e-12:
                        raise SweepError(f"{where}: the device length was not altered to {length} um")
                    for opvar in OPVARS:
                        unit[opvar][il, :, idx, ib] = column[opvar]
    for unit in stacked:
        for opvar, values in unit.items():
            if not np.all(np.isfinite(values)):
                raise SweepError(f"{source}: {opvar} holds a value that is not finite")

    # slope per width and the part that stays, from the two devices
    small, large = stacked
    width_small, width_large = (FINGER_WIDTH_UM * fingers * 1e-6 for fingers in FINGERS)

    def per_width(values):
        return (values(large) - values(small)) / (width_large - width_small)

    def fixed(values):
        return values(small) - per_width(values) * width_small

    current = per_width(lambda unit: unit["ids"])
    if np.any(current <= 0):
        raise SweepError(f"{source}: the drain current per width is not positive at every point")
    gm = per_width(lambda unit: unit["gm"])
    capacitances = {
        "cgg": lambda unit: unit["cgg"] + unit["cgsol"] + unit["cgdol"],
        "cgs": lambda unit: unit["cgs"] + unit["cgsol"],
        "cgd": lambda unit: unit["cgd"] + unit["cgdol"],
        "cdb": lambda unit: unit["cjd"] + unit["cdb"],
    }
    tables = {
        "id_w": current,
        "gm_id": gm / current,
        "gds_id": per_width(lambda unit: unit["gds"]) / current,
        "vth": small["vth"],
        "gamma": per_width(lambda unit: unit["sid"]) / (4 * BOLTZMANN * small["tk"] * gm),
    }
    for name, values in capacitances.items():
        tables[f"{name}_w"] = per_width(values)
        tables[f"{name}_0"] = fixed(values)
    return {quantity: tables[quantity] for quantity in QUANTITIES}


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise SweepError("ngspice -v did not answer") from None
    found = re.search(r"ngspice-\S+", done.stdout)
    return found.group(0) if found else done.stdout.strip().splitlines()[0]


def build(device, corner, temp, out, run_dir, grid=None, command=None):
    """Run one sweep and write its table to out (.npz)."""
    grid = grid or Grid()
    check_names(device, corner)
    deck = render(device, corner, temp, grid)
    run_dir = Path(run_dir)
    raw_path = run_dir / "sweep.raw"
    raw_path.unlink(missing_ok=True)
    try:
        spice.run(deck, run_dir, name="sweep")
        plots = raw.read(raw_path)
    except (spice.SpiceError, raw.RawError) as error:
        raise SweepError(str(error)) from None
    tables = assemble(plots, device, grid, source=str(raw_path))

    models = tech_path("ngspice", "models", what="the kit's model folder")
    meta = {
        "device": device,
        "corner": corner,
        "temp_c": temp,
        "finger_width_um": FINGER_WIDTH_UM,
        "fingers": list(FINGERS),
        "models": f"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, section mos_{corner}",
        "model_sha256": {name: _digest(models / name) for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib",
                                                                   "sg13g2_moslv_parm.lib")},
        "simulator": ngspice_version(),
        "command": command or shlex.join(sys.argv),
        "units": {quantity: unit for quantity, (unit, _) in QUANTITIES.items()},
        "definitions": {quantity: text for quantity, (_, text) in QUANTITIES.items()},
        "voltages": "VGS, VDS and VSB are magnitudes referred to the source; PMOS tables hold |VSG|, |VSD|, |VBS|",
    }
    axes = {
        "l": np.array(grid.lengths_um) * 1e-6,
        "vgs": np.array(grid.vgs),
        "vds": np.array(grid.vds),
        "vsb": np.array(grid.vsb),
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **axes, **tables)
    partial.replace(out)
    raw_path.unlink()
    return out
