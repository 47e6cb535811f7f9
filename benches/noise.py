"""Each block's share of the integrated output noise, from ngspice's per-device totals."""

import math
import os
import re
from pathlib import Path

import measure

# first match wins; the vmid_tia section is added from the run's netlist
BLOCKS = {
    "tia": r"\.xdut\.xcore\.xtia\.",
    "phase": r"\.xdut\.xcore\.xphase\.",
    "driver": r"\.xdut\.xcore\.xdriver\.",
    "vmid": r"\.xdut\.xcore\.xvmid\.",
    "bias": r"\.xdut\.xcore\.xbias\.",
    "coil": r"\.xcoil\.",
}


def string_resistors(netlist):
    """The vmid cell's resistors on the 30 Mohm section (nets tia1 to tia49 and vmid_tia),
    by instance name, drawn or not."""
    body = re.search(r"(?ms)^\.subckt vmid .*?^\.ends", netlist)
    if not body:
        raise measure.MeasureError("the run's netlist has no vmid cell")
    names = []
    for line in body[0].splitlines():
        fields = line.lower().split()
        if len(fields) > 3 and fields[0][0] == "x" and "res_" in line.lower() \
                and any(re.fullmatch(r"tia\d+|vmid_tia", node) for node in fields[1:3]):
            names.append(fields[0])
    return names


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    string = "|".join(re.escape(name) for name in string_resistors((folder / "cells.spice").read_text()))
    blocks = {"vmid_tia": rf"\.xdut\.xcore\.xvmid\.(?:{string})\.", **BLOCKS}
    text = (folder / "noise_parts.txt").read_text()
    found = dict(re.findall(r"(?m)^onoise_total[._](\S+) = (\S+)$", text))
    # ngspice follows each device's total with its parts (r1_thermal, m1.id): keep the totals
    parts = {name: float(value) for name, value in found.items()
             if not any(name[:cut] in found for cut in range(1, len(name)) if name[cut] in "._")}
    total = re.search(r"(?m)^onoise_total = (\S+)$", text)
    if not parts or not total:
        raise measure.MeasureError("noise_parts.txt holds no per-device noise")
    total = float(total[1])
    squares = {block: 0.0 for block in blocks}
    squares["bench"] = 0.0
    for name, value in parts.items():
        block = next((block for block, pattern in blocks.items() if re.search(pattern, "." + name)), "bench")
        squares[block] += value ** 2
    for block, square in squares.items():
        print(f"noise_{block}_uv = {math.sqrt(square) * 1e6:.4g}")
    # every device's total, squared and summed, must give the total
    print(f"noise_sum_check = {math.sqrt(sum(squares.values())) / total:.4g}")


if __name__ == "__main__":
    main()
