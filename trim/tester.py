"""Simulated production tester: tones into the primary through the bench coil, captures at out."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import extract

ROOT = Path(__file__).absolute().parent.parent
TURNS = 1000

# test tones in the primary (A peak); together they stay below full scale at the output
TONES = {100e3: 0.2, 400e3: 0.1}
MAIN_TONE = 100e3

# the coil loop rings after the first edge, so fit five cycles from 20 us on
START = 20e-6
CYCLES = 5
STEP = 10e-9
# Capped at 50 ns, a shot took a third to a quarter of the CPU that a 10 ns cap took, for
# the same 100 kHz gain within 0.0001% and lag within 0.001 degree at tt, ss_cold and ff_hot.
MAX_STEP = 50e-9

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|"
                    r"no such vector|unable to open|undefined parameter|could not find a valid modelname")


class SimulationError(RuntimeError):
    """ngspice failed, so no figure may be taken from this run."""


@dataclasses.dataclass
class Response:
    """Transimpedance phasors H = V(out) / (I_p / 1000), by tone."""

    gcode: int
    pcode: int
    transfer: dict
    residual_pct: float = 0.0

    def gain(self, tone=MAIN_TONE):
        return abs(self.transfer[tone])

    def lag(self, tone=MAIN_TONE):
        """Phase lag behind inversion, degrees."""
        return lag_deg(self.transfer[tone])


def lag_deg(transfer):
    lag = 180.0 - np.degrees(np.angle(transfer))
    return float((lag + 180.0) % 360.0 - 180.0)


class Tester:
    """Writes and runs one ngspice deck per shot, in its own folder."""

    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0

    def _deck(self, name, body):
        includes = [f'.include "{self.netlist}"'] + [f'.include "{ROOT / part}"' for part in
                                                      ("benches/coil.spice", "benches/fixture.spice", "spice/resmira.spice")]
        text = "\n".join([f"* {name}", self.header.rstrip(), *includes, body, ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def _run(self, deck):
        log = deck.with_suffix(".log")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0 or (match := ERRORS.search(text)):
            what = match[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
            raise SimulationError(f"ngspice failed on {deck}: {what}; see {log}")
        return text

    @staticmethod
    def _fixture(gcode, pcode):
        if not (0 <= gcode <= 63 and 0 <= pcode <= 15):
            raise ValueError(f"codes out of range: gain {gcode}, phase {pcode}")
        return "\n".join([
            f".param gcode={int(gcode)} pcode={int(pcode)}",
            "vsup vsup 0 {vdd}",
            "rsup vsup vdd 0.5",
            "xcoil pri iin benchcoil",
            "xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira",
            "cadc out 0 2p",
        ])

    def shot(self, gcode, pcode):
        """One capture with the test tones, starting at a zero crossing of both."""
        self.count += 1
        name = f"shot{self.count}_g{gcode}_p{pcode}"
        sources = [f"ipri{n} 0 pa sin(0 {amplitude} {tone:g} 0 0 0)" for n, (tone, amplitude) in enumerate(TONES.items())]
        stop = START + CYCLES / min(TONES) + 2e-6
        body = "\n".join([
            self._fixture(gcode, pcode), *sources,
            "vpri pa pri 0",
            ".options reltol=1e-4",
            f".tran {STEP:g} {stop:g} 0 {MAX_STEP:g}",
            ".control", "run", f"linearize v(out) i(vpri)", f"wrdata {name}.dat v(out) i(vpri)", ".endc",
        ])
        self._run(self._deck(name, body))
        time, out, primary = extract.read_columns(self.folder / f"{name}.dat", 2)
        fit_out = extract.fit_tones(time, out, list(TONES), START, CYCLES)
        fit_in = extract.fit_tones(time, primary, list(TONES), START, CYCLES)
        transfer = {tone: fit_out.phasors[tone] / (fit_in.phasors[tone] / TURNS) for tone in TONES}
        (self.folder / f"{name}.dat").unlink()
        residual = 100 * fit_out.residual_rms / max(abs(fit_out.phasors[tone]) for tone in TONES)
        return Response(gcode, pcode, transfer, residual)

    def sweep(self, gcode, pcode, start=20e3, stop=200e3, points=20):
        """AC transimpedance over frequency, with 1 A in the primary."""
        self.count += 1
        name = f"sweep{self.count}_g{gcode}_p{pcode}"
        body = "\n".join([
            self._fixture(gcode, pcode),
            "ipri 0 pri dc 0 ac 1",
            f".ac dec {points} {start:g} {stop:g}",
            ".control", "run", f"wrdata {name}.dat v(out)", ".endc",
        ])
        self._run(self._deck(name, body))
        table = np.loadtxt(self.folder / f"{name}.dat", ndmin=2)
        if table.shape[1] != 3:
            raise SimulationError(f"{name}.dat has {table.shape[1]} columns, not 3")
        return table[:, 0], (table[:, 1] + 1j * table[:, 2]) * TURNS


def signoff_setup(folder=None):
    """Header and netlist that the sign-off command hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(folder or os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: this script runs as a sign-off command bench") from None
    return header, netlist, folder


def with_temperature(header, temp):
    """The header with its .temp line replaced."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
    if count != 1:
        raise ValueError(f"the header has {count} .temp lines, not one")
    return text
