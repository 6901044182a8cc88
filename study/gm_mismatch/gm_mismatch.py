#!/usr/bin/env python3
"""Mismatch of the transconductance at tt: all devices, one device group at a time, a remedy and per-die trim."""

import argparse
import csv
import math
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dubsy import spice
from dubsy.benches import codes, post
from dubsy.benches.__main__ import DECKS, compose, plan_of

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNS = HERE / "runs"
RESULTS = HERE / "results.csv"
REPORT = HERE / "report.txt"
GENERATOR = "study/gm_mismatch/gm_mismatch.py"

CELLS = ("dubsy_bias", "dubsy_doublet", "dubsy_quad", "dubsy_loads", "dubsy_mixer")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
SAMPLES = range(1, 41)
CORNER = {"process": "tt", "res": "typ", "vdd": 1.2, "temp": 27}
LIMIT_PCT = 5.0
PARTS = ("all", "groups", "sensitivity", "variant", "trim")

# device groups as (cell, instance pattern); a kit instance that no rule names is in rest
GROUPS = {
    "reference": [("dubsy_bias", r"XW\d+|XN1")],
    "mirrors": [("dubsy_bias", r"X[PC](wide|narrow)\d+|XK1")],
    "resistor": [("dubsy_bias", r"XU\d+_\d+|XF\d+|XS\d+")],
    "feed": [("dubsy_bias", r"X[PC]nbias\d+")],
    "replica": [("dubsy_bias", r"X[BT]\d+")],
    "tails": [("dubsy_doublet", r"XMtail_[ab]")],
    "doublet": [("dubsy_doublet", r"XM[ab][12]")],
    "levels": [("dubsy_bias", r"X[PC](rfcm|locm)\d+|XR1|XL1|XLR\d+|XLL\d+")],
    "rest": [],
}

# the remedy under test: the reference pair with W and L both scaled, so W/L and fingers stay
VARIANT = {"name": "reference_area_x100", "cell": "dubsy_bias", "pattern": r"XW\d+|XN1", "width": 10.0, "length": 10.0}

# remedies that the budget assumes beside the reference pair's area, as area factors
SIDE_REMEDIES = {"replica": 4.0, "doublet": 4.0}

# offset in series with the narrow diode's gate for the loop's slope, in volts
OFFSETS_V = (-0.002, 0.0, 0.002)
PAIR = ("XW1", "XW2", "XN1")

# one sample at one other code as its own deck, against the same code reached by alter
TRIM_CHECK = {"sample": 1, "code": 0}

FIELDS = ("study", "group", "sample", "seed", "code", "offset_mv", "pair_offset_mv", "gm_ms", "gm_error_pct")


class StudyError(RuntimeError):
    pass


def header(sample):
    """The kit's libraries as signoff writes them: mismatch and a seed a sample, or the typical corner."""
    models = spice.kit_models() / "models"
    suffix = "_mismatch" if sample else ""
    return "\n".join([
        f"* tt sample {sample}" if sample else "* tt",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt{suffix}",
        f".lib {models / 'cornerMOShv.lib'} mos_tt{suffix}",
        f".lib {models / 'cornerRES.lib'} res_typ{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_typ{suffix}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ{suffix}",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={sample or 1} ",
        f".temp {CORNER['temp']:g}",
        f".param vdd={CORNER['vdd']:g}",
        "",
    ])


def read_cells(folder=ROOT / "cells"):
    return {name: [line for line in (Path(folder) / f"{name}.spice").read_text().splitlines()
                   if line.strip() and not line.startswith("*")] for name in CELLS}


def kit_instance(line):
    """(instance, model) of a kit device line, or None."""
    words = line.split()
    if not words or not words[0].startswith("X"):
        return None
    plain = [word for word in words if "=" not in word]
    return (words[0], plain[-1]) if plain[-1] in KIT_DEVICES else None


def group_of(cell, instance):
    for name, rules in GROUPS.items():
        if any(cell == where and re.fullmatch(pattern, instance) for where, pattern in rules):
            return name
    return "rest"


