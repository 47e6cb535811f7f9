import numpy as np
import pytest

import measure
import tia_loop
from trim import tester

FREQUENCY = np.logspace(3, 9, 601)


def probe_runs(forward, source, load):
    """The Tian probe's two runs on a loop with output impedance source and load impedance load.

    The amplifier drives vo = -forward * vf - source * io, and the load draws vf / load.
    """
    # voltage run: vf = vo + 1, io = vf / load
    vf1 = 1 / (1 + forward + source / load)
    i1 = -vf1 / load
    # current run: vf = vo, io + 1 = vf / load
    vf2 = source / (1 + forward + source / load)
    i2 = -(vf2 / load - 1)
    return (vf1, i1), (vf2, i2)


def single_pole(frequency, gain=1e4, pole=1e4):
    return gain / (1 + 1j * frequency / pole)


def test_tian_gives_the_loop_gain_with_loading():
    forward = single_pole(FREQUENCY)
    source, load = 50.0, 1e3 / (1 + 1j * FREQUENCY / 1e7)
    voltage_run, current_run = probe_runs(forward, source, load)
    expected = forward * load / (load + source)
    assert measure.tian(voltage_run, current_run) == pytest.approx(expected, rel=1e-9)


def test_phase_margin_of_one_pole_is_90():
    margin, crossing = measure.phase_margin(FREQUENCY, single_pole(FREQUENCY))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossing == pytest.approx(1e8, rel=0.01)


def test_phase_margin_of_two_poles():
    loop = single_pole(FREQUENCY) / (1 + 1j * FREQUENCY / 1e8)
    margin, crossing = measure.phase_margin(FREQUENCY, loop)
    # |T| = 1 where f * sqrt(1 + (f/1e8)^2) = 1e8
    expected_crossing = 1e8 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(expected_crossing / 1e8)), abs=0.3)


def test_phase_margin_beyond_180_is_negative():
    loop = single_pole(FREQUENCY) / (1 + 1j * FREQUENCY / 3e6) ** 2
    margin, _ = measure.phase_margin(FREQUENCY, loop)
    assert margin < 0


@pytest.mark.parametrize("phases", [(-100.0, -150.0), (-150.0, -100.0)])
def test_phase_margin_takes_the_worst_crossing(phases):
    # two dips through unity with unequal margins (80 and 30 degrees), in both orders
    frequency = np.array([1e3, 2e3, 3e3, 4e3, 5e3])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.5])
    phase = np.radians([phases[0], phases[0], phases[1], phases[1], phases[1]])
    margin, crossing = measure.phase_margin(frequency, magnitude * np.exp(1j * phase))
    assert margin == pytest.approx(30.0, abs=1e-9)
    assert crossing == pytest.approx(np.sqrt(3e3 * 4e3) if phases[1] == -150.0 else np.sqrt(1e3 * 2e3), rel=1e-9)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j))


def test_settling_time():
    time = np.linspace(0, 100e-6, 10001)
    signal = 10e-6 * (1 - np.exp(-time / 5e-6))
    # within 1% after 5 time constants less a little: ln(100) = 4.6
    assert measure.settling_time(time, signal, 0.01) == pytest.approx(5e-6 * np.log(100), rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.sin(time * 1e6) + 2, 0.01)


def kicked(time, sign=1.0, decay=50e-9, kick=0.5e-6):
    """0.9 V, then from the kick a 30 mV step that rings at 40 MHz and decays."""
    late = np.clip(time - kick, 0, None)
    return 0.9 + sign * 30e-3 * np.exp(-late / decay) * np.cos(2 * np.pi * 40e6 * late) * (time >= kick)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_kick_response(sign):
    time = np.linspace(0, 3e-6, 30001)
    step, settle, ring = measure.kick_response(time, kicked(time, sign), 0.5e-6, 1e-3)
    assert step == pytest.approx(30e-3, rel=1e-3)
    # 30 mV decays to 1 mV after ln(30) time constants, at the last peak before that
    assert 50e-9 * np.log(30) - 12.5e-9 < settle <= 50e-9 * np.log(30)
    assert ring < 1e-9


def test_kick_response_refuses_a_ringing_or_short_run():
    time = np.linspace(0, 3e-6, 30001)
    with pytest.raises(measure.MeasureError):
        measure.kick_response(time, kicked(time, decay=1.0), 0.5e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.kick_response(time[:100], kicked(time[:100]), 0.5e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.kick_response(time, np.full_like(time, np.nan), 0.5e-6, 1e-3)


def test_dnl_of_a_ladder():
    ideal = 1.0 + 0.005 * np.arange(64)
    assert np.max(np.abs(measure.dnl(ideal))) == pytest.approx(0, abs=1e-9)
    faulty = ideal.copy()
    faulty[32:] += 0.0025
    errors = measure.dnl(faulty)
    assert np.argmax(np.abs(errors)) == 31
    assert errors[31] == pytest.approx(0.5 / 1.0 * (63 / 63.5) + (63 / 63.5 - 1), abs=1e-9)
    descending = measure.dnl(faulty[::-1])
    assert np.argmax(np.abs(descending)) == 31


def test_thd():
    assert measure.thd([1.0, 0.003, 0.004j]) == pytest.approx(0.005)
    assert measure.thd([-2.0, 0.0, 0.01]) == pytest.approx(0.005)
    with pytest.raises(measure.MeasureError):
        measure.thd([1.0])


def test_lag_uses_the_tester_convention():
    assert tester.lag_deg(-1.0 + 0j) == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_tia_loop_takes_the_least_margin(order):
    cases = [(("open", 0), (52.4, 35e6)), (("330", 63), (50.5, 9e6)), (("100", 34), (57.1, 17e6))][::order]
    assert tia_loop.worst(dict(cases)) == ("330", 63)

