import math

import pytest

from rosctank import equations
from rosctank.errors import InputError

BAD_NUMBERS = [0.0, -1.0, float("nan"), float("inf"), "1", None, True]


def test_resonance_by_hand():
    # 1.4e-9 * 753.6e-15 = 1.05504e-21, root 3.248138e-11 s, times 2 pi 2.040865e-10 s
    assert equations.resonance_frequency(1.4e-9, 753.6e-15) == pytest.approx(4.899883e9, rel=1e-6)


def test_parallel_resistance_by_hand():
    # w = 2 pi 4.9e9 = 3.078761e10 rad/s, w L = 43.10265 Ohm for 1.4 nH, times Q = 10
    assert equations.parallel_resistance(10, 4.9e9, 1.4e-9) == pytest.approx(431.0265, rel=1e-6)


def test_startup_margin_by_hand():
    # 10 mS * 400 Ohm / 2 = 2, so gm is twice 2/Rp = 5 mS
    assert equations.startup_margin(10e-3, 400) == pytest.approx(2.0)
    assert equations.startup_margin(5e-3, 400) == pytest.approx(1.0)


def test_amplitude_by_hand():
    # 2/pi * 1.6 mA * 390 Ohm = 0.63662 * 0.624 V
    assert equations.amplitude(1.6e-3, 390) == pytest.approx(0.3972507, rel=1e-6)


def test_signal_power_by_hand():
    # 0.4^2 / (2 * 400) = 0.2 mW
    assert equations.signal_power(0.4, 400) == pytest.approx(2e-4)


def test_leeson_by_hand():
    # 2 * 3 * 1.380649e-23 * 300.15 = 2.486411e-20 J, over 0.2 mW = 1.243205e-16 s,
    # times (5e9 / (2 * 10 * 1e6))^2 = 62500 gives 7.770034e-12, or -111.0958 dBc/Hz
    found = equations.leeson(1e6, 5e9, 10, 2e-4, 3, 27)
    assert found == pytest.approx(-111.0958, abs=1e-4)


def test_leeson_falls_20_db_a_decade():
    near = equations.leeson(1e6, 5e9, 10, 2e-4, 3, 27)
    far = equations.leeson(1e7, 5e9, 10, 2e-4, 3, 27)
    assert near - far == pytest.approx(20.0)


def test_leeson_of_the_first_cut_budget():
    # 390 Ohm and 1.75 mA give 0.4345 V peak; with tank Q 9 and F = 3 the budget reads -111 dBc/Hz
    peak = equations.amplitude(1.75e-3, 390)
    power = equations.signal_power(peak, 390)
    assert equations.leeson(1e6, 4.9e9, 9, power, 3, 27) == pytest.approx(-111.2, abs=0.1)


@pytest.mark.parametrize("bad", BAD_NUMBERS)
def test_resonance_refuses(bad):
    with pytest.raises(InputError):
        equations.resonance_frequency(bad, 753.6e-15)
    with pytest.raises(InputError):
        equations.resonance_frequency(1.4e-9, bad)


@pytest.mark.parametrize("bad", BAD_NUMBERS)
def test_parallel_resistance_refuses(bad):
    for arguments in ((bad, 4.9e9, 1.4e-9), (10, bad, 1.4e-9), (10, 4.9e9, bad)):
        with pytest.raises(InputError):
            equations.parallel_resistance(*arguments)


@pytest.mark.parametrize("bad", BAD_NUMBERS)
def test_startup_margin_refuses(bad):
    with pytest.raises(InputError):
        equations.startup_margin(bad, 400)
    with pytest.raises(InputError):
        equations.startup_margin(10e-3, bad)


@pytest.mark.parametrize("bad", BAD_NUMBERS)
def test_amplitude_refuses(bad):
    with pytest.raises(InputError):
        equations.amplitude(bad, 390)
    with pytest.raises(InputError):
        equations.amplitude(1.6e-3, bad)


@pytest.mark.parametrize("position", range(5))
@pytest.mark.parametrize("bad", BAD_NUMBERS)
def test_leeson_refuses(position, bad):
    arguments = [1e6, 5e9, 10, 2e-4, 3, 27]
    arguments[position] = bad
    with pytest.raises(InputError):
        equations.leeson(*arguments)


@pytest.mark.parametrize("temperature, expected", [(-273.15, "positive"), ("27", "not a number"),
                                                   (float("nan"), "positive")])
def test_leeson_refuses_a_temperature(temperature, expected):
    with pytest.raises(InputError, match=expected):
        equations.leeson(1e6, 5e9, 10, 2e-4, 3, temperature)


def test_leeson_refuses_a_noise_factor_below_one():
    with pytest.raises(InputError, match="at least 1"):
        equations.leeson(1e6, 5e9, 10, 2e-4, 0.99, 27)


def test_margin_just_below_start():
    assert equations.startup_margin(2 / 400 * 0.999, 400) < 1 < equations.startup_margin(2 / 400 * 1.001, 400)


def test_amplitude_and_power_round_trip():
    peak = equations.amplitude(1.6e-3, 390)
    assert equations.signal_power(peak, 390) == pytest.approx(peak ** 2 / 780)
    assert math.isclose(peak, 2 / math.pi * 1.6e-3 * 390)


def test_tank_rp_follows_the_resonance():
    # The model's R is fixed at the design frequency, so off that frequency Rp is (w0 L)^2 / R.
    from rosctank.inductor import figures, spiral, wheeler_inductance

    geometry = spiral(10.0, 2.1, 107.0, 2)
    pair = 2 * wheeler_inductance(geometry)
    series = 2 * figures(geometry, 4.9e9, 27)["r_ohm"]
    off = equations.tank_hand(geometry, 4.9e9, 27, 750e-15)
    omega = 2 * math.pi * off["f0_hand_ghz"] * 1e9
    assert off["f0_hand_ghz"] < 4.5
    assert off["rp_hand_ohm"] == pytest.approx((omega * pair) ** 2 / series, rel=1e-9)

    centred = equations.tank_hand(geometry, 4.9e9, 27)
    assert centred["c_bench_f"] == pytest.approx(1 / ((2 * math.pi * 4.9e9) ** 2 * pair))
    assert centred["f0_hand_ghz"] == pytest.approx(4.9, rel=0.01)
