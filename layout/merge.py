"""Merge the parallel fingers of an extracted netlist into one device each, keeping every
node's junction area and perimeter."""

import re
import sys
from collections import OrderedDict

# Magic's own merge puts a shared diffusion's whole area on one merged device, which
# loaded d2 with 1450 um2 in place of 384, so the fingers are merged here instead.
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def merge(lines):
    """The netlist with each group of parallel MOSFET fingers as one device with m and mult."""
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if not (fields and fields[0][0] in "Xx" and any(MOS.match(field) for field in fields)):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.lower().split("=", 1) for field in fields[6:])
        if set(params) - {"ad", "as", "pd", "ps", "w", "l"}:
            raise ValueError(f"unexpected parameters in: {line.strip()}")
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{part: 0.0 for part in SWAPPED}}
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        for part in SWAPPED:
            group[SWAPPED[part] if flipped else part] += number(params[part])
        group["count"] += 1

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        count = group["count"]
        areas = " ".join(f"{part}={group[part] / count:.6g}" for part in ("ad", "pd", "as", "ps"))
        text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {areas} "
                    f"w={width} l={length} mult={count} m={count}\n")
    return text


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    with open(target, "w") as handle:
        handle.writelines(merge(lines))


if __name__ == "__main__":
    main()
