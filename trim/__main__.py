"""Trim one simulated part at a corner and print its trim record: python3 -m trim [--corner tt]."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import procedure, tester

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss": ("ss", 1.62, -40),
    "ff": ("ff", 1.98, 105),
}
CELLS = ("bias", "vmid", "tia", "phase")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description=__doc__.split(":")[0])
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--netlists", default=tester.ROOT / "build" / "xschem", type=Path)
    parser.add_argument("--folder", default=tester.ROOT / "build" / "trim", type=Path)
    args = parser.parse_args(argv)

    process, vdd, temp = CORNERS[args.corner]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    missing = [cell for cell in CELLS if not (args.netlists / f"{cell}.spice").is_file()]
    if not library.is_file() or missing:
        sys.exit(f"missing: {library if not library.is_file() else ', '.join(missing) + ' netlists; run make netlists'}")

    # one file of cells, and the start-up file that signoff would write
    args.folder.mkdir(parents=True, exist_ok=True)
    netlist = args.folder / "cells.spice"
    netlist.write_text("\n".join((args.netlists / f"{cell}.spice").read_text() for cell in CELLS))
    (args.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(args.folder)
    header = f'.lib "{library}" {process}\n.temp {temp}\n.param vdd={vdd}\n'

    bench = tester.Tester(header, netlist, args.folder / args.corner)
    record = procedure.trim(bench, {"corner": args.corner, "process": process, "vdd": vdd, "temp": temp})
    print(json.dumps(record, indent=1))
    return 0 if record["status"] == "trimmed" else 1


if __name__ == "__main__":
    sys.exit(main())
