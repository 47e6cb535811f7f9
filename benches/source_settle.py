"""Settling of the TIA output after the kick, from the source_settle deck."""

import os
from pathlib import Path

import measure

KICK = 0.5e-6
TOLERANCE_V = 1e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, out = measure.extract.read_columns(folder / "settle.dat", 1)
    step, settle, ring = measure.kick_response(time, out, KICK, TOLERANCE_V)
    print(f"step_mv = {1e3 * step:.4g}")
    print(f"settle_ns = {1e9 * settle:.4g}")
    print(f"ring_mv = {1e3 * ring:.4g}")


if __name__ == "__main__":
    main()
