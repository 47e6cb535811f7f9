import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq, fsolve

from trim import procedure, tester


class Part:
    """A synthetic chain: a conductance ladder, a bank pole and a coil loss, with no simulator."""

    def __init__(self, scale=1.0, bank=1.0, other_lag=-1.0, gamma=-0.003):
        self.base, self.lsb = 638e-6 * scale, 3.85e-6 * scale
        self.coil = 0.96
        self.a = 2 * math.pi * 100e3 * 200e3 * 53e-15 * bank
        self.other_lag, self.gamma = other_lag, gamma
        self.shots = []

    def transfer(self, gcode, pcode):
        x = self.a * (procedure.FIXED_UNITS + pcode)
        lag = math.radians(self.other_lag + self.gamma * (gcode - procedure.NOMINAL[0]))
        return -self.coil / (self.base + gcode * self.lsb) / (1 + 1j * x) * np.exp(-1j * lag)

    def shot(self, gcode, pcode):
        self.shots.append((gcode, pcode))
        return tester.Response(gcode, pcode, {100e3: self.transfer(gcode, pcode), 400e3: self.transfer(gcode, pcode)})

    def ideal(self):
        """Real-valued codes that meet both targets exactly."""
        def equations(codes):
            value = self.transfer(*codes)
            return [abs(value) / procedure.TARGET_GAIN - 1, tester.lag_deg(value) - procedure.TARGET_LAG]
        return fsolve(equations, [float(code) for code in procedure.NOMINAL], xtol=1e-10)


def part_needing(gain=None, phase=None):
    """A part whose ideal codes sit at these real values, found by scaling its ladder and bank."""
    scale = brentq(lambda value: Part(scale=value).ideal()[0] - gain, 0.7, 1.5) if gain is not None else 1.0
    bank = brentq(lambda value: Part(bank=value).ideal()[1] - phase, 0.3, 3.0) if phase is not None else 1.0
    return dict(scale=scale, bank=bank)


# parts that need codes near each end of both ranges
ENDS = {
    "gain low": part_needing(gain=1.5),
    "gain high": part_needing(gain=61.5),
    "phase low": part_needing(phase=0.8),
    "phase high": part_needing(phase=14.2),
    "both high": part_needing(gain=61.3, phase=14.0),
    "both low": part_needing(gain=1.7, phase=1.0),
}


@pytest.mark.parametrize("name", ENDS)
def test_solver_lands_within_half_a_step(name):
    part = Part(**ENDS[name])
    ideal_gain, ideal_phase = part.ideal()
    assert 0 < ideal_gain < 63 and 0 < ideal_phase < 15, "the case must stay inside the ranges"
    record = procedure.trim(part)
    assert abs(record["solved"]["gain"] - ideal_gain) < 0.05
    assert abs(record["solved"]["phase"] - ideal_phase) < 0.05
    assert abs(record["codes"]["gain"] - ideal_gain) <= 0.5 + 1e-9
    assert abs(record["codes"]["phase"] - ideal_phase) <= 1.0 + 1e-9
    assert record["status"] == "trimmed"
    assert abs(record["after"]["gain_ohm"] / 1250 - 1) <= 0.005


def test_ends_reach_both_ends():
    codes = {name: Part(**case).ideal() for name, case in ENDS.items()}
    assert codes["gain low"][0] < 3 and codes["gain high"][0] > 60
    assert codes["phase low"][1] < 2 and codes["phase high"][1] > 13


def test_saturated_phase_keeps_gain():
    part = Part(**part_needing(phase=17.0))
    record = procedure.trim(part)
    assert record["status"] == "phase out of range"
    assert record["codes"]["phase"] == 15
    assert record["windows_met"] == {"gain": True, "phase": False}
    assert record["spare_codes"] is None
    assert any("phase code saturates" in note for note in record["notes"])


def test_shots_follow_the_plan():
    part = Part(scale=0.9)
    procedure.trim(part)
    g0, p0 = procedure.NOMINAL
    assert part.shots[:3] == [(g0, p0), (g0 + 16 if g0 < 32 else g0 - 16, p0), (g0, p0 + 6 if p0 < 8 else p0 - 6)]
    assert 4 <= len(part.shots) <= 5


def response(gain, lag):
    transfer = -gain * np.exp(-1j * math.radians(lag))
    return tester.Response(0, 0, {100e3: transfer})


@pytest.mark.parametrize("order", [1, -1])
def test_best_shot_in_both_orders(order):
    closer = response(1251.0, 5.80)
    farther = response(1249.0, 5.95)
    shots = [closer, farther][::order]
    assert procedure.best(shots) is closer


def test_best_weighs_each_window():
    # 0.4% of gain is 80% of its window, 0.2 degrees is 67% of its own
    gain_off = response(1255.0, 5.71)
    phase_off = response(1250.0, 5.91)
    assert procedure.best([gain_off, phase_off]) is phase_off
    assert procedure.best([phase_off, gain_off]) is phase_off


def test_fit_refuses_shots_that_move_nothing():
    with pytest.raises(ValueError):
        procedure.fit((34, 7, 1250, 5.7), (34, 7, 1240, 5.7), (34, 13, 1245, 7.0))
    with pytest.raises(ValueError, match="no RC pole"):
        procedure.fit((34, 7, 1250, 5.7), (50, 7, 1160, 5.7), (34, 13, 1245, 5.2))


def test_nominal_codes_read_from_their_file(tmp_path):
    codes = tmp_path / "codes.spice"
    codes.write_text("* nominal\n.param gcode=12 pcode=9\n")
    assert procedure.nominal_codes(codes) == (12, 9)
    codes.write_text("* nominal\n.param gcode=12\n")
    with pytest.raises(ValueError):
        procedure.nominal_codes(codes)


def test_fixed_units_match_the_phase_stage():
    root = procedure.CODES_FILE.parent.parent

    def capacitance(width, length):
        return 2.0 * width * length + 0.19 * 2 * (width + length)

    bank = set(re.findall(r"cap_mim_m3_1 W=(\S+) L=(\S+) MF=1", (root / "xschem" / "capbank.sch").read_text()))
    assert len(bank) == 1
    unit = capacitance(*map(float, bank.pop()))
    cells = re.findall(r"name=C0_\d+ model=cap_mim_m3_1 W=(\S+) L=(\S+) ", (root / "xschem" / "phase.sch").read_text())
    assert cells
    c0 = sum(capacitance(float(width), float(length)) for width, length in cells)
    assert c0 / unit == pytest.approx(procedure.FIXED_UNITS, abs=0.01)


def test_nearest_holds_codes_in_range():
    assert procedure.nearest(7.4, 16) == 7
    assert procedure.nearest(-0.7, 16) == 0
    assert procedure.nearest(15.6, 16) == 15
    assert procedure.nearest(math.inf, 16) == 15
    assert procedure.nearest(-math.inf, 64) == 0


def test_spare_codes():
    assert procedure.spare_codes(34, 7) == 7
    assert procedure.spare_codes(1, 7) == 1
    assert procedure.spare_codes(34, 15) == 0
    assert procedure.spare_codes(63, 3) == 0
