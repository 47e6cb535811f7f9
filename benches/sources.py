"""Sources beyond the source_stability row, recorded in runs/ whether they pass or not."""

import argparse
import sys
from pathlib import Path

import crossed

ROOT = crossed.ROOT
CONFIG = ROOT / "benches" / "sources.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=2)
    args = parser.parse_args()

    commit = crossed.commit()
    report = ["Sources beyond the row", "======================", "",
              f"Made by ``make sources`` (benches/sources.py) at {commit}, with the TIA extracted as",
              "signoff/resmira.toml lists it. source_wide is the Tian probe of the TIA alone with",
              "coils of 470 pF and 1 nF at gain codes 0, 34 and 63, at every corner; source_settle",
              "kicks the TIA with its input open by 1 pC at inn, at tt. Neither gates CI. Each line",
              "is the sign-off command's own output.", ""]
    failed = []
    for corner in CORNERS:
        benches = ["source_wide", "source_settle"] if corner == "tt" else ["source_wide"]
        lines, passed = crossed.run(corner, args.cores, CONFIG, benches, rows=False)
        report += [corner, "-" * len(corner), "", "::", ""]
        report += [f"   {line}" for line in lines if line.strip()] + [""]
        if not passed:
            failed.append(corner)
        print(f"{corner}: {'every run gave its figures' if passed else 'a run failed'}")
    report += ["Every run gave its figures." if not failed else f"A run failed at: {', '.join(failed)}.", ""]
    record = ROOT / "runs" / f"sources_{commit}.md"
    record.write_text("\n".join(report))
    print(f"recorded in {record.relative_to(ROOT)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
