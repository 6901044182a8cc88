"""The gain, noise-figure and IIP3 expressions of the mixer, and the intercept arithmetic around them."""

import math

from ..linearity import available_dbm


class ExpressionError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ExpressionError(f"{name} must be a positive number, got {value!r}")


def conversion_gain_db(gm, load_ohm):
    """20 log((2/pi) gm RL)."""
    _positive(gm=gm, load_ohm=load_ohm)
    return 20 * math.log10(2 / math.pi * gm * load_ohm)


def switch_ratio(overdrive, lo_amplitude):
    """Noise of the switches relative to the transconductor, 2 (VGS - VT) / (pi A)."""
    _positive(overdrive=overdrive, lo_amplitude=lo_amplitude)
    return 2 * overdrive / (math.pi * lo_amplitude)


def noise_figure_db(gamma, load_ohm, current, lo_amplitude, overdrive):
    """10 log(2 + gamma 4 RL I / (pi A) + gamma 2 RL I / (VGS - VT))."""
    _positive(gamma=gamma, load_ohm=load_ohm, current=current, lo_amplitude=lo_amplitude, overdrive=overdrive)
    switches = gamma * 4 * load_ohm * current / (math.pi * lo_amplitude)
    transconductor = gamma * 2 * load_ohm * current / overdrive
    return 10 * math.log10(2 + switches + transconductor)


def intercept_squared(overdrive, theta):
    """Input intercept amplitude squared (V^2), 4/3 Vov (1 + theta Vov)^2 (2 + theta Vov) / theta."""
    _positive(overdrive=overdrive, theta=theta)
    return 4 / 3 * overdrive * (1 + theta * overdrive) ** 2 * (2 + theta * overdrive) / theta


def theta_from_gm_id(gm_id, overdrive):
    """Modulation factor of id = k Vov^2 / (1 + theta Vov) that gives this gm/ID at this overdrive.

    That law has gm/ID = (2 + theta Vov) / (Vov (1 + theta Vov)), which solves for theta as below.
    It needs 1 < gm/ID x Vov < 2: at 2 the device is square-law (theta = 0), and below 1 it is
    past what the law can describe.
    """
    _positive(gm_id=gm_id, overdrive=overdrive)
    product = gm_id * overdrive
    if not 1 < product < 2:
        raise ExpressionError(f"gm/ID x Vov = {product:.3f} lies outside 1 to 2, so the law "
                              f"id = k Vov^2 / (1 + theta Vov) does not hold at this bias")
    return (2 - product) / (overdrive * (product - 1))


def cubic_ratio_from_intercept(amplitude):
    """|a3 / a1| of a stage whose input intercept is this amplitude."""
    _positive(amplitude=amplitude)
    return 4 / 3 / amplitude**2


def combine_intercepts(ratios):
    """Input intercept amplitude of stages whose input-referred cubic ratios a3/a1 add as phasors.

    A ratio may be complex, where a stage's third-order term is not in phase with its fundamental.
    """
    total = sum(ratios)
    if not (math.isfinite(abs(total)) and abs(total) > 0):
        raise ExpressionError(f"cubic ratios {ratios} add up to {total}, no intercept")
    return math.sqrt(4 / 3 / abs(total))


def intercept_dbm(amplitude):
    """Available power of a 50 ohm source whose EMF is this differential amplitude."""
    return available_dbm(amplitude)
