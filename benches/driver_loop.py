"""Phase margin of the driver's loop alone, from driver_loop's probe runs."""

import os
from pathlib import Path

import stability


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    degrees, crossing = stability.margin(folder, "drv")
    print(f"pm_deg = {degrees:.4g}")
    print(f"crossover_mhz = {crossing / 1e6:.4g}")


if __name__ == "__main__":
    main()
