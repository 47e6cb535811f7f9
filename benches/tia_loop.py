"""Phase margin of the TIA loop alone, from the Tian probe runs of each source named on the command line."""

import os
import sys
from pathlib import Path

import stability

CODES = (0, 34, 63)


def worst(results):
    """The case with the least margin, from a mapping of case to (margin, crossing)."""
    return min(results, key=lambda case: results[case][0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sources = sys.argv[1:] or ["100"]
    results = {(source, code): stability.margin(folder, f"{source}_g{code}") for source in sources for code in CODES}
    for (source, code), (degrees, crossing) in results.items():
        case = f"{source}_g{code}" if len(sources) > 1 else f"g{code}"
        print(f"pm_{case}_deg = {degrees:.4g}")
        print(f"crossover_{case}_mhz = {crossing / 1e6:.4g}")
    source, code = worst(results)
    print(f"worst: source {source}, gain code {code}")
    print(f"pm_deg = {results[source, code][0]:.4g}")


if __name__ == "__main__":
    main()
