import math

import pytest

from dubsy.size import expressions
from dubsy.size.network import Network


def test_gain_against_hand_calculation():
    # 20 log(2/pi x 8 mS x 800 ohm) = 20 log(4.074) = 12.20 dB
    assert expressions.conversion_gain_db(8e-3, 800) == pytest.approx(12.20, abs=0.01)
    assert expressions.conversion_gain_db(8e-3, 400) == pytest.approx(12.20 - 6.02, abs=0.01)


def test_switch_ratio_against_hand_calculation():
    # 2 x 0.15 / (pi x 0.3) = 0.318
    assert expressions.switch_ratio(0.15, 0.3) == pytest.approx(0.3183, abs=1e-4)


def test_noise_figure_against_hand_calculation():
    # 2 + 4 x 1.5k x 0.9m / (pi 0.3) + 2 x 1.5k x 0.9m / 0.1 = 2 + 5.730 + 27.0 = 34.73, 15.41 dB
    assert expressions.noise_figure_db(1.0, 1500, 0.9e-3, 0.3, 0.1) == pytest.approx(15.41, abs=0.01)


def test_intercept_against_hand_calculation():
    # 4/3 x 0.2 x 1.2^2 x 2.2 / 1 = 0.8448 V^2
    assert expressions.intercept_squared(0.2, 1.0) == pytest.approx(0.8448, rel=1e-6)


def test_intercept_of_the_device_law_matches_its_cubic_term():
    # id = Vov^2 / (1 + theta Vov) expanded around 0.2 V: a1 / a3 from finite differences
    theta, overdrive, step = 1.0, 0.2, 1e-3

    def law(v):
        return v**2 / (1 + theta * v)

    a1 = (law(overdrive + step) - law(overdrive - step)) / (2 * step)
    a3 = (law(overdrive + 2 * step) - 2 * law(overdrive + step) + 2 * law(overdrive - step)
          - law(overdrive - 2 * step)) / (2 * step**3) / 6
    assert expressions.intercept_squared(overdrive, theta) == pytest.approx(4 / 3 * abs(a1 / a3), rel=1e-3)


def test_theta_round_trip_and_its_range():
    overdrive, theta = 0.2, 1.0
    gm_id = (2 + theta * overdrive) / (overdrive * (1 + theta * overdrive))
    assert expressions.theta_from_gm_id(gm_id, overdrive) == pytest.approx(theta, rel=1e-9)
    # gm/ID x Vov of exactly 2 is the square law, past it the law cannot hold
    with pytest.raises(expressions.ExpressionError, match="outside 1 to 2"):
        expressions.theta_from_gm_id(2.001 / overdrive, overdrive)
    with pytest.raises(expressions.ExpressionError, match="outside 1 to 2"):
        expressions.theta_from_gm_id(0.999 / overdrive, overdrive)


def test_two_equal_stages_lose_3_db_and_opposite_ones_cancel():
    single = expressions.cubic_ratio_from_intercept(0.5)
    assert expressions.combine_intercepts([single, single]) == pytest.approx(0.5 / math.sqrt(2))
    assert expressions.combine_intercepts([single, -0.5 * single]) == pytest.approx(0.5 * math.sqrt(2))
    # a term at 90 degrees adds in power
    assert expressions.combine_intercepts([single, 1j * single]) == pytest.approx(0.5 / 2**0.25)
    with pytest.raises(expressions.ExpressionError, match="no intercept"):
        expressions.combine_intercepts([single, -single])


@pytest.mark.parametrize("value", [0, -1e-3, float("nan"), "8 mS", None])
def test_bad_inputs_fail(value):
    with pytest.raises(expressions.ExpressionError, match="gm"):
        expressions.conversion_gain_db(value, 800)


def test_intercept_power_of_a_known_amplitude():
    # 0.356 V of differential EMF is -5 dBm from 50 ohm
    assert expressions.intercept_dbm(0.356) == pytest.approx(-5.0, abs=0.02)


def test_network_divider_and_pole_against_hand_calculation():
    # 1 kohm into 1 kohm parallel 1 nF at 159.15 kHz: half the voltage at DC, a pole at 318.3 kHz
    frequency = 1 / (2 * math.pi * 1e3 * 1e-9)
    net = Network(frequency)
    net.drive("in", 1.0)
    net.resistor("in", "out", 1e3)
    net.resistor("out", "0", 1e3)
    net.capacitor("out", "0", 1e-9)
    out = net.solve()["out"]
    assert out == pytest.approx(1 / (2 + 1j))


def test_network_transconductance_sense():
    # 1 mS from a driven gate into a 1 kohm drain load: -1 V per volt
    net = Network(1e6)
    net.drive("gate", 1.0)
    net.transconductance("drain", "0", "gate", "0", 1e-3)
    net.resistor("drain", "0", 1e3)
    assert net.solve()["drain"] == pytest.approx(-1.0)
