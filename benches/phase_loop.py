"""Phase margin of the phase stage alone, from the Tian probe runs at bank codes 0, 7 and 15."""

import os
from pathlib import Path

import stability
from tia_loop import worst

CODES = (0, 7, 15)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {code: stability.margin(folder, f"p{code}") for code in CODES}
    for code, (degrees, crossing) in results.items():
        print(f"pm_p{code}_deg = {degrees:.4g}")
        print(f"crossover_p{code}_mhz = {crossing / 1e6:.4g}")
    code = worst(results)
    print(f"worst: bank code {code}")
    print(f"pm_deg = {results[code][0]:.4g}")


if __name__ == "__main__":
    main()