def membership(cells):
    found = {name: [] for name in GROUPS}
    for cell, lines in cells.items():
        for line in lines:
            device = kit_instance(line)
            if device:
                found[group_of(cell, device[0])].append(device[0])
    empty = [name for name, members in found.items() if not members]
    if empty:
        raise StudyError(f"no instance matches group {', '.join(empty)}")
    return found


def geometry(cells, instance, cell="dubsy_bias"):
    """(w, l) in um of an instance."""
    for line in cells[cell]:
        if line.split()[0] == instance:
            width = re.search(r"\bw=([0-9.]+)u", line)
            length = re.search(r"\bl=([0-9.]+)u", line)
            return float(width.group(1)), float(length.group(1))
    raise StudyError(f"no instance {instance} in {cell}")


def resize(line, width, length):
    line = re.sub(r"\bw=([0-9.]+)u", lambda match: f"w={float(match.group(1)) * width:.6g}u", line)
    return re.sub(r"\bl=([0-9.]+)u", lambda match: f"l={float(match.group(1)) * length:.6g}u", line)


def netlist(cells, group=None, variant=None, offset=False):
    """The cells with mismatch held to one group where named, the variant's devices resized where named,
    and an offset source at the narrow diode's gate where asked."""
    text = []
    for cell, lines in cells.items():
        for line in lines:
            device = kit_instance(line)
            if device and group and group_of(cell, device[0]) != group:
                line += " mm_ok=0"
            if device and variant and cell == variant["cell"] and re.fullmatch(variant["pattern"], device[0]):
                line = resize(line, variant["width"], variant["length"])
            if offset and cell == "dubsy_bias" and device and device[0] == "XN1":
                words = line.split()
                if words[1:3] != ["g", "g"]:
                    raise StudyError(f"XN1 is no longer the diode on g: {line}")
                line = " ".join([words[0], "g", "gate_offset", *words[3:]]) + "\nVoffset gate_offset g dc 0"
            text.append(line)
        text.append("")
    return "* The cells of bench transconductance\n* dubsy_mixer\n" + "\n".join(text)


def ac_block(name):
    return "\n".join([
        "ac lin 1 $f_rf $f_rf",
        "let gm = (i(vhold_n) - i(vhold_p)) / (v(rfp) - v(rfn))",
        "let gm_re = real(gm)",
        "let gm_im = imag(gm)",
        f"wrdata {name}.dat gm_re gm_im",
    ])


def control(steps):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      "set f_rf = $&rf_hz", *steps, ".endc", ".end", ""])


def nominal_code():
    return codes.trim_code(CORNER["process"], CORNER["res"], ROOT / codes.TABLE)


def pair_probes():
    steps = ["op"]
    for name in PAIR:
        probe = f"@n.xmixer.xbias.{name.lower()}.nsg13_lv_nmos"
        steps.append(f"print {' '.join(f'{probe}[{key}]' for key in ('delvto', 'factuo', 'w', 'l', 'ids', 'gm'))}")
    return steps


def trim_steps():
    """Every code in one run, the nominal one first. alter sets the trim sources and draws no new mismatch."""
    order = [nominal_code()] + [code for code in codes.CODES if code != nominal_code()]
    steps = pair_probes()
    for code in order:
        steps += [f"alter vtrim{bit} dc = {(code >> bit & 1) * CORNER['vdd']:g}" for bit in range(4)]
        steps.append(ac_block(f"code_{code:02d}"))
    return steps


