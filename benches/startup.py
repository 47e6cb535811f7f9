"""Bias settling after the supply ramp: every output within 1% of its final current."""

import os
from pathlib import Path

import measure

TOLERANCE = 0.01
OUTPUTS = ("ib_tia", "ib_ph", "ib_drv")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, *currents = measure.extract.read_columns(folder / "startup.dat", len(OUTPUTS))
    settled = []
    for name, current in zip(OUTPUTS, currents):
        settled.append(measure.settling_time(time, current, TOLERANCE))
        print(f"{name}_ua = {current[-1] * 1e6:.4g}")
    # counted from the start of the ramp, which includes the ramp itself
    print(f"bias_us = {max(settled) * 1e6:.4g}")


if __name__ == "__main__":
    main()
