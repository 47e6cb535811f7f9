"""Production trim: both codes in one pass from measured sensitivity, a verify shot and a trim record."""

import dataclasses
import math
import re
from pathlib import Path

from scipy.optimize import brentq

TARGET_GAIN = 1250.0
GAIN_WINDOW = 0.005
TARGET_LAG = 5.71
LAG_WINDOW = 0.3
GAIN_CODES = 64
PHASE_CODES = 16
CODES_FILE = Path(__file__).absolute().parent.parent / "benches" / "codes.spice"

# phase-stage feedback capacitance in bank units, then the code: C0 is eight 4.78 um
# cells, each 0.825 of a 5.28 um bank unit (MIM at 2 fF/um2 and 0.19 fF/um)
FIXED_UNITS = 6.60

# sensitivity shots step this far from the nominal codes, toward the middle of each range
GAIN_STEP = 16
PHASE_STEP = 6


def nominal_codes(path=CODES_FILE):
    """The nominal codes that the plain benches use, from their one definition."""
    match = re.search(r"(?m)^\.param\s+gcode\s*=\s*(\d+)\s+pcode\s*=\s*(\d+)\s*$", Path(path).read_text())
    if not match:
        raise ValueError(f"{path} has no line '.param gcode=N pcode=N'")
    return int(match[1]), int(match[2])


NOMINAL = nominal_codes()


@dataclasses.dataclass
class Model:
    """Chain near the trimmed point.

    1/|H| = (alpha + beta g) sqrt(1 + x^2) and lag = lag0 + gamma (g - g_ref) + atan(x),
    with x = a (FIXED_UNITS + p) the phase-stage pole at the tone.
    The ladder is linear in conductance, so 1/H is a straight line in the gain code,
    and the bank is linear in capacitance, so x is a straight line in the phase code.
    """

    alpha: float
    beta: float
    a: float
    lag0: float
    gamma: float
    g_ref: float

    def pole(self, pcode):
        return self.a * (FIXED_UNITS + pcode)

    def inverse_gain(self, gcode, pcode):
        return (self.alpha + self.beta * gcode) * math.hypot(1.0, self.pole(pcode))

    def gain(self, gcode, pcode):
        return 1.0 / self.inverse_gain(gcode, pcode)

    def lag(self, gcode, pcode):
        return self.lag0 + self.gamma * (gcode - self.g_ref) + math.degrees(math.atan(self.pole(pcode)))


def fit(base, gain_shot, phase_shot):
    """The model from three shots: nominal, gain code moved, phase code moved (each (g, p, gain, lag))."""
    g0, p0, h0, lag_0 = base
    g1, p1, h1, lag_1 = gain_shot
    g2, p2, h2, lag_2 = phase_shot
    if p1 != p0 or g1 == g0 or g2 != g0 or p2 == p0:
        raise ValueError("the sensitivity shots must move one code each")
    if min(h0, h1, h2) <= 0:
        raise ValueError("a shot measured no gain")

    # bank pole from the lag step between the two phase codes
    def mismatch(a):
        return math.degrees(math.atan(a * (FIXED_UNITS + p2)) - math.atan(a * (FIXED_UNITS + p0))) - (lag_2 - lag_0)

    # the step peaks where a = 1/sqrt(x0 x2); the pole sits on the low side of that peak
    peak = 1.0 / math.sqrt((FIXED_UNITS + p0) * (FIXED_UNITS + p2))
    if (lag_2 - lag_0) * (p2 - p0) <= 0 or abs(lag_2 - lag_0) >= abs(mismatch(peak) + (lag_2 - lag_0)):
        raise ValueError(f"the phase code moved the lag by {lag_2 - lag_0:.4g} degrees, which no RC pole gives")
    a = brentq(mismatch, 1e-12, peak, xtol=1e-15, maxiter=200)
    lag0 = lag_0 - math.degrees(math.atan(a * (FIXED_UNITS + p0)))

    # ladder: 1/H straight in the gain code at the nominal bank setting
    scale = math.hypot(1.0, a * (FIXED_UNITS + p0))
    y0, y1 = 1.0 / (h0 * scale), 1.0 / (h1 * scale)
    beta = (y1 - y0) / (g1 - g0)
    alpha = y0 - beta * g0
    gamma = (lag_1 - lag_0) / (g1 - g0)
    return Model(alpha, beta, a, lag0, gamma, g0)


