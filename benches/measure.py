"""Measurements that the benches' post scripts make from ngspice's output."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import extract, tester  # noqa: E402


class MeasureError(ValueError):
    """The data can't give the figure."""


def harmonics(path, tone=100e3, count=6, order=1):
    """Fits of out at the tone and its harmonics, and of the primary current at the tone,
    from a transient capture of v(out) and i(vpri)."""
    time, out, primary = extract.read_columns(path, 2)
    tones = [tone * n for n in range(1, count + 1)]
    return (extract.fit_tones(time, out, tones, tester.START, tester.CYCLES, order),
            extract.fit_tones(time, primary, [tone], tester.START, tester.CYCLES))


def tian(voltage_run, current_run):
    """Loop gain from the two injections, each a pair (V at fb, I through the probe source)."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, loop):
    """Least phase margin over every downward unity crossing of |T|, and where it is.

    Negative feedback makes T real and positive at low frequency, so the margin is
    180 degrees plus its phase, taken in (-360, 0].
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep has no rising frequency axis")
    level = np.log(np.abs(loop))
    found = []
    for n in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        share = level[n] / (level[n] - level[n + 1])
        crossing = np.exp(np.log(frequency[n]) + share * np.log(frequency[n + 1] / frequency[n]))
        phase = np.angle(loop[n]) + share * np.angle(loop[n + 1] / loop[n])
        phase = np.degrees(phase) % 360.0
        found.append((180.0 + (phase - 360.0 if phase > 0 else phase), crossing))
    if not found:
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    return min(found)


def settling_time(time, signal, tolerance, quiet_share=0.1):
    """First time after which the signal stays within a share of its final value.

    The run must end with a quiet stretch (a tenth of it by default), or the final value is not final.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 2 or time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise MeasureError("the waveform is empty or garbled")
    final = signal[-1]
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    settled = float(time[outside[-1] + 1]) if outside.size else float(time[0])
    if settled > time[-1] - quiet_share * (time[-1] - time[0]):
        raise MeasureError(f"the signal has not settled before the last {quiet_share:.0%} of the run")
    return settled


def kick_response(time, signal, kick, tolerance):
    """Largest excursion from the final value after a kick at time kick, the time from the
    kick until the signal stays within tolerance (volts) of it, and the peak-to-peak swing
    over the last fifth of the run."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    after = time >= kick
    if np.count_nonzero(after) < 2:
        raise MeasureError("the run ends before the kick")
    time, signal = time[after], signal[after]
    final = signal[-1]
    settled = settling_time(time, signal, tolerance / abs(final))
    tail = signal[time >= time[-1] - 0.2 * (time[-1] - kick)]
    return float(np.max(np.abs(signal - final))), settled - kick, float(np.ptp(tail))


def dnl(inverse_gain):
    """Step errors in LSB of a ladder measured as 1/H at each code in order."""
    values = np.asarray(inverse_gain, float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a ladder needs three or more finite codes")
    steps = np.diff(values)
    average = (values[-1] - values[0]) / (values.size - 1)
    if average == 0:
        raise MeasureError("the ladder does not move the gain")
    return steps / average - 1.0


def thd(phasors):
    """Harmonic distortion from the fundamental's phasor first, then the harmonics'."""
    if len(phasors) < 2 or abs(phasors[0]) == 0:
        raise MeasureError("THD needs a fundamental and one harmonic or more")
    return float(np.sqrt(sum(abs(p) ** 2 for p in phasors[1:])) / abs(phasors[0]))
