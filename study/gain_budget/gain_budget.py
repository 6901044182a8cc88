#!/usr/bin/env python3
"""Gain budget study of the dubsy core: render, run and read the per-corner decks."""

import argparse
import csv
import fcntl
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from dubsy import linearity, response, spice, waveform

HERE = Path(__file__).resolve().parent
RUNS = HERE / "runs"
RESULTS = HERE / "results.csv"

# crossings of the specification's ranges, run only when named
CROSSINGS = [
    {"name": "fast_hot_low_res", "process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": 85},
    {"name": "slow_hot_low_res", "process": "ss", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": 85},
    {"name": "slow_cold_high_res", "process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": -45},
]

CORNERS = [
    {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27},
    {"name": "slow_hot", "process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": 85},
    {"name": "slow_hot_high", "process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.32, "temp": 85},
    {"name": "fast_cold", "process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32, "temp": -45},
    {"name": "slow_cold_low_res", "process": "ss", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": -45},
    {"name": "fast_hot_high_res", "process": "ff", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": 85},
]

PIN_DBM = -30.0
# the second two-tone run, 6 dB above, checks that the product still grows by 3 dB/dB
PIN_HIGH_DBM = -24.0
STEP_LIMIT_DB = 0.5
IREF_NOMINAL = 50e-6
STEP = 5e-12
SETTLE = 30e-9
WINDOW = 100e-9
LO_HZ = 2.1e9
SERVO_STEPS = 6
CM_SCALE = 10

FIELDS = [
    "point", "corner", "pin_dbm", "gain_db", "idd_ma", "iip3_dbm", "iip3_if_dbm", "iip3_if_high_dbm", "iip3_step_db",
    "flagged", "iip3_if_rf_dbm", "iip3_clean_dbm", "static_replica_dbm", "static_core_dbm",
    "if_mhz", "if_rf_mhz", "go10_db", "go30_db", "g10_db", "g30_db",
    "gm_ms", "gm_core_ms", "gm_rf_ms", "gm_fold_ms", "tail_ma", "tail_op_ma", "quad_ma", "idd_op_ma",
    "rload_ohm", "drop_v", "vds_tail_v", "vds_doublet_v", "vds_switch_v", "vsd_bleed_v", "vds_sink_v", "vdss_sink_v",
    "spur30_single_dbc", "rfcm_v", "locm_v", "vdss_tail_v", "vdss_doublet_v",
    "tail_vds_min_v", "doublet_vds_mean_v", "switch_vds_mean_v",
]


def load_points():
    points = {}
    for path in sorted(HERE.glob("points*.toml")):
        with open(path, "rb") as handle:
            listed = tomllib.load(handle)["point"]
        for point in listed:
            merged = dict(points[point["base"]]) if "base" in point else {}
            merged.update(point)
            points[point["name"]] = merged
    return points


def render(point, corner, benches, gm_target, servo_steps, static=False):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined, trim_blocks=True
    )
    tail_ma = point["tail_ma"]
    ratio = tail_ma * 1e-3 / IREF_NOMINAL
    locm = point["locm"] if "locm" in point else corner["vdd"] - point["locm_below_vdd"]
    k = point["k"]
    tone = linearity.source_emf(PIN_DBM) / 2
    tone_high = linearity.source_emf(PIN_HIGH_DBM) / 2
    bench_table = {
        "gain": {"name": "gain", "tone1": tone, "tone2": 0.0},
        "supply": {"name": "supply", "tone1": 0.0, "tone2": 0.0},
        "twotone": {"name": "twotone", "tone1": tone, "tone2": tone},
        "twotone_high": {"name": "twotone_high", "tone1": tone_high, "tone2": tone_high},
    }
    fold = point.get("topology", "stacked") == "folded"
    context = {
        "point": point,
        "corner": corner,
        "iref": IREF_NOMINAL,
        "tone": tone,
        "locm": round(locm, 4),
        "wref": round(point["tail_w"] / ratio, 4),
        "bleed_w": round(point["bleed_ref_w"] * ratio * point["bleed_fraction"], 3),
        "doublet_kw": round(point["doublet_w"] * k, 3),
        "doublet_kng": int(round(point["doublet_ng"] * k)),
        "cm_pmos_w": round(point["bleed_ref_w"] * ratio / (1 + k) / CM_SCALE, 4),
        "cm_nmos_w": round(point["doublet_w"] / CM_SCALE, 4),
        "gm_target": gm_target,
        "servo_steps": servo_steps,
        "static": static,
        "fold": fold,
        "drain_p": "fp" if fold else "sp",
        "drain_n": "fn" if fold else "sn",
        "sink_w": round(point["tail_w"] * point.get("sink_ma", 0.0) / tail_ma, 3),
        "benches": [bench_table[name] for name in benches],
        "step": f"{STEP:g}",
        "settle": f"{SETTLE:g}",
        "stop": f"{SETTLE + WINDOW:g}",
    }
    return environment.get_template("core.sp.j2").render(context)


def read_op(folder):
    values = {}
    for line in (folder / "op.txt").read_text().splitlines():
        match = re.match(r"\s*(?:\w+\.)?(\S+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def two_tone(folder, bench, pin_dbm, op):
    wave = waveform.read_record(folder / f"{bench}.dat", ["vif"])
    p1 = 20 * math.log10(wave.amplitude("vif", 10e6))
    p3 = 20 * math.log10(wave.amplitude("vif", 30e6))
    raw = linearity.two_tone_iip3(pin_dbm, p1, p3)

    # The IF response is read from a current into the IF port. Seen from the RF port it is the
    # same on a stacked core, but a folded core's coupling capacitors block it there.
    corrected = linearity.two_tone_iip3(pin_dbm, p1, p3, op["go10_db"], op["go30_db"])
    from_rf = linearity.two_tone_iip3(pin_dbm, p1, p3, op["g10_db"], op["g30_db"])
    return {"wave": wave, "p1_db": p1, "raw": raw, "corrected": corrected, "from_rf": from_rf}


def measure(folder, benches, op):
    figures = {}
    vs = linearity.source_emf(PIN_DBM)
    if "gain" in benches:
        single = waveform.read_record(folder / "gain.dat", ["vif", "idd", "vds_tail", "vds_doublet", "vds_switch"])
        a10 = single.amplitude("vif", 10e6)
        figures["gain_db"] = 20 * math.log10(a10 / vs)
        figures["spur30_single_dbc"] = 20 * math.log10(single.amplitude("vif", 30e6) / a10)
        figures["idd_ma"] = 1e3 * single.mean("idd", LO_HZ)
        figures["tail_vds_min_v"] = float(single.column("vds_tail")[:-1].min())
        figures["doublet_vds_mean_v"] = single.mean("vds_doublet", LO_HZ)
        figures["switch_vds_mean_v"] = single.mean("vds_switch", LO_HZ)
    if "supply" in benches:
        figures["idd_ma"] = 1e3 * waveform.read_record(folder / "supply.dat", ["idd"]).mean("idd", LO_HZ)
    if "twotone" in benches:
        reading = two_tone(folder, "twotone", PIN_DBM, op)
        wave, p1 = reading["wave"], reading["p1_db"]
        figures["iip3_dbm"] = reading["raw"]
        figures["iip3_if_dbm"] = reading["corrected"]
        figures["iip3_if_rf_dbm"] = reading["from_rf"]
        if "twotone_high" in benches:
            figures["iip3_if_high_dbm"] = two_tone(folder, "twotone_high", PIN_HIGH_DBM, op)["corrected"]
            figures["iip3_step_db"] = figures["iip3_if_high_dbm"] - figures["iip3_if_dbm"]
            agree = linearity.consistent(figures["iip3_if_dbm"], figures["iip3_if_high_dbm"], STEP_LIMIT_DB)
            figures["flagged"] = "" if agree else "step"
        if "gain" in benches:
            # The tone's third harmonic mixed by the third LO harmonic also lands at 30 MHz.
            # Both runs start alike, so its phasor from the single-tone run is subtracted.
            im3 = wave.phasor("vif", 30e6) - single.phasor("vif", 30e6)
            figures["iip3_clean_dbm"] = PIN_DBM + (p1 - 20 * math.log10(abs(im3))) / 2
    return figures


def if_corner(path):
    # a folded core seen from its RF port rises through the IF band and has no corner
    try:
        return 1e-6 * response.corner_hz(*response.read_response(path, "gif"))
    except response.NoCornerError:
        return "none"


def tt_gm(point):
    folder = RUNS / point["name"] / "trim_reference"
    spice.run(render(point, CORNERS[0], [], 1.0, 0), folder)
    return read_op(folder)["gm_final"]


def run_corner(point, corner, benches, gm_target):
    folder = RUNS / point["name"] / corner["name"]
    static = corner["name"] == "tt"
    spice.run(render(point, corner, benches, gm_target, SERVO_STEPS, static), folder)
    op = read_op(folder)
    row = {
        "point": point["name"],
        "corner": corner["name"],
        "pin_dbm": PIN_DBM,
        "gm_ms": 1e3 * op["gm_final"],
        "gm_core_ms": 1e3 * op["gm_core"],
        "tail_ma": 1e3 * op["iref_final"] * point["tail_ma"] * 1e-3 / IREF_NOMINAL,
        "rload_ohm": op["rload"],
        "drop_v": op["drop_load"],
        "vds_tail_v": min(op["vds_ta"], op["vds_tb"]),
        "vds_doublet_v": op["vds_doublet"],
        "vds_switch_v": op["vds_switch"],
        "vsd_bleed_v": op["vsd_bleed"],
        "rfcm_v": op["v(rfcm)"],
        "vdss_tail_v": op["vdss_tail"],
        "vdss_doublet_v": op["vdss_doublet"],
        "locm_v": op["locm"],
        "quad_ma": 1e3 * op["quad_a"],
        "tail_op_ma": 1e3 * op["tail_a"],
        "idd_op_ma": 1e3 * op["idd_op"],
        "gm_rf_ms": 1e3 * op["gm_rf"],
        "g10_db": op["g10_db"],
        "g30_db": op["g30_db"],
        "go10_db": op["go10_db"],
        "go30_db": op["go30_db"],
        "if_mhz": if_corner(folder / "ifband_out.dat"),
        "if_rf_mhz": if_corner(folder / "ifband_rf.dat"),
    }
    if point.get("topology") == "folded":
        row["vds_sink_v"] = op["vds_sink"]
        row["vdss_sink_v"] = op["vdss_sink"]
        row["gm_fold_ms"] = 1e3 * op["gm_fold"]
    if static:
        for name in ("replica", "core"):
            fit = linearity.static_iip3(*linearity.read_sweep(folder / f"{name}_sweep.dat"))
            row[f"static_{name}_dbm"] = fit["iip3_dbm"]
    row.update(measure(folder, benches, op))
    return row



def write_results(rows):
    # two studies may finish at once, so the read and rewrite hold a lock
    with open(HERE / ".results.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        merge_results(rows)


def merge_results(rows):
    existing = []
    if RESULTS.exists():
        with open(RESULTS) as handle:
            existing = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    replaced = {(row["point"], row["corner"], format_value(row["pin_dbm"])) for row in rows}
    kept = [row for row in existing if (row["point"], row["corner"], row.get("pin_dbm", "")) not in replaced]
    with open(RESULTS, "w", newline="") as handle:
        handle.write("# generated by study/gain_budget/gain_budget.py\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        for row in kept + rows:
            writer.writerow({key: format_value(row.get(key, "")) for key in FIELDS})


def format_value(value):
    return f"{value:.4g}" if isinstance(value, float) else value


def set_power(pin_dbm):
    global PIN_DBM, PIN_HIGH_DBM, RESULTS, RUNS
    PIN_DBM, PIN_HIGH_DBM = pin_dbm, pin_dbm + 6
    RESULTS = HERE / "results_pin.csv"
    RUNS = HERE / "runs" / f"pin{pin_dbm:g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="+")
    parser.add_argument("--benches", default="gain,supply,twotone,twotone_high")
    parser.add_argument("--corners", default=",".join(corner["name"] for corner in CORNERS))
    parser.add_argument("--pin", type=float, default=PIN_DBM,
                        help="tone power in dBm; other than -30 the rows go to results_pin.csv")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    points = load_points()
    benches = [name for name in arguments.benches.split(",") if name]
    known = {corner["name"]: corner for corner in CORNERS + CROSSINGS}
    unknown = [name for name in arguments.corners.split(",") if name not in known]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    corners = [known[name] for name in arguments.corners.split(",")]
    if arguments.pin != PIN_DBM:
        set_power(arguments.pin)

    rows = []
    for name in arguments.points:
        point = points[name]
        gm_target = tt_gm(point)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run_corner, point, corner, benches, gm_target) for corner in corners]
            rows += [future.result() for future in futures]

    write_results(rows)
    for row in rows:
        print(", ".join(f"{key}={format_value(row.get(key, ''))}" for key in FIELDS))


if __name__ == "__main__":
    sys.exit(main())
