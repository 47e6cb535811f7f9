"""Long records on the Verilog-A model (PWM spectrum, power-up, trim statistics), kept in runs/."""

import argparse
import csv
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time as clock
from fractions import Fraction
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import extract, procedure, tester  # noqa: E402

import fit  # noqa: E402

OSDI = fit.OSDI
FIT = ROOT / "build" / "model" / "fit"
WORK = ROOT / "build" / "model" / "records"
RUNS = ROOT / "runs"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"
SIZE_IN, DPI = (6.0, 4.0), 100

TURNS = tester.TURNS
FULL_SCALE_A = 0.4
GAIN, LAG = procedure.TARGET_GAIN, procedure.TARGET_LAG
NOMINAL = procedure.NOMINAL

# the companion voltage channel: an inverting 1 MHz pole, scaled to 1250 ohm at 100 kHz
COMPANION_POLE = 1e6

# PWM: ripple of an inductive load switched at 20 kHz, on a 1 kHz load current
PWM_FREQUENCY = 20e3
PWM_DUTY = 0.35
RIPPLE_A = 0.2
LOAD_A = 0.2
LOAD_FREQUENCY = 1e3
PWM_STEP = 20e-9
PWM_SETTLE = 2e-3
PWM_WINDOW = 10e-3
PWM_LINES = 100
BAND = (20e3, 200e3)
FLATNESS_DB = 0.5
# the clamp's softplus corner is 10 mV wide, so 50 mV from the limit is still linear
SWING_MARGIN = 0.05

# power-up: 10 us supply ramp with a full-scale 100 kHz primary current from the start
RAMP = 10e-6
TONE = tester.MAIN_TONE
POWERUP_STOP = 100e-3
POWERUP_STEP = 100e-9
POWERUP_CYCLES = 10
SETTLED_SPAN = 10e-3
SETTLE_BAND = 0.005
COMPARE_STOP = 100e-6
COMPARE_STEP = 20e-9
BIAS_START = 20e-6

# trim statistics: parts spread evenly between the corners, all at 25 C
PARTS = 3000
SEED = 1
TRIM_TEMP = 25.0
SUPPLY = (1.62, 1.98)
FILM = 0.125
# 1 sigma mismatch. Ladder bits (LSB, independent) come from the 30-sample ladder run at
# tt, and reproduce its worst step error of about 0.25 LSB over 30 parts. The chain's gain
# and lag at the nominal codes come from the 30-sample trim runs (ss_cold at -40 and 105 C,
# ff_hot at 25 C) of signoff/resmira.toml at 8aa3dcc, on the schematic with the extracted
# TIA. A bank unit is 5.28 um square, so the kit's 4.7e-3 um MIM figure gives 0.087%.
LADDER_SIGMA_LSB = (0.0005, 0.0028, 0.0084, 0.0054, 0.037, 0.104)
BANK_UNIT_SIGMA = 0.00087
GAIN_SIGMA = 0.0020
LAG_SIGMA_DEG = 0.012

RESISTORS = ("ph_rin", "ph_rfb", "dr_rin", "dr_rfb", "r_aa", "r_mid", "r_ref")
CONDUCTANCES = ("g_base", "g_bit0", "g_bit1", "g_bit2", "g_bit3", "g_bit4", "g_bit5")
CAPACITORS = ("cf", "c_in", "c_bit0", "c_bit1", "c_bit2", "c_bit3", "ph_cin_f", "ph_c0", "c_aa", "c_mid", "c_ref")


class RecordError(RuntimeError):
    """A record can't be made: a missing input or a failed simulation."""


