"""Figures of each bench from the files that its deck wrote."""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import linearity, response, spice, waveform

# the block reads about -31 degrees at 2.09 GHz through the switch-source and coupling capacitances
GM_PHASE_LIMIT_DEG = 60.0

# tone power of the conversion and two-tone benches, in the region where IM3 has slope 3
PIN_DBM = -30.0

# the two tones must reach the IF at about one level, and a product must stand above the floor
TONE_BALANCE_DB = 3.0
PRODUCT_FLOOR_DBC = -120.0

# the IF response in dB that the twotone and ifband decks write
IF_VECTOR = "gif"


class PostError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """Frequencies and levels that a deck is run with and read at."""

    f_lo: float
    f_rf: float
    f_rf2: float
    lo: float
    source_ohm: float = linearity.SOURCE_OHM
    pin_dbm: float = PIN_DBM
    gm_target_ms: float | None = None

    @classmethod
    def from_targets(cls, targets):
        return cls(f_lo=targets.lo.frequency, f_rf=targets.rf.frequency, f_rf2=targets.rf.second_tone,
                   lo=targets.lo.amplitude, source_ohm=targets.rf.source_resistance)

    @property
    def tone(self):
        """Differential source EMF of one tone."""
        return linearity.source_emf(self.pin_dbm, self.source_ohm)

    @property
    def f_if(self):
        return abs(self.f_lo - self.f_rf)

    @property
    def f_if2(self):
        return abs(self.f_lo - self.f_rf2)

    @property
    def f_product(self):
        """IF of the third-order product 2 f_rf2 - f_rf."""
        return abs(self.f_lo - (2 * self.f_rf2 - self.f_rf))

    def parameters(self):
        return {"tone": self.tone, "lo": self.lo, "f_lo": self.f_lo, "f_rf": self.f_rf, "f_rf2": self.f_rf2}


def _record(folder, name, columns):
    try:
        return waveform.read_record(Path(folder) / name, columns)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None


def conversion(folder, plan):
    record = _record(folder, "conversion.dat", ["vif"])
    try:
        fundamental = record.amplitude("vif", plan.f_if)
        bin30 = record.amplitude("vif", plan.f_product)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None
    if not fundamental > 0:
        raise PostError("no tone at the IF")
    figures = {"gain_db": 20 * math.log10(fundamental / plan.tone)}

    # the tone's third harmonic mixed by the third LO harmonic lands in the product's bin
    figures["bin30_dbc"] = 20 * math.log10(bin30 / fundamental) if bin30 > 0 else -math.inf
    return figures


def if_response(path, frequencies):
    """IF response in dB at each frequency, from an .ac wrdata file of the vector gif."""
    try:
        frequency, gain_db = response.read_response(path, IF_VECTOR)
        return [response.gain_at(frequency, gain_db, hz) for hz in frequencies]
    except response.ResponseError as error:
        raise PostError(str(error)) from None


def twotone(folder, plan):
    record = _record(folder, "twotone.dat", ["vif"])
    g10, g20, g30 = if_response(Path(folder) / "twotone_ac.dat", [plan.f_if, plan.f_if2, plan.f_product])
    try:
        fundamental = record.amplitude("vif", plan.f_if)
        second = record.amplitude("vif", plan.f_if2)
        product = record.amplitude("vif", plan.f_product)
        balance = 20 * math.log10(second / fundamental) if second > 0 and fundamental > 0 else math.inf
        if abs(balance) > TONE_BALANCE_DB:
            raise PostError(f"the tone at {plan.f_if2 / 1e6:g} MHz stands {balance:+.2f} dB from the one at "
                            f"{plan.f_if / 1e6:g} MHz, more than {TONE_BALANCE_DB:g} dB")
        if not product > fundamental * 10 ** (PRODUCT_FLOOR_DBC / 20):
            raise PostError(f"no product above {PRODUCT_FLOOR_DBC:g} dBc at {plan.f_product / 1e6:g} MHz")
        corrected = linearity.tone_iip3(plan.pin_dbm, fundamental, product, g10, g30)
        raw = linearity.tone_iip3(plan.pin_dbm, fundamental, product)
    except (waveform.WaveformError, linearity.LinearityError) as error:
        raise PostError(str(error)) from None
    return {
        "iip3_dbm": corrected,
        "iip3_raw_dbm": raw,
        "p1_dbv": linearity.level_db(fundamental),
        "p2_dbv": linearity.level_db(second),
        "p3_dbv": linearity.level_db(product),
        "g10_db": g10,
        "g20_db": g20,
        "g30_db": g30,
    }


def ifband(folder, plan):
    corners = []
    for polarity in ("lop", "lon"):
        try:
            corners.append(1e-6 * response.corner_hz(*response.read_response(Path(folder) / f"ifband_{polarity}.dat", IF_VECTOR)))
        except response.ResponseError as error:
            raise PostError(f"ifband, {polarity} high: {error}") from None
    return {"f3db_mhz": corners, "f3db_lop_mhz": corners[0], "f3db_lon_mhz": corners[1]}


def supply(folder, plan):
    record = _record(folder, "supply.dat", ["idd"])
    try:
        return {"idd_ma": 1e3 * record.mean("idd", plan.f_lo)}
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None


def gm_figures(real, imaginary, target_ms):
    """gm from the differential current into the IF ports per volt at the RF ports, in S.

    With lop high the current into ifp rises with rfp, so a reading in phase with the input counts as
    positive and one in antiphase (a swapped LO or IF) as negative.
    """
    if not target_ms or not target_ms > 0:
        raise PostError(f"no positive gm target to read the error against: {target_ms!r}")
    if not (math.isfinite(real) and math.isfinite(imaginary)):
        raise PostError(f"gm is not a number ({real}, {imaginary}), so the RF ports carried no voltage")
    magnitude = 1e3 * math.hypot(real, imaginary)
    if not magnitude > 0:
        raise PostError("no current into the IF ports")
    phase = math.degrees(math.atan2(imaginary, real))
    lag = abs(phase) if real > 0 else 180 - abs(phase)
    if lag > GM_PHASE_LIMIT_DEG:
        raise PostError(f"gm reads at {phase:.1f} degrees, more than {GM_PHASE_LIMIT_DEG:g} degrees from the "
                        "input's phase or its opposite, so it is neither a gain nor an inversion")
    gm = magnitude if real > 0 else -magnitude
    return {"gm_ms": gm, "gm_error_pct": 100 * (gm / target_ms - 1), "gm_phase_deg": phase}


def read_gm(path, frequency):
    """The one (real, imaginary) pair of an .ac point file, which must be at the given frequency."""
    try:
        rows = spice.read_wrdata(path, 3)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    if len(rows) != 1:
        raise PostError(f"{path}: {len(rows)} frequency points, expected one")
    at, real, imaginary = rows[0]
    if not math.isclose(at, frequency, rel_tol=1e-6):
        raise PostError(f"{path}: read at {at:g} Hz, not at {frequency:g} Hz")
    return real, imaginary


def transconductance(folder, plan):
    return gm_figures(*read_gm(Path(folder) / "transconductance.dat", plan.f_rf), plan.gm_target_ms)


READERS = {"conversion": conversion, "twotone": twotone, "ifband": ifband, "supply": supply,
           "transconductance": transconductance}
