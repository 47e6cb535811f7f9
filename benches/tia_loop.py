"""Phase margin of the TIA loop alone, from the tia_loop deck's probe runs."""

import os
from pathlib import Path

import stability

CODES = (0, 34, 63)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {code: stability.margin(folder, f"tia_g{code}") for code in CODES}
    for code, (degrees, crossing) in results.items():
        print(f"pm_g{code}_deg = {degrees:.4g}")
        print(f"crossover_g{code}_mhz = {crossing / 1e6:.4g}")
    print(f"pm_deg = {min(degrees for degrees, _ in results.values()):.4g}")


if __name__ == "__main__":
    main()