def version():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RecordError(f"git rev-parse failed: {head.stderr.strip()}")
    # records already in runs/ don't make the tree dirty, anything else does, new files too
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!runs"], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise RecordError(f"git status failed: {status.stderr.strip()}")
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def blob(path):
    """Git's object id of a file as it is now, which names a source that the tree holds uncommitted."""
    done = subprocess.run(["git", "hash-object", str(path)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git hash-object {shown(path)} failed: {done.stderr.strip()}")
    return done.stdout.strip()[:10]


def sources():
    return (f"model/resmira.va {blob(ROOT / 'model' / 'resmira.va')}, model/fit.py {blob(ROOT / 'model' / 'fit.py')}, "
            f"model/records.py {blob(Path(__file__))}")


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# parameter cards

def read_card(path):
    """Conditions and parameters of a card that model/fit.py wrote."""
    if not path.is_file():
        raise RecordError(f"{shown(path)} is missing: run make fit")
    conditions, parameters, model = {}, {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if match := re.match(r"\*\s*SIGNOFF_(\w+)\s*=\s*(\S*)\s*$", line):
            conditions[match[1].lower()] = match[2]
        elif line.startswith("*") or not line.strip():
            continue
        elif re.match(r"\.model\s+chip\s+resmira\s*$", line):
            model = True
        elif model and (match := re.match(r"\+\s*(\w+)\s*=\s*(\S+)\s*$", line)):
            parameters[match[1]] = float(match[2])
        else:
            raise RecordError(f"{shown(path)}:{number}: can't read '{line}'")
    if not model or not parameters:
        raise RecordError(f"{shown(path)} holds no '.model chip resmira' card")
    return conditions, parameters


def typical_card():
    return FIT / "tt" / "spec" / "model" / "tt" / "resmira_model.spice"


def corner_cards():
    """Cards of the corner fits by (corner, vdd), every one at 25 C."""
    cards = {}
    for path in sorted((FIT / "corners" / "spec" / "model").glob("*/resmira_model.spice")):
        conditions, parameters = read_card(path)
        if float(conditions.get("temp", "nan")) != TRIM_TEMP:
            raise RecordError(f"{shown(path)} was fitted at {conditions.get('temp')} C, not {TRIM_TEMP:g} C")
        cards[conditions["corner"], float(conditions["vdd"])] = parameters
    wanted = [(corner, vdd) for corner in ("ss_cold", "tt", "ff_hot") for vdd in SUPPLY]
    missing = [f"{corner} at {vdd:g} V" for corner, vdd in wanted if (corner, vdd) not in cards]
    if missing:
        raise RecordError(f"no fitted card for {', '.join(missing)} under {shown(FIT / 'corners')}: run make fit")
    return cards


# decks

class ModelBench(tester.Tester):
    """Model decks with one parameter card; each runs in the bench's folder."""

    def __init__(self, parameters, vdd, temp, folder):
        super().__init__(f".temp {temp:g}\n.param vdd={vdd:g}", OSDI, folder)
        self.parameters = parameters
        self.vdd = vdd

    def _deck(self, name, body):
        path = self.folder / f"{name}.sp"
        path.write_text(fit.model_deck(name, self.header, fit.card(self.parameters), body))
        return path

    def run(self, name, body):
        return fit.checked(name, self._run(self._deck(name, body)))


class ModelTester(ModelBench):
    """The production tester on the model: an AC analysis at each test tone stands in for a capture."""

    def shot(self, gcode, pcode):
        if not (0 <= gcode < procedure.GAIN_CODES and 0 <= pcode < procedure.PHASE_CODES):
            raise ValueError(f"codes out of range: gain {gcode}, phase {pcode}")
        self.count += 1
        name = f"shot{self.count}_g{gcode}_p{pcode}"
        lines = []
        for n, tone in enumerate(tester.TONES):
            lines += [f"ac lin 1 {tone:g} {tone:g}", f"let hr = real(v(out))*{TURNS}",
                      f"let hi = imag(v(out))*{TURNS}", f"echo tone {n} $&hr $&hi"]
        body = "\n".join([fit.codes_line(gcode, pcode), *fit.supply_lines(),
                          "ipri 0 pri dc 0 ac 1", "ncoil pri iin coil", fit.CHIP, ".control", *lines, ".endc"])
        values = fit.echoed(self.run(name, body), "tone", len(tester.TONES))
        return tester.Response(gcode, pcode, dict(zip(tester.TONES, values)))


def spice_environment(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def ideal(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return -GAIN * abs(1 + 1j * TONE / COMPANION_POLE) / (1 + 1j * frequency / COMPANION_POLE)


def lag(transfer):
    return tester.lag_deg(transfer)


# records

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, layout="constrained", **options)
    for axis in np.atleast_1d(axes).flat:
        axis.grid(True, which="both", alpha=0.4)
        axis.tick_params(labelsize="small")
    return figure, axes


def write_record(args, stem, title, paragraphs, tables, verdicts, rows, figure):
    """The record's PNG, CSV and Markdown, side by side in runs/."""
    if OSDI.read_bytes() != args.build:
        verdicts = verdicts + [f"{shown(OSDI)} was rebuilt during the run, so this record mixes two builds of the model."]
    RUNS.mkdir(parents=True, exist_ok=True)
    paths = {suffix: RUNS / f"{stem}{suffix}" for suffix in (".png", ".csv", ".md")}
    if figure is not None:
        figure.savefig(paths[".png"], dpi=DPI, metadata={"Software": "model/records.py"})
        plt.close(figure)
    if rows:
        with paths[".csv"].open("w", newline="") as file:
            writer = csv.DictWriter(file, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    text = [f"# {title}", ""]
    for paragraph in paragraphs:
        text += [paragraph, ""]
    for table in tables:
        text += [*table, ""]
    text += ["## Result", "", *[f"- {line}" for line in verdicts], "",
             f"Sources as run (git object ids): {args.sources}.", ""]
    paths[".md"].write_text("\n".join(text))
    for suffix in (".md", ".csv", ".png"):
        if paths[suffix].exists():
            print(f"wrote {shown(paths[suffix])}")


def markdown_table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]]


def failure_record(args, stem, title, made_by, error):
    write_record(args, stem, title, [made_by, f"The run failed, so this record holds no figures: {error}"], [],
                 ["Nothing was measured."], [], None)


def met(flag):
    return "met" if flag else "not met"


# PWM spectrum

def pwm_stimulus(stop):
    """Corners of the ripple: zero mean, rising for the duty, from a zero crossing at t = 0."""
    period = 1 / PWM_FREQUENCY
    rise, fall = PWM_DUTY * period, (1 - PWM_DUTY) * period
    points, time, level = [(0.0, 0.0), (rise / 2, RIPPLE_A)], rise / 2, RIPPLE_A
    while time < stop:
        time += fall if level > 0 else rise
        level = -level
        points.append((time, level))
    pairs = [f"{t:.9g} {value:g}" for t, value in points]
    return "\n".join("+ " + " ".join(pairs[n:n + 8]) for n in range(0, len(pairs), 8))


def pwm_run(folder, parameters, vdd, temp):
    bench = ModelBench(parameters, vdd, temp, folder)
    stop = PWM_SETTLE + PWM_WINDOW
    body = "\n".join([
        fit.codes_line(*NOMINAL), *fit.supply_lines(),
        "iripple 0 pa pwl(", pwm_stimulus(stop), "+ )",
        f"iload 0 pa sin(0 {LOAD_A:g} {LOAD_FREQUENCY:g} 0 0 0)",
        "vpri pa pri 0", "ncoil pri iin coil", fit.CHIP,
        ".options reltol=1e-4",
        f".tran {PWM_STEP:g} {stop:g} 0 {PWM_STEP:g}",
        ".control", "run", "linearize v(out) i(vpri) v(nchip#tia_out)",
        "wrdata pwm.dat v(out) i(vpri) v(nchip#tia_out)", ".endc",
    ])
    bench.run("pwm", body)
    time, out, primary, tia = extract.read_columns(folder / "pwm.dat", 3)
    (folder / "pwm.dat").unlink()

    first = int(round(PWM_SETTLE / PWM_STEP))
    count = int(round(PWM_WINDOW / PWM_STEP))
    if len(time) < first + count or abs(time[first] - PWM_SETTLE) > PWM_STEP / 100:
        raise RecordError(f"pwm.dat holds {len(time)} points, not a {PWM_STEP:g} s grid to {stop:g} s")
    output = np.fft.rfft(out[first:first + count]) * 2 / count
    current = np.fft.rfft(primary[first:first + count]) * 2 / count
    bins = PWM_FREQUENCY * PWM_WINDOW
    lines = []
    for harmonic in range(1, PWM_LINES + 1):
        index = int(round(harmonic * bins))
        frequency = index / PWM_WINDOW
        lines.append({"harmonic": harmonic, "frequency": frequency, "current": current[index], "output": output[index]})

    # the same deck in AC at the in-band harmonics, as a check on the transient
    count = int(round(BAND[1] / PWM_FREQUENCY))
    body = "\n".join([fit.codes_line(*NOMINAL), *fit.supply_lines(), "ipri 0 pri dc 0 ac 1", "ncoil pri iin coil", fit.CHIP,
                      ".control", f"ac lin {count} {PWM_FREQUENCY:g} {count * PWM_FREQUENCY:g}",
                      "wrdata pwm_ac.dat v(out)", ".endc"])
    bench.run("pwm_ac", body)
    frequency, response = extract.read_columns(folder / "pwm_ac.dat", 1, parts=2)
    if len(frequency) != count:
        raise RecordError(f"pwm_ac.dat holds {len(frequency)} frequencies, not {count}")
    ac = dict(zip(np.round(frequency).astype(int), response * TURNS))
    swing = (parameters["tia_swing_lo"], vdd - parameters["tia_swing_hi"])
    return lines, primary, out, tia, swing, ac


def pwm(args):
    stem = f"pwm_{args.version}"
    title = f"PWM-shaped primary current on the model, {args.version}"
    made_by = ("Made by `make pwm` (model/records.py pwm) on the Verilog-A model, model/resmira.va, with the "
               "parameters that model/fit.py fitted at tt.")
    try:
        conditions, parameters = read_card(typical_card())
        vdd, temp = float(conditions["vdd"]), float(conditions["temp"])
        lines, primary, out, tia, swing, ac = pwm_run(WORK / "pwm", parameters, vdd, temp)
    except (RecordError, tester.SimulationError, extract.ExtractError, KeyError, ValueError) as error:
        failure_record(args, stem, title, made_by, error)
        raise RecordError(str(error)) from None

    # transfer at each line against the ideal
    reference = abs(lines[0]["current"])
    rows, band = [], []
    for line in lines:
        frequency, current, output = line["frequency"], line["current"], line["output"]
        expected = ideal(frequency) * current / TURNS
        row = {"harmonic": line["harmonic"], "frequency_hz": frequency, "primary_a": abs(current),
               "output_v": abs(output), "ideal_output_v": abs(expected),
               "gain_error_pct": "", "phase_error_deg": "", "in_band": int(BAND[0] <= frequency <= BAND[1])}
        # a line that the ripple barely carries gives no transfer
        if abs(current) > 1e-4 * reference:
            transfer = output / (current / TURNS)
            row["gain_error_pct"] = 100 * (abs(transfer) / abs(ideal(frequency)) - 1)
            row["phase_error_deg"] = lag(transfer) - lag(ideal(frequency))
            row["gain_ohm"], row["lag_deg"] = abs(transfer), lag(transfer)
        rows.append(row)
        if row["in_band"]:
            band.append(row)
    missing = [row["harmonic"] for row in band if row["gain_error_pct"] == ""]
    if missing:
        raise RecordError(f"harmonics {missing} carry no primary current in the band")
    main = next(row for row in band if row["frequency_hz"] == TONE)
    ac_gain = max(abs(100 * (abs(ac[int(row["frequency_hz"])]) / row["gain_ohm"] - 1)) for row in band)
    ac_phase = max(abs(lag(ac[int(row["frequency_hz"])]) - row["lag_deg"]) for row in band)
    flatness = max(abs(20 * math.log10(row["gain_ohm"] / main["gain_ohm"])) for row in band)
    peak = float(np.max(np.abs(primary)))
    inside = tia.min() > swing[0] + SWING_MARGIN and tia.max() < swing[1] - SWING_MARGIN
    main_met = abs(main["gain_error_pct"]) <= 100 * procedure.GAIN_WINDOW and abs(main["phase_error_deg"]) <= procedure.LAG_WINDOW

    # figure: output lines and the ideal, then the in-band errors
    figure, (top, bottom) = new_figure(2, 1, height_ratios=(3, 2))
    carried = [row for row in rows if row["gain_error_pct"] != ""]
    frequency = np.array([row["frequency_hz"] for row in carried])
    top.semilogx(frequency, [20 * math.log10(row["output_v"]) for row in carried], "o", ms=3, label="model")
    top.semilogx(frequency, [20 * math.log10(row["ideal_output_v"]) for row in carried], "x", ms=4, label="ideal")
    top.set_xlabel("frequency (Hz)", fontsize="small")
    top.set_ylabel("output line (dBV)", fontsize="small")
    top.set_title("20 kHz PWM ripple on a 1 kHz load, tt fit, nominal codes", fontsize="medium")
    top.legend(fontsize="x-small")
    harmonic = np.array([row["harmonic"] for row in band])
    bottom.bar(harmonic, [row["gain_error_pct"] for row in band], 0.5, color="C0")
    bottom.axhline(0, color="k", lw=0.5)
    bottom.set_xticks(harmonic, [f"{row['frequency_hz'] / 1e3:.0f}" for row in band])
    bottom.set_xlabel("harmonic (kHz)", fontsize="small")
    bottom.set_ylabel("gain error (%)", fontsize="small", color="C0")
    phase = bottom.twinx()
    phase.plot(harmonic, [row["phase_error_deg"] for row in band], "s-", color="C3", ms=3, lw=1)
    phase.set_ylabel("phase error (deg)", fontsize="small", color="C3")
    phase.tick_params(labelsize="small")

    table = markdown_table(
        ["Harmonic", "Frequency (kHz)", "Primary (mA peak)", "Output (mV peak)", "Gain error (%)", "Phase error (deg)"],
        [[row["harmonic"], f"{row['frequency_hz'] / 1e3:.0f}", f"{1e3 * row['primary_a']:.2f}",
          f"{1e3 * row['output_v']:.2f}", f"{row['gain_error_pct']:+.3f}", f"{row['phase_error_deg']:+.3f}"] for row in band])
    silent = Fraction(PWM_DUTY).limit_denominator(1000).denominator * PWM_FREQUENCY
    paragraphs = [
        made_by + f" The card is {shown(typical_card())}, fitted at {vdd:g} V and {temp:g} C. The trim pins are at the nominal codes (gain "
        f"{NOMINAL[0]}, phase {NOMINAL[1]}), and the bench coil and the ADC's 2 pF are part of the model.",
        f"The primary current is the ripple of an inductive load switched at {PWM_FREQUENCY / 1e3:g} kHz with "
        f"{100 * PWM_DUTY:g}% duty ({RIPPLE_A:g} A peak about its mean, rising for {1e6 * PWM_DUTY / PWM_FREQUENCY:g} us "
        f"and falling for {1e6 * (1 - PWM_DUTY) / PWM_FREQUENCY:g} us) on a {LOAD_FREQUENCY / 1e3:g} kHz load current of "
        f"{LOAD_A:g} A peak. The primary peaks at {peak:.3f} A, which is full scale ({FULL_SCALE_A:g} A). The ramps have "
        "sharp corners, so every harmonic of 20 kHz is present up to and past 1 MHz, falling 40 dB a decade, except "
        f"multiples of {silent / 1e3:g} kHz, which a {100 * PWM_DUTY:g}% duty does not make.",
        f"The transient runs {1e3 * (PWM_SETTLE + PWM_WINDOW):g} ms with a fixed maximum step of {1e9 * PWM_STEP:g} ns "
        f"({1e-6 / PWM_STEP:g} points a cycle at 1 MHz) and reltol 1e-4. The spectra of the output and the primary current are taken over "
        f"the last {1e3 * PWM_WINDOW:g} ms, which holds whole cycles of both currents, so no window is needed. The "
        "transfer at each line is the output over the primary current divided by the 1000 turns.",
        "The ideal is the trimmed response that matches the companion channel: an inverting 1 MHz pole scaled to "
        f"{GAIN:g} ohm at 100 kHz, where it lags {lag(ideal(TONE)):.2f} degrees. Gain error is the measured transfer's "
        "magnitude against the ideal's, and phase error is the measured lag less the ideal's, at each harmonic from "
        f"20 kHz to 200 kHz. All 100 lines to 2 MHz are in {stem}.csv.",
    ]
    verdicts = [
        f"At 100 kHz the model is {main['gain_ohm']:.1f} ohm and {main['lag_deg']:.3f} degrees, so against the ideal "
        f"the gain is {main['gain_error_pct']:+.3f}% and the phase {main['phase_error_deg']:+.3f} degrees: within the trim "
        f"windows of 0.5% and 0.3 degrees is {met(main_met)}.",
        f"The gain moves by at most {flatness:.3f} dB from its 100 kHz value over the harmonics from 20 kHz to 200 kHz: "
        f"within the specification's {FLATNESS_DB:g} dB is {met(flatness <= FLATNESS_DB)}.",
        f"The phase error over the band runs from {min(row['phase_error_deg'] for row in band):+.3f} to "
        f"{max(row['phase_error_deg'] for row in band):+.3f} degrees. The specification sets no phase limit away from 100 kHz.",
        f"An AC analysis of the same model at the ten harmonics agrees with the transient's transfer within "
        f"{ac_gain:.3f}% and {ac_phase:.3f} degrees.",
        f"The TIA output stays between {tia.min():.3f} and {tia.max():.3f} V, against the model's swing of "
        f"{swing[0]:.3f} to {swing[1]:.3f} V: linear with {1e3 * SWING_MARGIN:g} mV to spare is {met(inside)}. "
        f"The output spans {out.min():.3f} to {out.max():.3f} V.",
    ]
    write_record(args, stem, title, paragraphs, [table], verdicts, rows, figure)
    print("\n".join(table))
    print("\n".join(verdicts))
    return main_met and flatness <= FLATNESS_DB and inside


# power-up

def powerup_body(stop, step, ammeter, lines, saves, name):
    return "\n".join([
        fit.codes_line(*NOMINAL), *fit.supply_lines(RAMP),
        f"ipri 0 pa sin(0 {FULL_SCALE_A:g} {TONE:g} 0 0 0)", "vpri pa pri 0" if ammeter else "rpri pa pri 0",
        *lines,
        ".options reltol=1e-4",
        f".tran {step:g} {stop:g} 0 {step:g} uic",
        ".control", "run", f"linearize {' '.join(saves)}", f"wrdata {name}.dat {' '.join(saves)}", ".endc",
    ])


def powerup_windows(time, out, primary):
    """Transimpedance and lag of each run of whole cycles, fitted with an offset and a slope."""
    per = int(round(POWERUP_CYCLES / TONE / POWERUP_STEP))
    windows = []
    for first in range(0, len(time) - per, per):
        span = slice(first, first + per + 1)
        fit_out = extract.fit_tones(time[span], out[span], [TONE], time[first], POWERUP_CYCLES)
        fit_in = extract.fit_tones(time[span], primary[span], [TONE], time[first], POWERUP_CYCLES)
        transfer = fit_out.phasors[TONE] / (fit_in.phasors[TONE] / TURNS)
        windows.append((time[first] + POWERUP_CYCLES / TONE / 2, abs(transfer), lag(transfer), fit_out.offset))
    return np.array(windows)


def powerup_compare(conditions, parameters, folder):
    """The model and the transistors over the first 100 us, on one time grid."""
    vdd, temp = float(conditions["vdd"]), float(conditions["temp"])
    run_folder = typical_card().parent
    header = (run_folder / "header.spice").read_text()
    netlist = run_folder / "cells.spice"
    if not netlist.is_file():
        raise RecordError(f"{shown(netlist)} is missing: run make fit")
    transistors = tester.Tester(header, netlist, folder)
    body = powerup_body(COMPARE_STOP, COMPARE_STEP, True,
                        ["xcoil pri iin benchcoil", "xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira",
                         "cadc out 0 2p"],
                        ["v(out)", "v(xdut.tia_out)", "v(xdut.xcore.vmid_tia)"], "compare_transistors")
    transistors._run(transistors._deck("compare_transistors", body))
    model = ModelBench(parameters, vdd, temp, folder)
    body = powerup_body(COMPARE_STOP, COMPARE_STEP, True, ["ncoil pri iin coil", fit.CHIP],
                        ["v(out)", "v(nchip#tia_out)", "v(nchip#vmid_tia)"], "compare_model")
    model.run("compare_model", body)
    found = [extract.read_columns(folder / f"compare_{name}.dat", 3) for name in ("transistors", "model")]
    time = found[0][0]
    if len(found[1][0]) != len(time) or np.max(np.abs(found[1][0] - time)) > COMPARE_STEP / 100:
        raise RecordError("the model and transistor runs are not on one time grid")
    return time, found[0][1:], found[1][1:]


def powerup(args):
    stem = f"powerup_{args.version}"
    title = f"Power-up on the model, {args.version}"
    made_by = ("Made by `make powerup` (model/records.py powerup) on the Verilog-A model, model/resmira.va, with the "
               "parameters that model/fit.py fitted at tt.")
    folder = WORK / "powerup"
    try:
        conditions, parameters = read_card(typical_card())
        vdd, temp = float(conditions["vdd"]), float(conditions["temp"])
        bench = ModelBench(parameters, vdd, temp, folder)
        bench.run("powerup", powerup_body(POWERUP_STOP, POWERUP_STEP, True, ["ncoil pri iin coil", fit.CHIP],
                                          ["v(out)", "i(vpri)"], "powerup"))
        time, out, primary = extract.read_columns(folder / "powerup.dat", 2)
        (folder / "powerup.dat").unlink()
        windows = powerup_windows(time, out, primary)
        compare_time, transistors, model = powerup_compare(conditions, parameters, folder)
    except (RecordError, tester.SimulationError, extract.ExtractError, KeyError, ValueError, OSError) as error:
        failure_record(args, stem, title, made_by, error)
        raise RecordError(str(error)) from None

    # settled value from the last 10 ms, then the last window outside 0.5% of it
    centre, gain, lags, offset = windows.T
    tail = centre >= centre[-1] - SETTLED_SPAN
    settled, settled_lag = float(np.mean(gain[tail])), float(np.mean(lags[tail]))
    tail_spread = float((gain[tail].max() - gain[tail].min()) / settled)
    outside = np.nonzero(np.abs(gain / settled - 1) > SETTLE_BAND)[0]
    half = POWERUP_CYCLES / TONE / 2
    settle_ms = 0.0 if len(outside) == 0 else 1e3 * (centre[outside[-1]] + half)
    settled_in_run = tail_spread < SETTLE_BAND / 5 and (len(outside) == 0 or centre[outside[-1]] < centre[tail][0])

    # model against transistors in the first 100 us
    differences = {name: model[n] - transistors[n] for n, name in enumerate(("out", "tia_out", "vmid_tia"))}
    starting = compare_time <= BIAS_START
    worst = {name: float(np.max(np.abs(value))) for name, value in differences.items()}
    worst_start = {name: float(np.max(np.abs(value[starting]))) for name, value in differences.items()}
    worst_after = {name: float(np.max(np.abs(value[~starting]))) for name, value in differences.items()}
    rms = {name: float(np.sqrt(np.mean(value ** 2))) for name, value in differences.items()}
    worst_at = 1e6 * compare_time[int(np.argmax(np.abs(differences["out"])))]
    late = compare_time >= COMPARE_STOP / 2
    tia_range = {name: (float(values[1][late].min()), float(values[1][late].max()))
                 for name, values in (("transistors", transistors), ("model", model))}
    vmid_top = max(float(np.max(np.abs(values[2]))) for values in (transistors, model))

    figure, (top, bottom) = new_figure(2, 1, height_ratios=(3, 2))
    top.plot(1e3 * centre, gain, lw=1, label="model, tt fit")
    top.axhspan(settled * (1 - SETTLE_BAND), settled * (1 + SETTLE_BAND), color="C2", alpha=0.2, label="settled +/-0.5%")
    top.axvline(settle_ms, color="C3", lw=0.8, ls="--", label=f"within 0.5% from {settle_ms:.1f} ms")
    top.set_xlabel("time from the start of the ramp (ms)", fontsize="small")
    top.set_ylabel("transimpedance (ohm)", fontsize="small")
    top.set_ylim(0, 1.15 * max(settled, float(np.max(gain))))
    top.set_title("Power-up with a full-scale 100 kHz primary current", fontsize="medium")
    top.legend(fontsize="x-small", loc="lower right")
    bottom.plot(1e6 * compare_time, transistors[0], lw=1, label="transistors")
    bottom.plot(1e6 * compare_time, model[0], lw=1, ls="--", label="model")
    bottom.set_xlabel("time (us)", fontsize="small")
    bottom.set_ylabel("out (V)", fontsize="small")
    bottom.legend(fontsize="x-small", loc="lower right")

    rows = [{"series": "transimpedance_ohm", "time_s": t, "value": value} for t, value in zip(centre, gain)]
    rows += [{"series": "lag_deg", "time_s": t, "value": value} for t, value in zip(centre, lags)]
    rows += [{"series": "out_offset_v", "time_s": t, "value": value} for t, value in zip(centre, offset)]
    thin = max(1, int(round(0.2e-6 / COMPARE_STEP)))
    for name, values in (("out_transistors_v", transistors[0]), ("out_model_v", model[0])):
        rows += [{"series": name, "time_s": t, "value": value} for t, value in zip(compare_time[::thin], values[::thin])]

    table = markdown_table(
        ["Node", f"Largest to {1e6 * BIAS_START:g} us (mV)", f"Largest after {1e6 * BIAS_START:g} us (mV)",
         f"RMS over {1e6 * COMPARE_STOP:g} us (mV)"],
        [[name, f"{1e3 * worst_start[name]:.1f}", f"{1e3 * worst_after[name]:.1f}", f"{1e3 * rms[name]:.1f}"]
         for name in worst])
    paragraphs = [
        made_by + f" The card is {shown(typical_card())}, fitted at {vdd:g} V and {temp:g} C, and the trim pins are at the nominal codes (gain "
        f"{NOMINAL[0]}, phase {NOMINAL[1]}).",
        f"The supply ramps from 0 V to {vdd:g} V in {1e6 * RAMP:g} us through 0.5 ohm, as in benches/startup.sp, and every "
        f"node starts at 0 V (uic), the 47 uF included. A full-scale primary current ({FULL_SCALE_A:g} A peak at "
        f"{TONE / 1e3:g} kHz) runs from the start. The transient runs {1e3 * POWERUP_STOP:g} ms with a fixed maximum step "
        f"of {1e9 * POWERUP_STEP:g} ns. The transimpedance is fitted over each run of {POWERUP_CYCLES} cycles "
        f"({1e6 * POWERUP_CYCLES / TONE:g} us) with an offset and a slope, as the tester fits its tones, and the settled "
        f"value is the mean over the last {1e3 * SETTLED_SPAN:g} ms.",
        f"The first {1e6 * COMPARE_STOP:g} us are also run on the transistors with the same ramp and current, from the "
        f"header and netlist that the tt fit left in {shown(typical_card().parent)} (TIA extracted, other blocks "
        f"schematic), and the model again on the same {1e9 * COMPARE_STEP:g} ns grid. The table gives the model less "
        f"the transistors at each node, split at {1e6 * BIAS_START:g} us: the ramp and the bias start-up come before "
        "it, and the model has no bias of its own.",
    ]
    verdicts = [
        f"The settled transimpedance is {settled:.1f} ohm with {settled_lag:.3f} degrees of lag, and it spreads by "
        f"{100 * tail_spread:.4f}% over the last {1e3 * SETTLED_SPAN:g} ms: settled before the end of the run is "
        f"{met(settled_in_run)}.",
        f"The output is within 0.5% of its settled transimpedance from {settle_ms:.1f} ms after the start of the ramp "
        f"(about 45 ms planned).",
        f"Over the first {1e6 * COMPARE_STOP:g} us the model's output differs from the transistors' by at most "
        f"{1e3 * worst['out']:.1f} mV (at {worst_at:.1f} us) and by {1e3 * rms['out']:.1f} mV rms, against a full-scale "
        f"output of 0.5 V peak. After {1e6 * BIAS_START:g} us the largest difference is {1e3 * worst_after['out']:.1f} mV. "
        "No limit is set for this comparison.",
        f"From {1e6 * COMPARE_STOP / 2:g} to {1e6 * COMPARE_STOP:g} us the TIA output spans "
        f"{tia_range['transistors'][0]:.3f} to {tia_range['transistors'][1]:.3f} V on the transistors and "
        f"{tia_range['model'][0]:.3f} to {tia_range['model'][1]:.3f} V on the model, while vmid_tia stays below "
        f"{1e3 * vmid_top:.0f} mV on both.",
    ]
    write_record(args, stem, title, paragraphs, [table], verdicts, rows, figure)
    print("\n".join(table))
    print("\n".join(verdicts))
    return settled_in_run


# trim statistics

def between(low, high, share):
    return low + (high - low) * share


def blend(low, high, share):
    """Between two fitted values: geometric where both are positive, else straight."""
    if low > 0 and high > 0:
        return low * (high / low) ** share
    return low + (high - low) * share


def part_parameters(cards, rng):
    """One part: its draws and its model parameters."""
    draws = {
        "process": rng.uniform(-1.0, 1.0),
        "vdd": rng.uniform(*SUPPLY),
        "film": rng.uniform(-FILM, FILM),
    }
    low, high = mim_range(cards)
    draws["mim"] = between(low, high, rng.uniform(0.0, 1.0)) - 1.0
    supply_share = (draws["vdd"] - SUPPLY[0]) / (SUPPLY[1] - SUPPLY[0])
    at_supply = {corner: {name: between(cards[corner, SUPPLY[0]][name], cards[corner, SUPPLY[1]][name], supply_share)
                          for name in cards[corner, SUPPLY[0]]} for corner in ("ss_cold", "tt", "ff_hot")}

    # amplifiers from the process position (ss_cold -1, tt 0, ff_hot +1)
    end = "ss_cold" if draws["process"] < 0 else "ff_hot"
    parameters = {name: blend(value, at_supply[end][name], abs(draws["process"])) for name, value in at_supply["tt"].items()}

    # film and MIM move every resistor and capacitor of the typical fit together
    typical = at_supply["tt"]
    for name in RESISTORS:
        parameters[name] = typical[name] * (1 + draws["film"])
    for name in CONDUCTANCES:
        parameters[name] = typical[name] / (1 + draws["film"])
    for name in CAPACITORS:
        parameters[name] = typical[name] * (1 + draws["mim"])

    # mismatch
    lsb = sum(parameters[f"g_bit{bit}"] / 2 ** bit for bit in range(6)) / 6
    for bit, sigma in enumerate(LADDER_SIGMA_LSB):
        parameters[f"g_bit{bit}"] += rng.normal(0.0, sigma) * lsb
    for bit in range(4):
        parameters[f"c_bit{bit}"] *= 1 + rng.normal(0.0, BANK_UNIT_SIGMA / math.sqrt(2 ** bit))
    parameters["dr_rfb"] *= 1 + rng.normal(0.0, GAIN_SIGMA)
    parameters["ph_c0"] *= 1 + rng.normal(0.0, c0_sigma(parameters))
    return draws, parameters


def mim_range(cards):
    """MIM spread as the corner fits show it: the bank unit at ff_hot and ss_cold against tt."""
    ratios = [cards[corner, vdd]["c_bit0"] / cards["tt", vdd]["c_bit0"] for corner in ("ff_hot", "ss_cold") for vdd in SUPPLY]
    return min(ratios), max(ratios)


def c0_sigma(parameters):
    """C0 spread that moves the lag at the nominal codes by LAG_SIGMA_DEG."""
    units = sum(parameters[f"c_bit{bit}"] for bit in range(4) if (NOMINAL[1] >> bit) & 1)
    total = parameters["ph_c0"] + units
    pole = 2 * math.pi * TONE * parameters["ph_rfb"] * total
    per_share = math.degrees(pole / (1 + pole ** 2))
    return LAG_SIGMA_DEG / per_share * total / parameters["ph_c0"]


def trim_part(task):
    index, cards = task
    rng = np.random.default_rng([SEED, index])
    draws, parameters = part_parameters(cards, rng)
    folder = WORK / "trim_stats" / f"part{index:04d}"
    bench = ModelTester(parameters, draws["vdd"], TRIM_TEMP, folder)
    try:
        record = procedure.trim(bench, {"part": index, **draws})
    except (tester.SimulationError, ValueError) as error:
        return {"part": index, "draws": draws, "error": str(error)}
    for path in folder.glob("shot*"):
        path.unlink()
    folder.rmdir()
    return {"part": index, "draws": draws, "record": record}


def trim_stats(args):
    stem = f"trim_stats_{args.version}"
    title = f"Trim statistics on the model, {args.version}"
    made_by = ("Made by `make trim-stats` (model/records.py trim-stats) on the Verilog-A model, model/resmira.va, "
               "with trim/procedure.py run through a model tester.")
    try:
        cards = corner_cards()
        low, high = mim_range(cards)
        spice_environment(WORK / "trim_stats")
        tasks = [(index, cards) for index in range(args.parts)]
        with multiprocessing.Pool(args.cores) as pool:
            results = list(pool.imap(trim_part, tasks, chunksize=4))
    except (RecordError, tester.SimulationError, KeyError, ValueError, OSError) as error:
        failure_record(args, stem, title, made_by, error)
        raise RecordError(str(error)) from None

    rows = []
    for result in results:
        draws, record = result["draws"], result.get("record")
        row = {"part": result["part"], "process": round(draws["process"], 4), "vdd_v": round(draws["vdd"], 4),
               "film_pct": round(100 * draws["film"], 3), "mim_pct": round(100 * draws["mim"], 3)}
        if record is None:
            row.update({"status": "failed: " + result["error"], "gain_code": "", "phase_code": "", "gain_ohm": "",
                        "lag_deg": "", "gain_error_pct": "", "lag_error_deg": "", "spare_codes": "", "shots": ""})
        else:
            after = record["after"]
            row.update({"status": record["status"], "gain_code": record["codes"]["gain"],
                        "phase_code": record["codes"]["phase"], "gain_ohm": after["gain_ohm"],
                        "lag_deg": after["phase_lag_deg"],
                        "gain_error_pct": round(100 * (after["gain_ohm"] / GAIN - 1), 4),
                        "lag_error_deg": round(after["phase_lag_deg"] - LAG, 4),
                        "spare_codes": "" if record["spare_codes"] is None else record["spare_codes"],
                        "shots": len(record["shots"])})
        rows.append(row)

    count = len(rows)
    done = [row for row in rows if not row["status"].startswith("failed")]
    trimmed = [row for row in done if row["status"] == "trimmed"]
    gain_met = [row for row in done if abs(row["gain_error_pct"]) <= 100 * procedure.GAIN_WINDOW]
    phase_met = [row for row in done if abs(row["lag_error_deg"]) <= procedure.LAG_WINDOW]
    spare = [row for row in trimmed if row["spare_codes"] != "" and row["spare_codes"] >= 1]
    statuses = {}
    for row in rows:
        key = "failed" if row["status"].startswith("failed") else row["status"]
        statuses[key] = statuses.get(key, 0) + 1
    reasons = {}
    for row in rows:
        if row["status"].startswith("failed"):
            reason = re.sub(r"^failed: (shot\d+_g\d+_p\d+: )?", "", row["status"])
            reasons[reason] = reasons.get(reason, 0) + 1
    gain_codes = np.array([row["gain_code"] for row in done], dtype=int)
    phase_codes = np.array([row["phase_code"] for row in done], dtype=int)
    gain_errors = np.array([row["gain_error_pct"] for row in done], dtype=float)
    lag_errors = np.array([row["lag_error_deg"] for row in done], dtype=float)

    figure, axes = new_figure(2, 2)
    axes[0, 0].hist(gain_codes, bins=np.arange(-0.5, procedure.GAIN_CODES), color="C0")
    axes[0, 0].set_xlabel("gain code", fontsize="small")
    axes[0, 1].hist(phase_codes, bins=np.arange(-0.5, procedure.PHASE_CODES), color="C1")
    axes[0, 1].set_xlabel("phase code", fontsize="small")
    axes[1, 0].hist(gain_errors, bins=40, color="C0")
    axes[1, 0].set_xlabel("gain after trim (% from 1250 ohm)", fontsize="small")
    axes[1, 1].hist(lag_errors, bins=40, color="C1")
    axes[1, 1].set_xlabel("lag after trim (deg from 5.71)", fontsize="small")
    for axis, window in ((axes[1, 0], 100 * procedure.GAIN_WINDOW), (axes[1, 1], procedure.LAG_WINDOW)):
        for edge in (-window, window):
            axis.axvline(edge, color="C3", lw=0.8, ls="--")
    for axis in axes.flat:
        axis.set_ylabel("parts", fontsize="small")
    figure.suptitle(f"Model trims of {count} parts between the corners, 25 C", fontsize="medium")

    def share(part):
        return f"{len(part)} of {count} ({100 * len(part) / count:.1f}%)"

    def spread(values, digits):
        if len(values) == 0:
            return ["none"] * 4
        return [f"{np.mean(values):+.{digits}f}", f"{np.std(values):.{digits}f}", f"{np.min(values):+.{digits}f}",
                f"{np.max(values):+.{digits}f}"]

    groups = [(start, start + 7) for start in range(0, procedure.GAIN_CODES, 8)]
    tables = [
        markdown_table(["Residual after trim", "Mean", "Std", "Least", "Greatest"],
                       [["gain (%)", *spread(gain_errors, 3)], ["lag (deg)", *spread(lag_errors, 3)]]),
        markdown_table(["Gain codes", *[f"{a} to {b}" for a, b in groups]],
                       [["parts", *[int(np.sum((gain_codes >= a) & (gain_codes <= b))) for a, b in groups]]]),
        markdown_table(["Phase code", *[str(code) for code in range(procedure.PHASE_CODES)]],
                       [["parts", *[int(np.sum(phase_codes == code)) for code in range(procedure.PHASE_CODES)]]]),
    ]
    missed = [row for row in rows if row["status"] != "trimmed"]
    if missed:
        tables.append(markdown_table(
            ["Part", "Process", "Supply (V)", "Film (%)", "MIM (%)", "Status", "Codes", "Gain (ohm)", "Lag (deg)"],
            [[row["part"], f"{row['process']:+.2f}", f"{row['vdd_v']:.3f}", f"{row['film_pct']:+.1f}",
              f"{row['mim_pct']:+.1f}", row["status"], f"{row['gain_code']}, {row['phase_code']}", row["gain_ohm"],
              row["lag_deg"]] for row in missed[:12]]))
    paragraphs = [
        made_by + " Each shot of the model tester is an AC analysis at the tester's two tones (100 kHz and 400 kHz), "
        "so a shot holds no capture or extraction error and no large-signal effect. The procedure is the product's: "
        "the nominal shot, a shot with each code moved, the solved codes, the verify shot and its neighbour.",
        f"There are {count} parts, drawn with seed {SEED} and each from its own stream, all at {TRIM_TEMP:g} C, where "
        "production trims. Every draw is uniform between its ends, so the corners are as likely as the middle and the "
        "shares below describe coverage between the corners, not a production yield.",
        "The amplifier parameters come from the fits at tt, ss_cold and ff_hot at 25 C and both supply ends "
        f"({shown(FIT / 'corners')}): straight between the supply ends, then geometric from tt toward ss_cold or ff_hot "
        "along a process position from -1 to +1. Every resistor and capacitor comes from the tt fit instead, because "
        f"the film and MIM move on their own. The res_high_po film moves every model resistance together by up to "
        f"{100 * FILM:g}% either way. The MIM film moves every capacitance together from {100 * (low - 1):+.1f}% to "
        f"{100 * (high - 1):+.1f}%, the bank unit's change at ff_hot and ss_cold in the fits. The phase stage's Rin and "
        "Rfb move together, so their ratio holds.",
        "Mismatch is drawn at the size that the 30-sample runs of signoff/resmira.toml show (schematic, TIA extracted). "
        "Each ladder bit has its own error, "
        + ", ".join(f"{sigma:g}" for sigma in LADDER_SIGMA_LSB)
        + " LSB (1 sigma, bit 0 first), which gives a worst step error of about 0.25 LSB over 30 parts as the ladder "
        f"run did. A bank unit moves by {100 * BANK_UNIT_SIGMA:.3f}% (the kit's MIM figure for a 5.28 um unit). The "
        f"chain's gain moves by {100 * GAIN_SIGMA:g}% through the driver's feedback resistor, and C0 moves so that the "
        f"lag at the nominal codes moves by {LAG_SIGMA_DEG:g} degrees, as the 30-sample runs spread before trim.",
        f"Every part's draws, codes and residuals are in {stem}.csv.",
    ]
    verdicts = [
        f"Trimmed into both windows (gain {GAIN:g} ohm +/-{100 * procedure.GAIN_WINDOW:g}%, lag {LAG:g} "
        f"+/-{procedure.LAG_WINDOW:g} degrees): {share(trimmed)}.",
        f"Gain window met: {share(gain_met)}. Phase window met: {share(phase_met)}.",
        f"Of the {len(done)} parts whose every shot simulated, {len(trimmed)} trimmed into both windows.",
        "Status of every part: " + ", ".join(f"{name} {number}" for name, number in sorted(statuses.items())) + ".",
        f"Trimmed with a spare code each way: {share(spare)}.",
        *[f"Parts that failed with '{reason}': {number}." for reason, number in sorted(reasons.items())],
        f"Codes used: gain {gain_codes.min() if len(done) else 'none'} to {gain_codes.max() if len(done) else 'none'}, "
        f"phase {phase_codes.min() if len(done) else 'none'} to {phase_codes.max() if len(done) else 'none'}.",
    ]
    write_record(args, stem, title, paragraphs, tables, verdicts, rows, figure)
    for table in tables:
        print("\n".join(table))
    print("\n".join(verdicts))
    return len(trimmed) == count


RECORDS = {"pwm": pwm, "powerup": powerup, "trim-stats": trim_stats}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=RECORDS)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--parts", type=int, default=PARTS)
    args = parser.parse_args()
    if not OSDI.is_file():
        sys.exit(f"records: {shown(OSDI)} is missing: run make model")
    spice_environment(WORK)
    args.version = version()
    args.sources = sources()
    args.build = OSDI.read_bytes()
    start = clock.monotonic()
    try:
        passed = RECORDS[args.record](args)
    except RecordError as error:
        sys.exit(f"records: {args.record}: {error}")
    if OSDI.read_bytes() != args.build:
        sys.exit(f"records: {args.record}: {shown(OSDI)} changed during the run, so the record mixes two builds")
    print(f"{args.record}: {clock.monotonic() - start:.0f} s")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
