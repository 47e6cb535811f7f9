"""Settling of the TIA output after the kick, from the source_settle deck."""

import os
from pathlib import Path

import numpy as np

import measure

KICK = 0.5e-6
TOLERANCE_V = 1e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, out = measure.extract.read_columns(folder / "settle.dat", 1)
    after = time >= KICK
    time, out = time[after], out[after]
    final = out[-1]
    settled = measure.settling_time(time, out, TOLERANCE_V / abs(final))
    tail = out[time >= time[-1] - 0.2 * (time[-1] - KICK)]
    print(f"step_mv = {1e3 * (np.max(np.abs(out - final))):.4g}")
    print(f"settle_ns = {1e9 * (settled - KICK):.4g}")
    print(f"ring_mv = {1e3 * (np.max(tail) - np.min(tail)):.4g}")


if __name__ == "__main__":
    main()
