"""THD over five harmonics at the deck's output amplitude, fitted over whole cycles."""

import os
from pathlib import Path

import numpy as np

import measure

TONE = 100e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fit, _ = measure.harmonics(folder / "thd.dat", TONE, order=2)
    phasors = [fit.phasors[TONE * n] for n in range(1, 7)]
    print(f"out_peak_v = {abs(phasors[0]):.4g}")
    for n, phasor in enumerate(phasors[1:], start=2):
        print(f"h{n}_dbc = {20 * np.log10(abs(phasor) / abs(phasors[0])):.4g}")
    print(f"thd_dbc = {20 * np.log10(measure.thd(phasors)):.4g}")


if __name__ == "__main__":
    main()
