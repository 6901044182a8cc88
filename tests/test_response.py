import math

import numpy as np
import pytest

from dubsy import response
from dubsy.response import ResponseError


def sweep(points_per_decade=40, start=1e6, stop=1e9):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * points_per_decade)) + 1)


def one_pole(frequency, pole_hz, gain_db=20.0):
    return gain_db - 10 * np.log10(1 + (frequency / pole_hz) ** 2)


def test_one_pole_corner_against_hand_calculation():
    # hand calculation: a pole at 45 MHz has lost 0.002 dB at 1 MHz, so the gain is 3 dB below
    # that where 1 + (f/45 MHz)^2 = 10^0.3002, at 44.92 MHz
    frequency = sweep()
    found = response.corner_hz(frequency, one_pole(frequency, 45e6))
    assert found == pytest.approx(44.92e6, rel=0.002)


def test_two_poles_lower_the_corner():
    frequency = sweep()
    gain = one_pole(frequency, 45e6) + one_pole(frequency, 90e6, gain_db=0.0)
    assert response.corner_hz(frequency, gain) < 0.9 * response.corner_hz(frequency, one_pole(frequency, 45e6))


def test_drop_just_short_of_three_db_fails():
    frequency = sweep()
    gain = 20.0 - 2.99 * (frequency > 20e6)
    with pytest.raises(ResponseError, match="stays within 3 dB"):
        response.corner_hz(frequency, gain)
    gain = 20.0 - 3.0 * (frequency > 20e6)
    assert response.corner_hz(frequency, gain) > 20e6


def test_rising_response_has_no_corner():
    # a band-pass seen from the RF port of an AC-coupled core rises through the IF band
    frequency = sweep()
    gain = 20 * np.log10(frequency / 1e8)
    with pytest.raises(response.NoCornerError, match="stays within"):
        response.corner_hz(frequency, gain)


def test_first_crossing_is_taken_in_both_orders():
    frequency = sweep()
    notch_low = 20.0 - 4.0 * ((frequency > 10e6) & (frequency < 12e6)) - 4.0 * (frequency > 60e6)
    notch_high = 20.0 - 4.0 * (frequency > 10e6)
    assert response.corner_hz(frequency, notch_low) < 12e6
    assert response.corner_hz(frequency, notch_high) < 12e6
    assert response.corner_hz(frequency, 20.0 - 4.0 * (frequency > 60e6)) > 59e6


def test_gain_at_interpolates_in_log_frequency():
    assert response.gain_at([1e6, 100e6], [20.0, 0.0], 10e6) == pytest.approx(10.0)
    with pytest.raises(ResponseError, match="outside the sweep"):
        response.gain_at([2e6, 100e6], [20.0, 0.0], 1e6)


def test_sweep_starting_above_the_reference_fails():
    frequency = sweep(start=2e6)
    with pytest.raises(ResponseError, match="outside the sweep"):
        response.corner_hz(frequency, one_pole(frequency, 45e6))


def test_uneven_or_not_finite_sweep_fails():
    frequency = sweep()
    gain = one_pole(frequency, 45e6)
    with pytest.raises(ResponseError, match="monotonically"):
        response.corner_hz(frequency[::-1], gain[::-1])
    gain[5] = math.nan
    with pytest.raises(ResponseError, match="not finite"):
        response.corner_hz(frequency, gain)


def test_read_response_round_trip(tmp_path):
    frequency = sweep()
    path = tmp_path / "ifband_rf.dat"
    path.write_text(" frequency gif\n" + "".join(f" {f:.9e} {g:.9e}\n" for f, g in
                                                 zip(frequency, one_pole(frequency, 45e6))))
    assert response.corner_hz(*response.read_response(path, "gif")) == pytest.approx(44.92e6, rel=0.002)


@pytest.mark.parametrize("body, message", [
    (" frequency gif\n 1e6 20\n 2e6 x\n", "not a number"),
    (" frequency gif\n 1e6 20 0\n 2e6 19 0\n", "expected 2 columns"),
    (" frequency gif\n 1e6 20\n", "fewer than two"),
    ("", "fewer than two"),
])
def test_garbled_response_fails(tmp_path, body, message):
    path = tmp_path / "ifband_rf.dat"
    path.write_text(body)
    with pytest.raises(ResponseError, match=message):
        response.read_response(path, "gif")


@pytest.mark.parametrize("header", [" frequency gain", " frequency vif", " time gif", " frequency gif gif", " 1e6 20"])
def test_response_of_another_vector_fails(tmp_path, header):
    frequency = sweep()
    path = tmp_path / "ifband_rf.dat"
    path.write_text(header + "\n" + "".join(f" {f:.9e} {g:.9e}\n" for f, g in
                                             zip(frequency, one_pole(frequency, 45e6))))
    with pytest.raises(ResponseError, match="not frequency gif"):
        response.read_response(path, "gif")


def test_missing_response_fails(tmp_path):
    with pytest.raises(ResponseError, match="cannot read"):
        response.read_response(tmp_path / "absent.dat", "gif")


def test_crossing_just_above_the_reference_is_interpolated():
    # a straight line in log f from 26 dB at 0.5 MHz to 17 dB at 4 MHz reads 23 dB at 1 MHz,
    # so it is 3 dB down halfway in log f between 1 and 4 MHz, at 2 MHz
    frequency = np.array([0.5e6, 4e6])
    gain = np.array([26.0, 17.0])
    assert response.gain_at(frequency, gain, 1e6) == pytest.approx(23.0, abs=1e-9)
    assert response.corner_hz(frequency, gain) == pytest.approx(2e6, rel=1e-6)
