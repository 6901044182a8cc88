"""Small-signal responses read from ngspice .ac sweeps."""

import math

import numpy as np

from . import spice

REFERENCE_HZ = 1e6


class ResponseError(ValueError):
    pass


class NoCornerError(ResponseError):
    """The gain never falls by the asked drop inside the sweep."""


def read_response(path, vector):
    """Frequency and gain in dB of an ngspice wrdata sweep of the named real vector.

    The header line that wrdata writes with wr_vecnames set must name the frequency and that
    vector, so a file of another vector with two columns is never read as a gain.
    """
    try:
        header = open(path).readline().split()
        rows = spice.read_wrdata(path, 2)
    except OSError as error:
        raise ResponseError(f"response: cannot read {path}: {error.strerror}") from None
    except spice.SpiceError as error:
        raise ResponseError(f"response: {error}") from None
    if header and header != ["frequency", vector]:
        raise ResponseError(f"response {path} holds {' '.join(header)}, not frequency {vector}")
    if len(rows) < 2:
        raise ResponseError(f"response {path} holds fewer than two points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def gain_at(frequency, gain_db, hz):
    """Gain at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or frequency.size < 2:
        raise ResponseError("response needs at least two points of frequency and gain")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))) or np.any(frequency <= 0):
        raise ResponseError("response holds a value that is not finite or a frequency that is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise ResponseError("response frequency does not rise monotonically")
    if not frequency[0] * (1 - 1e-9) <= hz <= frequency[-1] * (1 + 1e-9):
        raise ResponseError(f"{hz:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(hz), np.log10(frequency), gain_db))


def corner_hz(frequency, gain_db, drop_db=3.0, reference_hz=REFERENCE_HZ):
    """First frequency above the reference where the gain has fallen by drop_db from its value there."""
    reference = gain_at(frequency, gain_db, reference_hz)
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    level = reference - drop_db
    above = frequency > reference_hz
    points = np.flatnonzero(above & (gain_db <= level))
    if points.size == 0:
        raise NoCornerError(f"gain stays within {drop_db:g} dB of its {reference_hz:g} Hz value "
                            f"up to {frequency[-1]:g} Hz")
    high = points[0]

    # the segment starts at the reference itself when the first point above it has already crossed
    low_hz, low_db = frequency[high - 1], gain_db[high - 1]
    if low_hz < reference_hz:
        low_hz, low_db = reference_hz, reference
    fraction = (low_db - level) / (low_db - gain_db[high])
    span = math.log10(frequency[high]) - math.log10(low_hz)
    return float(10 ** (math.log10(low_hz) + fraction * span))
