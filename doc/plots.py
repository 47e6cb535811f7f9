"""Datasheet figures, drawn from a sign-off run's folder and the records in runs/."""

import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}
SIZE_IN, DPI = (6.0, 4.0), 100


class MissingInput(RuntimeError):
    """A file that a figure is drawn from is not there or holds no usable data."""


def columns(path, count, made_by):
    """A text table of numbers, '#' lines skipped, with at least two rows."""
    if not path.is_file():
        raise MissingInput(f"{path} is missing (made by {made_by})")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MissingInput(f"{path} can't be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise MissingInput(f"{path} does not hold {count} finite columns over two rows or more")
    return data


def new_figure(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    axes.grid(True, which="both", alpha=0.4)
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    return figure, axes


def shown(path):
    path = Path(path).absolute()
    return str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


def save(figure, axes, path, source, fontsize="small"):
    axes.legend(fontsize=fontsize)
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Source": shown(source)})
    plt.close(figure)
    print(f"wrote {shown(path)}")


# trim bench sweeps at each corner's own conditions

def trim_sweep(args, column, title, ylabel, name):
    sweeps = {}
    for corner in CORNERS:
        for stage in ("nominal", "trimmed"):
            path = args.run / "spec" / "trim" / corner / f"sweep_{stage}.dat"
            sweeps[corner, stage] = columns(path, 3, "benches/trim.py")

    figure, axes = new_figure(title, "frequency (Hz)", ylabel)
    for corner in CORNERS:
        for stage, style, label in (("nominal", "--", "nominal codes"), ("trimmed", "-", "trimmed")):
            data = sweeps[corner, stage]
            axes.semilogx(data[:, 0], data[:, column], style, color=COLOURS[corner], label=f"{corner}, {label}")
    save(figure, axes, args.out / name, args.run / "spec" / "trim")


def transimpedance(args):
    trim_sweep(args, 1, "Transimpedance with the bench coil", "transimpedance (ohm)", "transimpedance.png")


def phase_lag(args):
    trim_sweep(args, 2, "Phase lag with the bench coil", "lag behind inversion (deg)", "phase_lag.png")


def noise_density(args):
    spectra = {corner: columns(args.run / "spec" / "noise" / corner / "noise_density.dat", 2, "benches/noise.sp")
               for corner in CORNERS}
    figure, axes = new_figure("Output noise density with the bench coil", "frequency (Hz)", "output noise (nV/rtHz)")
    for corner, data in spectra.items():
        axes.loglog(data[:, 0], data[:, 1] * 1e9, color=COLOURS[corner], label=corner)
    save(figure, axes, args.out / "noise_density.png", args.run / "spec" / "noise")


def newest_record(pattern, made_by):
    """The record in runs/ whose commit comes latest in this branch's history."""
    found = sorted((ROOT / "runs").glob(pattern))
    if not found:
        raise MissingInput(f"runs/ holds no {pattern} (made by {made_by})")
    history = subprocess.run(["git", "rev-list", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.split()

    def age(path):
        commit = path.stem.rsplit("_", 1)[-1].removesuffix("-dirty")
        return next((n for n, full in enumerate(history) if full.startswith(commit)), len(history))

    return min(found, key=age)


def thd_amplitude(args):
    path = args.thd_sweep or newest_record("thd_sweep_*.csv", "make thd-sweep")
    if not path.is_file():
        raise MissingInput(f"{path} is missing (made by make thd-sweep)")
    rows = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    sweeps = {}
    for corner in CORNERS:
        done = np.sort(rows[(rows["corner"] == corner) & (rows["status"] == "ok")], order="out_peak_set_v")
        if done.size < 2:
            raise MissingInput(f"{path} has fewer than two finished points at {corner}")
        sweeps[corner] = done

    figure, axes = new_figure("THD at 100 kHz, 1.62 V supply", "output amplitude (V peak)", "THD (dBc)")
    for corner, done in sweeps.items():
        axes.plot(done["out_peak_v"], done["thd_dbc"], "o-", color=COLOURS[corner], label=corner)
    save(figure, axes, args.out / "thd_amplitude.png", path)


def trim_codes(args):
    folder = args.run / "spec" / "trim"
    records = sorted(folder.glob("*/trim_record.json"))
    if not records:
        raise MissingInput(f"{folder} holds no trim_record.json (made by benches/trim.py)")
    groups = {}
    for path in records:
        record = json.loads(path.read_text())
        conditions = record["conditions"]
        key = (conditions["corner"], float(conditions["temp"]), float(conditions["vdd"]), bool(conditions["seed"]))
        groups.setdefault(key, []).append((record["codes"]["gain"], record["codes"]["phase"]))

    # the axes span every code, so the spare codes at each end show
    figure, axes = new_figure("Trimmed codes", "gain code", "phase code")
    markers = "osD^v<>ph*"
    for n, ((corner, temp, vdd, sampled), codes) in enumerate(sorted(groups.items())):
        gain, phase = np.array(codes).T
        count = f", {len(codes)} mismatch samples" if sampled else ""
        axes.plot(gain, phase, markers[n % len(markers)], color=COLOURS.get(corner, "k"), fillstyle="none",
                  linestyle="none", label=f"{corner}, {temp:g} C, {vdd:g} V{count}")
    axes.set_xlim(-1, 64)
    axes.set_ylim(-0.5, 15.5)
    save(figure, axes, args.out / "trim_codes.png", folder, "x-small")


def record_rows(pattern, made_by):
    path = newest_record(pattern, made_by)
    rows = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    if rows.size < 2:
        raise MissingInput(f"{path} holds fewer than two rows")
    return path, rows


def pwm_spectrum(args):
    path, rows = record_rows("pwm_*.csv", "make pwm")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, layout="constrained", sharex=True)
    upper.loglog(rows["frequency_hz"], np.abs(rows["ideal_output_v"]) * 1e3, "s", fillstyle="none", color="C7",
                 label="ideal trimmed response")
    upper.loglog(rows["frequency_hz"], np.abs(rows["output_v"]) * 1e3, ".", color="C0", label="model")
    upper.set_ylabel("output (mV peak)")
    upper.set_title("20 kHz PWM ripple on the model, tt")
    band = rows["in_band"] == 1
    lower.semilogx(rows["frequency_hz"][band], rows["gain_error_pct"][band], "o-", color="C0", label="gain error (%)")
    lower.semilogx(rows["frequency_hz"][band], rows["phase_error_deg"][band], "s--", color="C1",
                   label="phase error (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("error, 20 to 200 kHz")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.4)
    upper.legend(fontsize="small")
    save(figure, lower, args.out / "pwm_spectrum.png", path)


def powerup(args):
    path, rows = record_rows("powerup_*.csv", "make powerup")
    series = {name: rows[rows["series"] == name] for name in ("transimpedance_ohm", "out_transistors_v", "out_model_v")}
    for name, part in series.items():
        if part.size < 2:
            raise MissingInput(f"{path} has no {name} series")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, layout="constrained")
    part = series["transimpedance_ohm"]
    upper.plot(part["time_s"] * 1e3, part["value"], color="C0", label="model, tt")
    upper.set_xlabel("time from the start of the supply ramp (ms)")
    upper.set_ylabel("transimpedance (ohm)")
    upper.set_title("Power-up with a full-scale 100 kHz primary current")
    for name, style, label in (("out_transistors_v", "-", "transistors"), ("out_model_v", "--", "model")):
        part = series[name]
        lower.plot(part["time_s"] * 1e6, part["value"], style, label=label)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("out (V), first 100 us")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.4)
    upper.legend(fontsize="small")
    save(figure, lower, args.out / "powerup.png", path)


def trim_statistics(args):
    path = newest_record("trim_stats_*.csv", "make trim-stats")
    with path.open(newline="") as handle:
        parts = list(csv.DictReader(handle))
    trimmed = [part for part in parts if part["status"] == "trimmed"]
    if len(trimmed) < 2:
        raise MissingInput(f"{path} holds fewer than two trimmed parts")
    done = {name: np.array([float(part[name]) for part in trimmed])
            for name in ("gain_code", "phase_code", "gain_error_pct", "lag_error_deg")}
    figure, (codes, residuals) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, layout="constrained")
    codes.hist2d(done["gain_code"], done["phase_code"], bins=[np.arange(-0.5, 64), np.arange(-0.5, 16)], cmin=1,
                 cmap="viridis")
    codes.set_xlabel("gain code")
    codes.set_ylabel("phase code")
    codes.set_title(f"Codes, {len(trimmed)} of {len(parts)} parts trimmed")
    residuals.plot(done["gain_error_pct"], done["lag_error_deg"], ".", markersize=2, color="C0", label="after trim")
    residuals.add_patch(plt.Rectangle((-0.5, -0.3), 1.0, 0.6, fill=False, color="C3", label="windows"))
    residuals.set_xlabel("gain error (%)")
    residuals.set_ylabel("lag error (deg)")
    residuals.set_title("Residuals")
    for axes in (codes, residuals):
        axes.grid(True, alpha=0.4)
    save(figure, residuals, args.out / "trim_statistics.png", path, "x-small")


FIGURES = {
    "transimpedance": transimpedance,
    "phase_lag": phase_lag,
    "noise_density": noise_density,
    "thd_amplitude": thd_amplitude,
    "trim_codes": trim_codes,
    "pwm_spectrum": pwm_spectrum,
    "powerup": powerup,
    "trim_statistics": trim_statistics,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"any of {', '.join(FIGURES)}; all by default")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "resmira",
                        help="a sign-off run's folder, or one that 'signoff sim --out' wrote")
    parser.add_argument("--thd-sweep", type=Path, help="a runs/thd_sweep_*.csv record; the newest commit's by default")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    unknown = [name for name in args.figures if name not in FIGURES]
    if unknown:
        parser.error(f"no figure named {', '.join(unknown)}")
    if not args.run.is_dir():
        sys.exit(f"plots: {args.run} is missing (made by signoff run signoff/resmira.toml)")
    args.out.mkdir(parents=True, exist_ok=True)

    failed = []
    for name in args.figures or FIGURES:
        try:
            FIGURES[name](args)
        except MissingInput as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"plots: not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main()
