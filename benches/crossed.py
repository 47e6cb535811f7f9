"""Crossed corners: the shortest benches at each corner of benches/crossed.toml, recorded in runs/."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossed.toml"
BENCHES = ["startup", "stability", "thd", "trim"]
ROW = re.compile(r"^row (\S+), (.*)$")


def crossed_corners():
    """The corners that crossed.toml adds to the locked ones."""
    return [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def run(corner, cores, config=CONFIG, benches=BENCHES, rows=True):
    """One corner's benches: the output lines, and whether every run and every row passed."""
    out = f"build/{config.stem}/{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", corner,
               "--samples", "0", "-j", str(cores), "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    verdicts = [match[2] for line in lines if (match := ROW.match(line))]
    met = all(verdict.startswith("met") for verdict in verdicts) and (bool(verdicts) or not rows)
    return lines, done.returncode == 0 and met


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--record", default=str(ROOT / "runs" / "crossed.md"))
    args = parser.parse_args()

    report = ["Crossed corners", "===============", "",
              f"Made by ``make crossed`` (benches/crossed.py) at {commit()}, with every block",
              "extracted as signoff/resmira.toml lists them.",
              f"Benches: {', '.join(BENCHES)}; no mismatch samples. Each line is the sign-off",
              "command's own output.", ""]
    failed = []
    for corner in crossed_corners():
        lines, passed = run(corner, args.cores)
        report += [corner, "-" * len(corner), "", "::", ""]
        report += [f"   {line}" for line in lines if line.strip()] + [""]
        if not passed:
            failed.append(corner)
        print(f"{corner}: {'every row met' if passed else 'a row missed or a run failed'}")
    report += ["Every row met at every crossed corner." if not failed else
               f"Missed or failed at: {', '.join(failed)}.", ""]
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text("\n".join(report))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
