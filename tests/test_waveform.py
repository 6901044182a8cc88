import cmath
import math

import numpy as np
import pytest

from dubsy import waveform
from dubsy.waveform import WaveformError

# amplitude and phase of each tone, as a linearized 5 ps record over 100 ns holds them
TONES = {10e6: (0.3, 0.4), 20e6: (0.02, -1.2), 30e6: (1e-3, 2.5), 2.1e9: (0.5, 0.7)}
OFFSET = 0.15


def linearized(span=100e-9, points=20001, start=30e-9):
    return start + np.linspace(0.0, span, points)


def wave(time):
    values = np.full_like(time, OFFSET)
    for frequency, (amplitude, phase) in TONES.items():
        values += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return values


def record(time=None):
    time = linearized() if time is None else time
    return waveform.Record(time, {"vif": wave(time)})


def wrdata(path, time, columns, names="time vif"):
    rows = [f" {names}"] + [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")


# tones and mean

@pytest.mark.parametrize("frequency", sorted(TONES))
def test_phasor_of_each_tone(frequency):
    amplitude, phase = TONES[frequency]
    found = record().phasor("vif", frequency)
    assert abs(found) == pytest.approx(amplitude, rel=1e-9)
    assert cmath.phase(found) == pytest.approx(phase, abs=1e-9)
    assert record().amplitude("vif", frequency) == pytest.approx(amplitude, rel=1e-9)


def test_mean_is_the_offset():
    assert record().mean("vif", 2.1e9) == pytest.approx(OFFSET, rel=1e-9)
    assert record().mean("vif", 10e6) == pytest.approx(OFFSET, rel=1e-9)


def test_absent_tone_reads_nothing():
    assert record().amplitude("vif", 40e6) < 1e-12


# coherence of the window

def test_window_of_no_whole_period_fails():
    with pytest.raises(WaveformError, match="0.9500 periods of 10 MHz"):
        record(linearized(span=95e-9)).phasor("vif", 10e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_just_inside_the_cycle_tolerance_passes(sign):
    span = (1 + sign * 0.9 * waveform.CYCLE_TOLERANCE) / 10e6
    assert record(linearized(span=span)).cycles(10e6) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_window_just_past_the_cycle_tolerance_fails(sign):
    span = (1 + sign * 1.1 * waveform.CYCLE_TOLERANCE) / 10e6
    with pytest.raises(WaveformError, match="not a whole number"):
        record(linearized(span=span)).cycles(10e6)


def test_window_shorter_than_a_period_fails():
    # 5 kHz over 100 ns is 5e-4 periods, within the tolerance of zero
    with pytest.raises(WaveformError, match="not a whole number"):
        record().cycles(5e3)


@pytest.mark.parametrize("frequency", [0.0, -10e6, math.nan])
def test_frequency_not_positive_fails(frequency):
    with pytest.raises(WaveformError, match="must be positive"):
        record().amplitude("vif", frequency)


# record checks

def test_time_step_just_inside_the_tolerance_passes():
    time = linearized()
    time[5000] += 0.9 * waveform.STEP_TOLERANCE * 5e-12
    assert record(time).amplitude("vif", 10e6) == pytest.approx(0.3, rel=1e-4)


def test_uneven_time_step_fails():
    time = linearized()
    time[5000] += 1.1 * waveform.STEP_TOLERANCE * 5e-12
    with pytest.raises(WaveformError, match="not uniformly sampled"):
        record(time)


def test_falling_time_fails():
    with pytest.raises(WaveformError, match="not uniformly sampled"):
        record(linearized()[::-1])


def test_too_few_samples_fail():
    points = waveform.POINTS_MIN + 1
    assert record(linearized(points=points)).span == pytest.approx(100e-9)
    with pytest.raises(WaveformError, match=f"holds {points - 1} samples, at least {points} are needed"):
        record(linearized(points=points - 1))


def test_time_not_finite_fails():
    time = linearized()
    time[-1] = math.inf
    with pytest.raises(WaveformError, match="time holds a value that is not finite"):
        waveform.Record(time, {})


def test_value_not_finite_fails():
    time = linearized()
    values = wave(time)
    values[300] = math.nan
    with pytest.raises(WaveformError, match="column vif holds a value that is not finite"):
        waveform.Record(time, {"vif": values})


def test_column_of_wrong_length_fails():
    time = linearized()
    with pytest.raises(WaveformError, match="20000 samples against 20001 times"):
        waveform.Record(time, {"vif": wave(time)[:-1]})


def test_unknown_column_fails():
    with pytest.raises(WaveformError, match="no column vout"):
        record().amplitude("vout", 10e6)


# wrdata files

def test_read_record_round_trip(tmp_path):
    time = linearized()
    path = tmp_path / "twotone.dat"
    wrdata(path, time, [wave(time)])
    found = waveform.read_record(path, ["vif"])
    assert found.span == pytest.approx(100e-9, rel=1e-9)
    for frequency, (amplitude, _) in TONES.items():
        assert found.amplitude("vif", frequency) == pytest.approx(amplitude, rel=1e-6)


def test_read_record_picks_the_named_column(tmp_path):
    time = linearized()
    path = tmp_path / "supply.dat"
    wrdata(path, time, [np.zeros_like(time), wave(time)], names="time vdd idd")
    assert waveform.read_record(path, ["idd"]).mean("idd", 10e6) == pytest.approx(OFFSET, rel=1e-9)


def test_read_record_of_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read_record(tmp_path / "absent.dat", ["vif"])


@pytest.mark.parametrize("body, message", [
    (" time vif\n 3.0e-08 1.0e-03\n 3.1e-08 1.0e-O3\n", "not a number"),
    (" 3.0e-08 1.0e-03\n 3.1e-08 1.1e-03\n", "must name the columns"),
    (" time vout\n 3.0e-08 1.0e-03\n", "no column vif"),
    (" time vif\n 3.0e-08 1.0e-03\n 3.1e-08 1.1e-03 5.0\n", "expected 2 columns"),
    (" time vif\n", "no samples"),
    ("", "must name the columns"),
])
def test_garbled_record_fails(tmp_path, body, message):
    path = tmp_path / "twotone.dat"
    path.write_text(body)
    with pytest.raises(WaveformError, match=message):
        waveform.read_record(path, ["vif"])