def solve(model, target_gain=TARGET_GAIN, target_lag=TARGET_LAG, passes=8):
    """Real-valued codes that meet both targets; the two equations are coupled, so alternate."""
    if model.beta == 0 or model.a <= 0:
        raise ValueError("the model has no gain or phase sensitivity")
    gcode, pcode = float(NOMINAL[0]), float(NOMINAL[1])
    for _ in range(passes):
        angle = math.radians(target_lag - model.lag0 - model.gamma * (gcode - model.g_ref))
        pcode = (math.tan(angle) / model.a - FIXED_UNITS) if -math.pi / 2 < angle < math.pi / 2 else math.inf
        bank = min(max(pcode, 0.0), PHASE_CODES - 1.0)
        gcode = (1.0 / (target_gain * math.hypot(1.0, model.pole(bank))) - model.alpha) / model.beta
    return gcode, pcode


def nearest(value, codes):
    """The code nearest a solved value, held inside the range (an unreachable phase solves to inf)."""
    return int(min(max(round(value), 0), codes - 1)) if math.isfinite(value) else (codes - 1 if value > 0 else 0)


def errors(response_gain, response_lag):
    """Gain error as a share of its window and lag error as a share of its window."""
    return (response_gain / TARGET_GAIN - 1.0) / GAIN_WINDOW, (response_lag - TARGET_LAG) / LAG_WINDOW


def score(shot):
    return max(abs(part) for part in errors(shot.gain(), shot.lag()))


def best(shots):
    """The shot whose worse error, as a share of its window, is least; the first of equals."""
    return min(shots, key=score)


def trim(tester, conditions=None):
    """Trim one part and return its record. A phase code that saturates keeps the gain result."""
    g0, p0 = NOMINAL
    base = tester.shot(g0, p0)
    gain_shot = tester.shot(g0 + (GAIN_STEP if 2 * g0 < GAIN_CODES else -GAIN_STEP), p0)
    phase_shot = tester.shot(g0, p0 + (PHASE_STEP if 2 * p0 < PHASE_CODES else -PHASE_STEP))
    model = fit(*[(shot.gcode, shot.pcode, shot.gain(), shot.lag()) for shot in (base, gain_shot, phase_shot)])
    gain_real, phase_real = solve(model)
    gcode, pcode = nearest(gain_real, GAIN_CODES), nearest(phase_real, PHASE_CODES)
    notes = []
    if not 0 <= phase_real <= PHASE_CODES - 1:
        notes.append(f"phase code saturates: solved {phase_real:.2f}, set {pcode}")
    if not 0 <= gain_real <= GAIN_CODES - 1:
        notes.append(f"gain code saturates: solved {gain_real:.2f}, set {gcode}")

    # verify, then the neighbour toward each residual
    verify = tester.shot(gcode, pcode)
    gain_error, lag_error = errors(verify.gain(), verify.lag())
    gain_step = abs(model.gain(gcode + 1, pcode) / model.gain(gcode, pcode) - 1.0) / GAIN_WINDOW
    neighbour_codes = (
        nearest(gcode + (1 if gain_error > 0 else -1), GAIN_CODES) if abs(gain_error) > gain_step / 2 else gcode,
        nearest(pcode + (1 if lag_error < 0 else -1), PHASE_CODES),
    )
    shots = [base, gain_shot, phase_shot, verify]
    if neighbour_codes != (gcode, pcode):
        shots.append(tester.shot(*neighbour_codes))
    chosen = best(shots[3:])

    gain_error, lag_error = errors(chosen.gain(), chosen.lag())
    gain_met, phase_met = abs(gain_error) <= 1.0, abs(lag_error) <= 1.0
    saturated = any(note.startswith("phase") for note in notes)
    status = ("trimmed" if gain_met and phase_met else
              "phase out of range" if saturated and gain_met else
              "gain missed" if not gain_met else "phase missed")
    return {
        "conditions": conditions or {},
        "status": status,
        "codes": {"gain": chosen.gcode, "phase": chosen.pcode},
        "solved": {"gain": round(gain_real, 3), "phase": round(phase_real, 3)},
        "before": measured(base),
        "after": measured(chosen),
        "windows_met": {"gain": gain_met, "phase": phase_met},
        "spare_codes": spare_codes(chosen.gcode, chosen.pcode) if gain_met and phase_met else None,
        "model": dataclasses.asdict(model),
        "shots": [{"gain_code": shot.gcode, "phase_code": shot.pcode, **measured(shot)} for shot in shots],
        "notes": notes,
    }


def measured(shot):
    return {
        "gain_ohm": round(shot.gain(), 3), "phase_lag_deg": round(shot.lag(), 4),
        "gain_400k_ohm": round(shot.gain(400e3), 3), "phase_lag_400k_deg": round(shot.lag(400e3), 4),
        "fit_residual_pct": round(shot.residual_pct, 4),
    }


def spare_codes(gcode, pcode):
    """Codes left beyond the trimmed ones in the nearer direction, over both trims."""
    return min(gcode, GAIN_CODES - 1 - gcode, pcode, PHASE_CODES - 1 - pcode)
