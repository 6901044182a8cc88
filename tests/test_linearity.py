import math

import numpy as np
import pytest

from dubsy import linearity
from dubsy.linearity import LinearityError

# hand calculation: 0.55 V peak into 8 x 50 ohm is 756 uW, -1.21 dBm
A1 = 8.59e-3
EMF = 0.55
HAND_DBM = -1.2133


def cubic(vin, a5=0.0):
    a3 = -4 / 3 * A1 / EMF**2
    return A1 * vin + a3 * vin**3 + a5 * vin**5


def sweep(low=-0.1, high=0.1, points=101):
    return np.linspace(low, high, points)


def test_cubic_intercept_against_hand_calculation():
    vin = sweep()
    found = linearity.static_iip3(vin, cubic(vin))
    assert found["a1"] == pytest.approx(A1, rel=1e-6)
    assert found["iip3_v"] == pytest.approx(EMF, rel=1e-6)
    assert found["iip3_dbm"] == pytest.approx(HAND_DBM, abs=0.001)


def test_fifth_order_term_leaves_cubic_term():
    vin = sweep()
    found = linearity.static_iip3(vin, cubic(vin, a5=-2.0) + 1e-4 * vin**2 + 3e-3)
    assert found["iip3_v"] == pytest.approx(EMF, rel=1e-6)


def test_expansive_cubic_reads_its_magnitude():
    vin = sweep()
    found = linearity.static_iip3(vin, 2 * A1 * vin - cubic(vin))
    assert found["a3"] > 0
    assert found["iip3_v"] == pytest.approx(EMF, rel=1e-6)


def test_sweep_just_short_of_the_span_fails():
    step = 0.002
    vin = np.arange(-0.1, 0.1 - step + step / 4, step)
    with pytest.raises(LinearityError, match="fit needs"):
        linearity.static_iip3(vin, cubic(vin))
    vin = np.arange(-0.1 + step, 0.1 + step / 4, step)
    with pytest.raises(LinearityError, match="fit needs"):
        linearity.static_iip3(vin, cubic(vin))


def test_sweep_exactly_on_the_span_passes():
    vin = sweep(points=21)
    assert linearity.static_iip3(vin, cubic(vin))["iip3_v"] == pytest.approx(EMF, rel=1e-6)


def test_too_few_points_fail():
    vin = sweep(points=20)
    with pytest.raises(LinearityError, match="20 points"):
        linearity.static_iip3(vin, cubic(vin))


def test_falling_or_uneven_sweep_fails():
    vin = sweep()[::-1]
    with pytest.raises(LinearityError, match="monotonically"):
        linearity.static_iip3(vin, cubic(vin))
    vin = sweep()
    with pytest.raises(LinearityError, match="differ in length"):
        linearity.static_iip3(vin, cubic(vin)[:-1])


def test_not_finite_fails():
    vin = sweep()
    current = cubic(vin)
    current[40] = math.nan
    with pytest.raises(LinearityError, match="not finite"):
        linearity.static_iip3(vin, current)


def test_linear_sweep_has_no_intercept():
    vin = sweep()
    with pytest.raises(LinearityError, match="no intercept"):
        linearity.static_iip3(vin, A1 * vin)


def test_read_sweep_round_trip(tmp_path):
    vin = sweep()
    path = tmp_path / "core_sweep.dat"
    lines = ["v-sweep i_diff"] + [f"{v:.9e} {i:.9e}" for v, i in zip(vin, cubic(vin))]
    path.write_text("\n".join(lines) + "\n")
    read_in, read_out = linearity.read_sweep(path)
    assert linearity.static_iip3(read_in, read_out)["iip3_dbm"] == pytest.approx(HAND_DBM, abs=0.001)


@pytest.mark.parametrize("body, message", [
    ("v-sweep i_diff\n-0.1 1e-3\n0.0 nan-ish\n", "not a number"),
    ("v-sweep i_diff\n-0.1 1e-3 5\n", "expected 2 columns"),
    ("v-sweep i_diff\n", "no data"),
    ("", "no data"),
])
def test_garbled_sweep_fails(tmp_path, body, message):
    path = tmp_path / "core_sweep.dat"
    path.write_text(body)
    with pytest.raises(LinearityError, match=message):
        linearity.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(LinearityError, match="cannot read"):
        linearity.read_sweep(tmp_path / "absent.dat")


def test_two_tone_hand_calculation():
    # tones at -20 dB and the product at -60 dB output, at -30 dBm a tone
    assert linearity.two_tone_iip3(-30, -20, -60) == pytest.approx(-10.0)


def test_if_correction_in_both_orders():
    # the product sees 2 dB more IF roll-off than the tone, so the uncorrected reading is 1 dB high
    assert linearity.two_tone_iip3(-30, -20, -60, g10_db=-1, g30_db=-3) == pytest.approx(-11.0)
    assert linearity.two_tone_iip3(-30, -20, -60, g10_db=-3, g30_db=-1) == pytest.approx(-9.0)


def test_two_tone_not_finite_fails():
    with pytest.raises(LinearityError, match="not finite"):
        linearity.two_tone_iip3(-30, -20, -math.inf)


def test_available_power_hand_calculation():
    # 0.356 V differential peak is -5 dBm from 50 ohm
    assert linearity.available_dbm(0.356) == pytest.approx(-5.0, abs=0.01)
    assert linearity.source_emf(-5.0) == pytest.approx(0.3557, abs=1e-4)
    with pytest.raises(LinearityError):
        linearity.available_dbm(0.0)


@pytest.mark.parametrize("first, second, agree", [
    (-6.0, -6.5, True), (-6.5, -6.0, True), (-6.0, -6.51, False), (-6.51, -6.0, False),
])
def test_two_power_agreement(first, second, agree):
    assert linearity.consistent(first, second) is agree


@pytest.mark.parametrize("amplitude", [-1e-3, 0.0, math.inf, math.nan])
def test_level_of_an_amplitude_not_positive_and_finite_fails(amplitude):
    with pytest.raises(LinearityError, match="positive and finite"):
        linearity.level_db(amplitude)


def test_level_hand_calculation():
    assert linearity.level_db(0.1) == pytest.approx(-20.0, abs=1e-12)


def test_one_point_sweep_fails_on_its_coverage():
    with pytest.raises(LinearityError, match="the fit needs -0.1 to 0.1 V"):
        linearity.static_fit([0.0], [0.0])
