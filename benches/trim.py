"""Production trim at the point's own conditions, then gain, phase, spare codes and flatness."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from trim import procedure, tester  # noqa: E402

BAND = (20e3, 200e3)
# two whole decades, so the flatness band keeps the points of a 20 kHz to 200 kHz sweep
SWEEP = (20e3, 2e6)


def conditions():
    return {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in ("corner", "process", "vdd", "temp", "seed")}


def flatness_db(frequency, transfer, reference=tester.MAIN_TONE):
    """Largest deviation in the band from the gain at the reference tone."""
    level = 20 * np.log10(np.abs(transfer))
    at_reference = np.interp(np.log(reference), np.log(frequency), level)
    inside = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    return float(np.max(np.abs(level[inside] - at_reference)))


def write_sweep(path, frequency, transfer, gcode, pcode):
    lag = [tester.lag_deg(value) for value in transfer]
    np.savetxt(path, np.column_stack([frequency, np.abs(transfer), lag]), fmt="%.7g",
               header=f"gain code {gcode}, phase code {pcode}\nfrequency_hz transimpedance_ohm lag_deg")


def main():
    header, netlist, folder = tester.signoff_setup()
    bench = tester.Tester(header, netlist, folder / "trim")

    # datasheet curves before and after trim
    nominal = bench.sweep(*procedure.NOMINAL, *SWEEP)
    write_sweep(folder / "sweep_nominal.dat", *nominal, *procedure.NOMINAL)

    record = procedure.trim(bench, conditions())
    (folder / "trim_record.json").write_text(json.dumps(record, indent=1) + "\n")
    codes = record["codes"]["gain"], record["codes"]["phase"]
    frequency, transfer = bench.sweep(*codes, *SWEEP)
    write_sweep(folder / "sweep_trimmed.dat", frequency, transfer, *codes)

    after = record["after"]
    print(f"trim status: {record['status']}; codes gain {record['codes']['gain']}, phase {record['codes']['phase']}")
    for note in record["notes"]:
        print(f"trim note: {note}")
    print(f"gain_ohm = {after['gain_ohm']}")
    print(f"phase_lag_deg = {after['phase_lag_deg']}")
    print(f"flatness_db = {flatness_db(frequency, transfer):.4g}")
    # no spare code can be counted where a window was missed
    print(f"spare_codes = {record['spare_codes'] if record['spare_codes'] is not None else -1}")
    print(f"gain_code = {record['codes']['gain']}")
    print(f"phase_code = {record['codes']['phase']}")
    print(f"untrimmed_gain_ohm = {record['before']['gain_ohm']}")
    print(f"untrimmed_phase_lag_deg = {record['before']['phase_lag_deg']}")


if __name__ == "__main__":
    main()
