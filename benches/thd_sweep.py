"""THD against output amplitude at 1.62 V and each locked corner, recorded in runs/."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/resmira.toml"
LIMITS = ROOT / "signoff" / "resmira.limits.toml"
AMPLITUDES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
FULL_SCALE = 0.5
FIGURES = ("out_peak_v", "h2_dbc", "h3_dbc", "h4_dbc", "h5_dbc", "h6_dbc", "thd_dbc")
LINE = re.compile(r"^thd (\S+) (.*?): (.*)$")


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def locked():
    """The locked corners, and the thd row's limit and supply."""
    limits = tomllib.loads(LIMITS.read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "thd")
    return {corner["name"]: corner for corner in limits["corner"]}, row["max"], float(row["at"]["vdd"])


def parse(lines):
    """Figures by (corner, set amplitude) from the bench's own output lines."""
    found = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        settings = dict(re.findall(r"(\w+)=(\S+)", match[2]))
        figures = dict(re.findall(r"(\w+)=([^,\s]+)", match[3]))
        if "out_peak" in settings:
            found[match[1], float(settings["out_peak"])] = {name: float(figures[name]) for name in FIGURES if name in figures}
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--out", default="build/thd_sweep")
    args = parser.parse_args()

    corners, limit, vdd = locked()
    version = commit()
    command = ["signoff", "sim", CONFIG, "thd", "--corner", ",".join(corners), "--samples", "0",
               "--at", f"vdd={vdd:g}", "--at", "out_peak=" + ",".join(f"{value:g}" for value in AMPLITUDES),
               "-j", str(args.cores), "--out", args.out]
    print(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    found = parse(lines)

    # every point is recorded, a failed run as such
    rows, missing, over = [], [], []
    for corner, settings in corners.items():
        for amplitude in AMPLITUDES:
            figures = found.get((corner, amplitude))
            complete = figures is not None and all(name in figures for name in FIGURES)
            if not complete:
                missing.append(f"{corner} at {amplitude:g} V")
            elif amplitude <= FULL_SCALE and figures["thd_dbc"] > limit:
                over.append(f"{corner} at {amplitude:g} V")
            rows.append({"corner": corner, "process": settings["process"], "vdd_v": vdd, "temp_c": settings["temp"],
                         "out_peak_set_v": amplitude, **{name: (figures or {}).get(name, "") for name in FIGURES},
                         "status": "ok" if complete else "failed"})

    record = ROOT / "runs" / f"thd_sweep_{version}.csv"
    record.parent.mkdir(parents=True, exist_ok=True)
    with record.open("w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    passed = not missing and not over
    verdict = ("Every run finished, and THD is within the limit at every amplitude up to full scale." if passed else
               " ".join(part for part in (
                   f"No figures from: {', '.join(missing)}." if missing else "",
                   f"Over {limit:g} dBc at or below full scale: {', '.join(over)}." if over else "",
                   f"signoff sim exited with {done.returncode}." if missing and done.returncode else "") if part))
    header = "| Output (V peak, set) | " + " | ".join(f"{corner} THD (dBc)" for corner in corners) + " |"
    table = [header, "|" + "---|" * (len(corners) + 1)]
    for amplitude in AMPLITUDES:
        cells = []
        for corner in corners:
            figures = found.get((corner, amplitude), {})
            cells.append(f"{figures['thd_dbc']:.1f}" if "thd_dbc" in figures else "failed")
        table.append(f"| {amplitude:g} | " + " | ".join(cells) + " |")
    report = [f"# THD against output amplitude, {version}", "",
              f"Made by `make thd-sweep` (benches/thd_sweep.py): the thd bench at {vdd:g} V and each locked corner's",
              "process and temperature, every block extracted as signoff/resmira.toml lists them,",
              f"no mismatch samples. The specification's limit of {limit:g} dBc applies at full scale",
              f"({FULL_SCALE:g} V peak), so larger amplitudes are shown but not judged. Every figure of each point",
              f"is in {record.name}. A commit that ends in -dirty had changes not yet committed.", "",
              "    " + " ".join(command), "", *table, "", verdict, ""]
    record.with_suffix(".md").write_text("\n".join(report))
    if missing:
        print("\n".join(lines[-20:]), file=sys.stderr)
    print("\n".join(table))
    print(verdict)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
