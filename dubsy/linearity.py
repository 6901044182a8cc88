"""Intercept readings: the two-tone formula with its IF correction and the static fit."""

import math

import numpy as np

from . import spice

SOURCE_OHM = 50.0
FIT_ORDER = 5
FIT_SPAN_V = 0.1
FIT_POINTS_MIN = 21


class LinearityError(ValueError):
    pass


def available_dbm(emf_peak, source_ohm=SOURCE_OHM):
    """Power available from a source of this differential peak EMF."""
    if not emf_peak > 0:
        raise LinearityError(f"source EMF must be positive, got {emf_peak}")
    return 10 * math.log10(emf_peak**2 / (8 * source_ohm) / 1e-3)


def source_emf(pin_dbm, source_ohm=SOURCE_OHM):
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


def two_tone_iip3(pin_dbm, p1_db, p3_db, g10_db=0.0, g30_db=0.0):
    """IIP3 from the 10 MHz tone and the 30 MHz product, each referred to the input with the IF response."""
    figures = (pin_dbm, p1_db, p3_db, g10_db, g30_db)
    if not all(math.isfinite(value) for value in figures):
        raise LinearityError(f"two-tone reading is not finite: {figures}")
    return pin_dbm + (p1_db - p3_db - g10_db + g30_db) / 2


def level_db(amplitude):
    """Level of a tone in dB relative to 1 V peak, from its power."""
    if not amplitude > 0 or not math.isfinite(amplitude):
        raise LinearityError(f"tone amplitude must be positive and finite, got {amplitude!r}")
    return 10 * math.log10(amplitude**2)


def tone_iip3(pin_dbm, fundamental, product, g_fundamental_db=0.0, g_product_db=0.0):
    """IIP3 from the output amplitudes of the fundamental and the product, each referred with its IF response."""
    return two_tone_iip3(pin_dbm, level_db(fundamental), level_db(product), g_fundamental_db, g_product_db)


def read_sweep(path):
    """Input voltage and output current of an ngspice wrdata sweep."""
    try:
        rows = spice.read_wrdata(path, 2)
    except spice.SpiceError as error:
        raise LinearityError(f"sweep: {error}") from None
    if not rows:
        raise LinearityError(f"sweep {path} holds no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def static_fit(vin, iout, span=FIT_SPAN_V, order=FIT_ORDER):
    """Odd and even terms of iout(vin) up to the given order, fitted over plus and minus span."""
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vin.shape != iout.shape or vin.ndim != 1:
        raise LinearityError("sweep input and output differ in length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(iout))):
        raise LinearityError("sweep holds a value that is not finite")
    if np.any(np.diff(vin) <= 0):
        raise LinearityError("sweep input does not rise monotonically")
    step = np.min(np.diff(vin)) if vin.size > 1 else span
    if vin.size < 2 or vin[0] > -span + step / 2 or vin[-1] < span - step / 2:
        low, high = (vin[0], vin[-1]) if vin.size else (math.nan, math.nan)
        raise LinearityError(f"sweep covers {low:g} to {high:g} V, the fit needs -{span:g} to {span:g} V")
    inside = np.abs(vin) <= span + step / 2
    if np.count_nonzero(inside) < FIT_POINTS_MIN:
        raise LinearityError(f"sweep has {np.count_nonzero(inside)} points inside the span, "
                             f"the fit needs {FIT_POINTS_MIN}")
    return np.polynomial.polynomial.polyfit(vin[inside], iout[inside], order)


def static_iip3(vin, iout, span=FIT_SPAN_V):
    """Linear term, cubic term and the input intercept as peak source EMF and available power."""
    coefficients = static_fit(vin, iout, span)
    a1, a3 = coefficients[1], coefficients[3]
    # a cubic term below the fit's numerical floor means no intercept can be read
    if a1 == 0 or abs(a3) * span**2 <= 1e-9 * abs(a1):
        raise LinearityError(f"fit gives a1 = {a1:g} and a3 = {a3:g}, no intercept")
    emf = math.sqrt(4 / 3 * abs(a1 / a3))
    return {"a1": a1, "a3": a3, "iip3_v": emf, "iip3_dbm": available_dbm(emf)}


def consistent(first_dbm, second_dbm, limit_db=0.5):
    """Two IIP3 readings 6 dB apart in input power agree when they differ by no more than the limit."""
    return abs(first_dbm - second_dbm) <= limit_db