def sensitivity_steps():
    probes = [f"@n.xmixer.xbias.x{name}.nsg13_lv_nmos" for name in ("w1", "n1", "k1")]
    probes += [f"@n.xmixer.xbias.x{name}.nsg13_lv_pmos" for name in ("pnarrow1", "cnarrow1", "pwide1", "cwide1")]
    steps = ["op"]
    steps += [f"print {probe}[ids] {probe}[vgs] {probe}[vds] {probe}[vdss] {probe}[gm]" for probe in probes]
    steps.append("print v(xmixer.xbias.src) v(xmixer.xbias.g) v(xmixer.xbias.wd) v(xmixer.pbias) v(rfcm) i(vdd)")
    for number, offset in enumerate(OFFSETS_V):
        steps += [f"alter v.xmixer.xbias.voffset dc = {offset:g}", ac_block(f"offset_{number}")]
    return steps


def pair_offset_mv(output, cells):
    """VGS shift of the narrow diode less that of the wide pair at their own currents, from the drawn
    threshold, mobility, width and length of each device."""
    found = spice.values(output)
    shifts = {}
    for name in PAIR:
        probe = f"@n.xmixer.xbias.{name.lower()}.nsg13_lv_nmos"
        try:
            delvto, factuo, width, length, current, gm = (found[f"{probe}[{key}]"]
                                                          for key in ("delvto", "factuo", "w", "l", "ids", "gm"))
        except KeyError as error:
            raise StudyError(f"the run printed no {error.args[0]}") from None
        drawn_width, drawn_length = (1e-6 * value for value in geometry(cells, name))
        beta = (factuo - 1) + (width - drawn_width) / drawn_width - (length - drawn_length) / drawn_length
        shifts[name] = delvto - current / gm * beta
    return 1e3 * (shifts["XN1"] - (shifts["XW1"] + shifts["XW2"]) / 2)


def run_one(job):
    """One ngspice run; its rows, or the error."""
    study, group, sample, text, steps, code = job
    folder = RUNS / study / group / (f"sample_{sample:02d}" if sample else "nominal")
    if code != nominal_code() and not steps:
        folder = folder.with_name(f"{folder.name}_code_{code:02d}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(sample))
    (folder / "cells.spice").write_text(text)
    plan = plan_of(ROOT / "targets/mixer.yaml", ROOT / "design/sizes.yaml")
    deck = compose(DECKS / "transconductance.sp", [folder / "header.spice", folder / "cells.spice"], code, plan)
    if steps:
        head, found, _ = deck.partition(".control")
        if not found:
            return {"error": "the bench deck has no .control block"}
        deck = head + control(steps)
    try:
        output = spice.run(deck, folder, "transconductance")
        if study == "trim":
            readings = [(number, f"code_{number:02d}", "") for number in codes.CODES]
        elif study == "sensitivity":
            readings = [(code, f"offset_{number}", 1e3 * offset) for number, offset in enumerate(OFFSETS_V)]
        else:
            readings = [(code, "transconductance", "")]
        pair = pair_offset_mv(output, read_cells()) if study == "trim" else ""
        rows = []
        for number, name, offset in readings:
            figures = post.gm_figures(*post.read_gm(folder / f"{name}.dat", plan.f_rf), plan.gm_target_ms)
            rows.append({"study": study, "group": group, "sample": sample, "seed": sample or "", "code": number,
                         "offset_mv": offset, "pair_offset_mv": pair, **figures})
    except (spice.SpiceError, post.PostError, StudyError) as error:
        return {"error": f"{study} {group} sample {sample}: {error}"}
    return {"rows": rows}


def jobs_of(parts, cells):
    code = nominal_code()
    jobs = []
    if "all" in parts:
        jobs += [("all", "all", sample, netlist(cells), None, code) for sample in SAMPLES]
    if "groups" in parts:
        jobs += [("groups", group, sample, netlist(cells, group=group), None, code)
                 for group in GROUPS for sample in SAMPLES]
    if "sensitivity" in parts:
        jobs.append(("sensitivity", "reference", 0, netlist(cells, offset=True), sensitivity_steps(), code))
        jobs.append(("sensitivity", VARIANT["name"], 0, netlist(cells, variant=VARIANT, offset=True),
                     sensitivity_steps(), code))
    if "variant" in parts:
        jobs += [("variant", VARIANT["name"], sample, netlist(cells, variant=VARIANT), None, code) for sample in SAMPLES]
    if "trim" in parts:
        jobs += [("trim", "all", sample, netlist(cells), trim_steps(), code) for sample in SAMPLES]
        jobs.append(("trim_check", "all", TRIM_CHECK["sample"], netlist(cells), None, TRIM_CHECK["code"]))
    return jobs


def merge(rows, studies, path=RESULTS):
    """The rows of the studies run now, in place of their old rows."""
    kept = []
    if path.exists():
        with open(path) as stream:
            kept = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))
                    if row["study"] not in studies]
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {GENERATOR} (tt 27 C 1.2 V, mismatch seeds 1 to 40)\n")
        writer = csv.DictWriter(stream, FIELDS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in kept + rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def load(path=RESULTS):
    with open(path) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    for row in rows:
        row["sample"] = int(row["sample"])
        row["code"] = int(row["code"])
        for key in ("gm_ms", "gm_error_pct", "offset_mv", "pair_offset_mv"):
            row[key] = float(row[key]) if row[key] != "" else None
    return rows


def spread(values):
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def kit_coefficients():
    """The kit's one-sigma mismatch of the low-voltage NMOS: delvto in mV um, factuo in % um, dw and dl in nm."""
    text = (spice.kit_models() / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    found = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"\.param\s+sg13g2_lv_nmos_{key}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise StudyError(f"no sg13g2_lv_nmos_{key}_mm in the kit's mismatch file")
        found[key] = float(match.group(1))
    return found


def operating_point(name):
    """The printed operating point of a sensitivity run."""
    path = RUNS / "sensitivity" / name / "nominal" / "transconductance.out"
    try:
        return spice.values(path.read_text())
    except OSError:
        raise StudyError(f"no operating point of {name}: {path} is missing") from None


def pair_sigma_mv(point, cells, scale=1.0):
    """Pelgrom estimate of the pair's offset sigma from the kit's coefficients, with W and L scaled."""
    kit = kit_coefficients()
    variance = 0.0
    for name, weight, probe in (("XW1", 0.5, "xw1"), ("XW2", 0.5, "xw1"), ("XN1", 1.0, "xn1")):
        width, length = (value * scale for value in geometry(cells, name))
        ratio = point[f"@n.xmixer.xbias.{probe}.nsg13_lv_nmos[ids]"] / point[f"@n.xmixer.xbias.{probe}.nsg13_lv_nmos[gm]"]
        area = width * length
        threshold = kit["delvto"] / math.sqrt(area)
        beta = math.hypot(kit["factuo"] / math.sqrt(area), kit["dw"] / (width * 1e-6), kit["dl"] / (length * 1e-6))
        variance += weight ** 2 * (threshold ** 2 + (ratio * beta) ** 2)
    return 1e3 * math.sqrt(variance)


def loop_slope(rows, name):
    """d(gm_error_pct)/d(offset) in %/mV by central difference."""
    points = {row["offset_mv"]: row["gm_error_pct"] for row in rows if row["study"] == "sensitivity" and row["group"] == name}
    if len(points) != len(OFFSETS_V):
        raise StudyError(f"sensitivity {name} has {len(points)} offsets, not {len(OFFSETS_V)}")
    low, high = min(points), max(points)
    return (points[high] - points[low]) / (high - low)


def per_die(rows):
    """Per sample: the error at the code nearest the target, that code, and the error at the nominal code."""
    found = []
    for sample in SAMPLES:
        readings = {row["code"]: row["gm_error_pct"] for row in rows if row["study"] == "trim" and row["sample"] == sample}
        if len(readings) != len(codes.CODES):
            raise StudyError(f"trim sample {sample} has {len(readings)} codes, not {len(codes.CODES)}")
        best = min(readings, key=lambda code: abs(readings[code]))
        found.append((readings[best], best, readings[nominal_code()]))
    return found


def signoff_samples(folder):
    found = {}
    for log in Path(folder).glob("spec/transconductance/tt_sample_*/command.log"):
        found[int(log.parent.name.rpartition("_")[2])] = spice.values(log.read_text())["gm_error_pct"]
    if not found:
        raise StudyError(f"no samples under {folder}/spec/transconductance")
    return found


def report(rows, cells, signoff=None):
    def errors(study, group="all"):
        return [row["gm_error_pct"] for row in rows if row["study"] == study and row["group"] == group]

    missing = [study for study in PARTS if not any(row["study"] == study for row in rows)]
    if missing:
        raise StudyError(f"results.csv has no rows of {', '.join(missing)}")
    members = membership(cells)
    target = LIMIT_PCT / 3
    out = [f"# generated by {GENERATOR}", "",
           f"gm_error_pct at tt 27 C 1.2 V, trim code {nominal_code()}, 40 mismatch samples (seeds 1 to 40), in %.", ""]

    # all devices
    mean, sigma_all, low, high = spread(errors("all"))
    out.append(f"all devices: mean {mean:+.2f}, sigma {sigma_all:.2f}, 3 sigma {3 * sigma_all:.2f}, "
               f"range {low:+.2f} to {high:+.2f}")
    nominal = [row["gm_error_pct"] for row in rows if row["study"] == "sensitivity" and row["group"] == "reference"
               and row["offset_mv"] == 0]
    out.append(f"no mismatch (typical libraries): {nominal[0]:+.2f}")
    if signoff:
        ours = {row["sample"]: row["gm_error_pct"] for row in rows if row["study"] == "all"}
        difference = max(abs(ours[sample] - value) for sample, value in signoff.items())
        out.append(f"against signoff sim, sample by sample over {len(signoff)} samples: largest difference "
                   f"{difference:.2g} %")
    out.append("")

    # one group at a time
    out.append("mismatch in one group only (mm_ok=0 on every other kit instance):")
    out.append(f"  {'group':<10} {'devices':>7} {'mean':>7} {'sigma':>6} {'3 sigma':>7} {'share':>6}")
    variances = {}
    for group in GROUPS:
        mean, sigma, _, _ = spread(errors("groups", group))
        variances[group] = sigma ** 2
        out.append(f"  {group:<10} {len(members[group]):>7} {mean:>+7.2f} {sigma:>6.2f} {3 * sigma:>7.2f} "
                   f"{sigma ** 2 / sigma_all ** 2:>6.0%}")
    total = sum(variances.values())
    out.append(f"  sum of the group variances {total:.1f} %^2 (sigma {math.sqrt(total):.2f}) against "
               f"{sigma_all ** 2:.1f} %^2 (sigma {sigma_all:.2f}) with all devices, ratio {total / sigma_all ** 2:.2f}")
    ratio_low, ratio_high = 0.53, 1.89
    out.append(f"  two independent 40-sample variances of one population differ by {ratio_low} to {ratio_high} "
               f"(F test, 39 and 39 degrees, 95 %)")
    out.append("")

    # the pair within the all-device samples
    trim_nominal = [row for row in rows if row["study"] == "trim" and row["code"] == nominal_code()]
    offsets = [row["pair_offset_mv"] for row in trim_nominal]
    readings = [row["gm_error_pct"] for row in trim_nominal]
    slope_fit, intercept = statistics.linear_regression(offsets, readings)
    explained = statistics.correlation(offsets, readings) ** 2
    residual = statistics.stdev([value - (intercept + slope_fit * offset) for offset, value in zip(offsets, readings)])
    out.append(f"reference pair inside the all-device samples (trim runs, code {nominal_code()}):")
    out.append(f"  pair offset sigma {statistics.stdev(offsets):.2f} mV; gm_error_pct = {intercept:+.2f} "
               f"{slope_fit:+.3f} %/mV x offset, explains {explained:.0%} of the variance; "
               f"pair part sigma {abs(slope_fit) * statistics.stdev(offsets):.2f}, remainder sigma {residual:.2f}")
    out.append("")

    # loop and Pelgrom
    point = operating_point("reference")
    slope = loop_slope(rows, "reference")
    predicted = pair_sigma_mv(point, cells)
    out.append("bias loop:")
    out.append(f"  slope against an offset at the narrow diode's gate: {slope:+.3f} %/mV "
               f"(the all-device fit above gives {-slope_fit:+.3f} in the same sense)")
    out.append(f"  Pelgrom estimate of the pair's offset: sigma {predicted:.2f} mV, so gm sigma "
               f"{abs(slope) * predicted:.2f} % (reference group measured {math.sqrt(variances['reference']):.2f})")
    source = point["v(xmixer.xbias.src)"]
    out.append(f"  reference voltage {1e3 * source:.1f} mV; wide device vds - vdss "
               f"{1e3 * (point['@n.xmixer.xbias.xw1.nsg13_lv_nmos[vds]'] - point['@n.xmixer.xbias.xw1.nsg13_lv_nmos[vdss]']):.0f} mV, "
               f"cascode XK1 {1e3 * (point['@n.xmixer.xbias.xk1.nsg13_lv_nmos[vds]'] - point['@n.xmixer.xbias.xk1.nsg13_lv_nmos[vdss]']):.0f} mV, "
               f"narrow PMOS cascode {1e3 * (abs(point['@n.xmixer.xbias.xcnarrow1.nsg13_lv_pmos[vds]']) - abs(point['@n.xmixer.xbias.xcnarrow1.nsg13_lv_pmos[vdss]'])):.0f} mV")
    out.append(f"  wide branch {1e6 * point['@n.xmixer.xbias.xw1.nsg13_lv_nmos[ids]'] * 2:.1f} uA, narrow branch "
               f"{1e6 * point['@n.xmixer.xbias.xn1.nsg13_lv_nmos[ids]']:.1f} uA, block supply "
               f"{-1e3 * point['i(vdd)']:.3f} mA (LO frozen)")
    out.append("")

    # budget
    others = total - variances["reference"]
    out.append(f"budget for 3 sigma under {LIMIT_PCT:g} % (sigma {target:.2f}):")
    out.append(f"  every group but the reference pair: sigma {math.sqrt(others):.2f} (3 sigma {3 * math.sqrt(others):.2f})")
    if others >= target ** 2:
        out.append("  so no area or reference voltage of the pair alone reaches it")
    side = others - sum(variances[group] * (1 - 1 / factor) for group, factor in SIDE_REMEDIES.items())
    named = ", ".join(f"{group} area x{factor:g}" for group, factor in SIDE_REMEDIES.items())
    out.append(f"  with {named}: the rest is sigma {math.sqrt(side):.2f}")
    for label, sigma in (("measured", math.sqrt(variances["reference"])), ("Pelgrom", abs(slope) * predicted)):
        if side < target ** 2:
            factor = sigma ** 2 / (target ** 2 - side)
            out.append(f"  the pair ({label} sigma {sigma:.2f}) then needs area x{factor:.0f} "
                       f"(W and L x{math.sqrt(factor):.1f}), or that many times less at a reference voltage "
                       f"x{math.sqrt(factor):.1f} ({1e3 * source * math.sqrt(factor):.0f} mV) at the same area")
    out.append("")

    # variant
    mean, sigma, low, high = spread(errors("variant", VARIANT["name"]))
    variant_point = operating_point(VARIANT["name"])
    variant_slope = loop_slope(rows, VARIANT["name"])
    variant_pair = abs(variant_slope) * pair_sigma_mv(variant_point, cells, VARIANT["width"])
    expected = math.sqrt(variant_pair ** 2 + others)
    out.append(f"variant {VARIANT['name']}: reference pair W x{VARIANT['width']:g} and L x{VARIANT['length']:g}, "
               f"all devices")
    out.append(f"  mean {mean:+.2f}, sigma {sigma:.2f}, 3 sigma {3 * sigma:.2f}, range {low:+.2f} to {high:+.2f}")
    nominal_variant = [row["gm_error_pct"] for row in rows if row["study"] == "sensitivity"
                       and row["group"] == VARIANT["name"] and row["offset_mv"] == 0]
    out.append(f"  no mismatch {nominal_variant[0]:+.2f}; loop slope {variant_slope:+.3f} %/mV; expected sigma "
               f"{expected:.2f} (pair {variant_pair:.2f} by Pelgrom with the other groups as measured)")
    out.append(f"  wide device vds - vdss "
               f"{1e3 * (variant_point['@n.xmixer.xbias.xw1.nsg13_lv_nmos[vds]'] - variant_point['@n.xmixer.xbias.xw1.nsg13_lv_nmos[vdss]']):.0f} mV, "
               f"reference voltage {1e3 * variant_point['v(xmixer.xbias.src)']:.1f} mV, "
               f"block supply {-1e3 * variant_point['i(vdd)']:.3f} mA")
    out.append("")

    # per-die trim
    found = per_die(rows)
    best = [value for value, _, _ in found]
    mean, sigma, low, high = spread(best)
    out.append("per-die trim, best of the 16 codes for each sample:")
    out.append(f"  residual mean {mean:+.2f}, sigma {sigma:.2f}, range {low:+.2f} to {high:+.2f}, "
               f"largest {max(abs(value) for value in best):.2f}")
    used = sorted({code for _, code, _ in found})
    out.append(f"  codes used {used[0]} to {used[-1]}; outside +-{LIMIT_PCT:g} % after trim: "
               f"{sum(abs(value) > LIMIT_PCT for value in best)} of {len(best)}")
    ours = {row["sample"]: row["gm_error_pct"] for row in rows if row["study"] == "all"}
    difference = max(abs(ours[index + 1] - nominal) for index, (_, _, nominal) in enumerate(found))
    out.append(f"  code {nominal_code()} by alter against the all-device runs: largest difference {difference:.2g} %")
    check = [row for row in rows if row["study"] == "trim_check"]
    if check:
        by_alter = [row["gm_error_pct"] for row in rows if row["study"] == "trim"
                    and row["sample"] == check[0]["sample"] and row["code"] == check[0]["code"]]
        out.append(f"  sample {check[0]['sample']} code {check[0]['code']} as its own deck {check[0]['gm_error_pct']:+.4f}, "
                   f"by alter {by_alter[0]:+.4f}")
    out.append("")
    runs = {}
    for row in rows:
        runs.setdefault(row["study"], set()).add((row["group"], row["sample"]))
    out.append("ngspice runs: " + ", ".join(f"{study} {len(found)}" for study, found in runs.items())
               + f", {sum(len(found) for found in runs.values())} in all (a trim run reads all 16 codes)")
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", default=",".join(PARTS), help=f"studies to run, of {', '.join(PARTS)}")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--signoff", help="a signoff sim run folder to compare the all-device samples with")
    args = parser.parse_args(argv)

    parts = [part for part in args.parts.split(",") if part]
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        print(f"gm_mismatch: no study {', '.join(unknown)}", file=sys.stderr)
        return 2
    cells = read_cells()
    try:
        membership(cells)
    except StudyError as error:
        print(f"gm_mismatch: {error}", file=sys.stderr)
        return 2

    jobs = jobs_of(parts, cells)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(run_one, jobs))
    failed = [result["error"] for result in done if "error" in result]
    print(f"gm_mismatch: {len(jobs)} ngspice runs, {len(failed)} failed")
    if failed:
        for error in failed:
            print(f"gm_mismatch: {error}", file=sys.stderr)
        return 1
    studies = set(parts) | ({"trim_check"} if "trim" in parts else set())
    merge([row for result in done for row in result["rows"]], studies)

    try:
        text = report(load(), cells, signoff_samples(args.signoff) if args.signoff else None)
    except StudyError as error:
        print(f"gm_mismatch: no report, {error}", file=sys.stderr)
        return 1
    REPORT.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
