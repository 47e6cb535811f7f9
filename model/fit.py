"""Model bench: block simulations give the model's parameters, then model against transistors."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))
from trim import extract, procedure, tester  # noqa: E402

OSDI = ROOT / "build" / "model" / "resmira.osdi"
TONE = 100e3
LADDER_FREQUENCY = 10e3
AA_FREQUENCY = 1e6
GAIN_CODES = 64
PHASE_CODES = 16

# kit resistors between two nodes of a cell, read from the cell's netlist: (cell, node, node)
NETWORKS = {"ph_rin": ("phase", "cin", "vg"), "ph_rfb": ("phase", "vg", "fb"),
            "dr_rin": ("driver", "in", "vg"), "r_aa": ("driver", "drv", "out")}
NETWORK_V = 0.05
KIT_RESISTOR = re.compile(r"(?i)^(x\S*)\s+(.+?)\s+(sky130_fd_pr__res_\w+)(\s.*)?$")

# each amplifier's output and feedback return on resmira_core, with an ammeter between them
AMPLIFIERS = {"tia": ("tia_out", "tia_fb"), "ph": ("ph_out", "ph_fb"), "dr": ("drv", "drv_fb")}
PROBED_CORE = ("x1 vdd 0 iin tia_out tia_fb ph_out ph_fb drv drv_fb out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 "
               "ib_tia ib_tia ib_ph ib_ph ib_drv ib_drv resmira_core")
PROBED_NODES = ("v(tia_out) v(iin) v(x1.vmid_tia) i(vsense_tia) v(ph_out) v(x1.xphase.vg) v(x1.vmid) i(vsense_ph) "
                "v(drv) v(x1.xdriver.vg) i(vsense_dr) v(out)")
# two-pole fits are checked over this band
FIT_CHECK = (10e3, 10e6)

# TIA input held: a farad-scale capacitor keeps its output at AC ground down to 1 Hz
HOLD_F = 1e6

# clipping: the TIA's output against its own current, out to the overload's peak
CLIP_STEP_A = 50e-6
# a virtual ground this far off means the loop is open
CLIPPED_V = 0.1

# the TIA starved at power-up: supply ramp and run
STARVED_RAMP = 10e-6
STARVED_RUN = 50e-6
STARVED_STEP = 20e-9

# amplifier slew: the driver as drawn, a step of this size either way about mid-rail
SLEW_STEP_V = 0.5
SLEW_EDGE = 1e-9
SLEW_HOLD = 2e-6

# overload: three cycles of 100 kHz at five times full scale through the bench coil; a
# second source starts in antiphase at the end, so the burst stops at a zero crossing
OVERLOAD_A = 2.0
OVERLOAD_STOP = 30e-6
OVERLOAD_RUN = 150e-6
SETTLED_V = 20e-3
INPUT_RANGE_V = 20e-3
C_ADC = 2e-12

# noise bands for the TIA's white and flicker parts
BANDS = ((20e3, 100e3), (100e3, 1e6))

CORE = ("x1 vdd 0 iin tia_out tia_out ph_out ph_out drv drv out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 "
        "ib_tia ib_tia ib_ph ib_ph ib_drv ib_drv resmira_core")
CHIP = "nchip vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 chip"
OPERATING_POINT_LOST = re.compile(r"(?i)source stepping failed|transient op started")


class Bench(tester.Tester):
    """Transistor decks through the sign-off header and netlist, model decks with the OSDI file."""

    def __init__(self, header, netlist, folder):
        super().__init__(header, netlist, folder)
        self.temp = float(re.search(r"(?im)^\.temp\s+(\S+)", header)[1])
        self.vdd = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)[1])

    def transistors(self, name, body):
        # the fixture's pins need codes, wanted or not
        if not body.startswith(".param gcode="):
            body = codes_line(*procedure.NOMINAL) + "\n" + body
        return self._run(self._deck(name, body))

    def model(self, name, card, body):
        path = self.folder / f"{name}.sp"
        path.write_text(model_deck(name, f".temp {self.temp:g}\n.param vdd={self.vdd:g}", card, body))
        return checked(name, self._run(path))


def model_deck(name, header, card, body):
    """A model deck: conditions, trim fixture, parameter card and the coil around body."""
    if ".control\n" not in body:
        raise ValueError(f"{name}: a model deck needs a .control block")
    # load the model before the netlist is read
    body = body.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    return "\n".join([f"* {name}", header, f'.include "{ROOT / "benches" / "fixture.spice"}"', card,
                      ".model coil resmira_coil", body, ".end", ""])


def checked(name, text):
    """A model run's log, unless ngspice lost the operating point.

    ngspice falls back to a short transient when Newton fails, which leaves the slow
    references near 0 V and gives a wrong operating point without an error.
    """
    if OPERATING_POINT_LOST.search(text):
        raise tester.SimulationError(f"{name}: no DC operating point, ngspice fell back to a transient op")
    return text


def supply_lines(ramp=None):
    """The supply through 0.5 ohm, steady or ramped from 0 V over ramp seconds."""
    source = f"pwl(0 0 {ramp:g} {{vdd}})" if ramp else "{vdd}"
    return [f"vsup vsup 0 {source}", "rsup vsup vdd 0.5"]


def codes_line(gcode, pcode):
    return f".param gcode={gcode} pcode={pcode}"


def echoed(text, tag, count):
    """Lines 'tag index real imag' that a deck echoed, as complex numbers by index."""
    found = {int(index): complex(float(real), float(imag))
             for index, real, imag in re.findall(rf"(?m)^{tag} (\d+) (\S+) (\S+)\s*$", text)}
    if sorted(found) != list(range(count)):
        raise tester.SimulationError(f"expected {count} '{tag}' lines, found {len(found)}")
    return np.array([found[index] for index in range(count)])


def table(path, columns):
    frequency, *vectors = extract.read_columns(path, columns, parts=2)
    return frequency, vectors


def bits(code, count):
    return np.array([(code >> bit) & 1 for bit in range(count)], dtype=float)


def binary_fit(values, count, base=True):
    """Least-squares base and bit weights of a binary-weighted table; worst residual."""
    codes = range(len(values))
    rows = np.array([np.concatenate(([1.0] if base else [], bits(code, count))) for code in codes])
    weights, *_ = np.linalg.lstsq(rows, values, rcond=None)
    residual = np.max(np.abs(rows @ weights - values))
    return weights, residual


def two_pole(frequency, gain):
    """A0, dominant and second pole of an amplifier from its measured open-loop gain.

    A0 is the gain at the lowest frequency, the dominant pole puts the gain right at the
    tone, where the TIA's input impedance takes its share of the coil current, and the
    second pole is fitted to the phase from 1 MHz up to a gain of 3. Between 1 and 20 kHz
    the amplifiers have a doublet that two poles can't follow.
    """
    a0 = abs(gain[0])
    at_tone = np.argmin(np.abs(frequency - TONE))
    tone, magnitude = frequency[at_tone], abs(gain[at_tone])
    # Near the crossing the output impedance is no longer rout, and the gain with rout taken
    # out turns up again, so the band stops where the gain first falls below 3.
    low_gain = np.nonzero((frequency >= 1e6) & (np.abs(gain) < 3.0))[0]
    top = frequency[low_gain[0]] if len(low_gain) else np.inf
    high = (frequency >= 1e6) & (frequency < top)
    f, a = frequency[high], gain[high]
    f1, f2 = a0 / magnitude * tone, 100e6
    for _ in range(4):
        def residual(log_f2):
            return np.angle(a0 / ((1 + 1j * f / f1) * (1 + 1j * f / np.exp(log_f2[0]))) / a)
        # The small amplifiers show no second pole below 300 MHz, so it is bounded at 10 GHz.
        f2 = float(np.exp(least_squares(residual, [np.log(f2)], bounds=(np.log(1e6), np.log(1e10))).x[0]))
        f1 = tone / math.sqrt((a0 / magnitude) ** 2 / (1 + (tone / f2) ** 2) - 1)
    return a0, f1, f2


def two_pole_error(frequency, gain, a0, f1, f2):
    """Worst gain (dB) and phase (degrees) of the fitted poles against the measured gain over FIT_CHECK."""
    band = (frequency >= FIT_CHECK[0]) & (frequency <= FIT_CHECK[1])
    fitted = a0 / ((1 + 1j * frequency[band] / f1) * (1 + 1j * frequency[band] / f2))
    ratio = fitted / gain[band]
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def amplifier_terms(frequency, columns, parameters, injected=None):
    """Each amplifier's output, input difference and output current in one chain_ac run.

    The current is the ammeter's (feedback network) plus the next stage's input, taken from
    its fitted elements, less the injected ampere of a run that drives this output.
    """
    tia_out, inn, vmid_tia, tia_sense, ph_out, ph_vg, vmid, ph_sense, drv, dr_vg, dr_sense, out = columns
    s = 2j * math.pi * frequency
    terms = {
        "tia": (tia_out, vmid_tia - inn,
                tia_sense + (tia_out - ph_vg) / (parameters["ph_rin"] + 1 / (s * parameters["ph_cin_f"]))),
        "ph": (ph_out, vmid - ph_vg, ph_sense + (ph_out - dr_vg) / parameters["dr_rin"]),
        "dr": (drv, vmid - dr_vg, dr_sense + (drv - out) / parameters["r_aa"]),
    }
    if injected:
        output, difference, current = terms[injected]
        terms[injected] = (output, difference, current - 1.0)
    return terms


def open_loop(driven, injected):
    """Unloaded gain A and output impedance Z from two runs, each obeying V(out) = A Vd - Z I."""
    (out_a, difference_a, current_a), (out_b, difference_b, current_b) = driven, injected
    determinant = difference_b * current_a - difference_a * current_b
    gain = (out_b * current_a - out_a * current_b) / determinant
    impedance = (difference_a * out_b - difference_b * out_a) / determinant
    return gain, impedance


# transistor simulations

def set_pins(pins, code):
    """ngspice lines that drive the pins, most significant first, to the bits of code."""
    return [
        f"let weight = {2 ** (len(pins) - 1)}",
        f"foreach pin {' '.join(pins)}",
        f"  alter @$pin[dc] = supply*(floor({code}/weight) - 2*floor({code}/(2*weight)))",
        "  let weight = weight/2",
        "end",
    ]


def code_loop(name, count, pins, active_low, measure):
    """ngspice lines that set the pins to each code in turn and echo one measured value."""
    code = f"({count - 1}-$code)" if active_low else "$code"
    return [
        f"foreach code {' '.join(str(code) for code in range(count))}",
        *[f"  {line}" for line in set_pins(pins, code)],
        *[f"  {line}" for line in measure],
        "  let yr = real(y)",
        "  let yi = imag(y)",
        f"  echo {name} $code $&yr $&yi",
        "  setplot const",
        "end",
    ]


GAIN_PINS = ["vg5", "vg4", "vg3", "vg2", "vg1", "vg0"]
PHASE_PINS = ["vp3", "vp2", "vp1", "vp0"]


def chain_ac(bench, gcode, pcode):
    """The amplifiers in place, driven from iin and then each at its own output; the ladder and bank."""
    injections = []
    for name, (output, _) in AMPLIFIERS.items():
        injections += ["alter @isrc[acmag] = 0", f"alter @iinject_{name}[acmag] = 1", "ac dec 10 10 300meg",
                       f"wrdata inject_{name}.dat {PROBED_NODES}", "setplot const",
                       f"alter @iinject_{name}[acmag] = 0", "alter @isrc[acmag] = 1"]
    body = "\n".join([
        codes_line(gcode, pcode),
        *supply_lines(),
        "isrc 0 iin dc 0 ac 1", PROBED_CORE, "cadc out 0 2p",
        *[f"vsense_{name} {output} {ret} 0" for name, (output, ret) in AMPLIFIERS.items()],
        *[f"iinject_{name} 0 {output} dc 0 ac 0" for name, (output, _) in AMPLIFIERS.items()],
        ".control",
        "let supply = @vsup[dc]",
        "ac dec 10 10 300meg",
        f"wrdata amplifiers.dat {PROBED_NODES}",
        "setplot const",
        *injections,
        # gain codes at a low tone: the ladder's conductance and Cf
        *code_loop("ladder", GAIN_CODES, GAIN_PINS, False,
                   [f"ac lin 1 {LADDER_FREQUENCY:g} {LADDER_FREQUENCY:g}", "let y = 1/(v(iin) - v(tia_out))"]),
        # back to the nominal gain code, then each phase code at the tone
        *set_pins(GAIN_PINS, gcode),
        *code_loop("phase", PHASE_CODES, PHASE_PINS, True,
                   [f"ac lin 1 {TONE:g} {TONE:g}",
                    "let y = (v(tia_out) - v(x1.xphase.vg))/(v(x1.xphase.vg) - v(ph_out))"]),
        ".endc",
    ])
    return bench.transistors("chain_ac", body)


def bank_table(bench):
    """Capacitance from fb to vg of the phase stage at every phase code.

    The stage is driven at in with fb held, so the current into fb's source is the
    feedback network's alone: C0 and the bank with the wiring between them, and none of
    fb's own load. C0's share is a constant that the fit takes out.
    """
    body = "\n".join([
        codes_line(0, 0),
        "vsup vdd 0 {vdd}",
        "iib 0 ib dc 10u",
        "vmid vmid 0 {vdd/2}",
        "vin in 0 dc {vdd/2} ac 1",
        "vfb fb 0 dc {vdd/2} ac 0",
        "xstage vdd 0 ib vmid in out fb p3 p2 p1 p0 phase",
        ".control",
        "let supply = @vsup[dc]",
        *code_loop("bank", PHASE_CODES, PHASE_PINS, True,
                   [f"ac lin 1 {TONE:g} {TONE:g}", "let y = i(vfb)/v(xstage.vg)"]),
        ".endc",
    ])
    admittance = echoed(bench.transistors("bank", body), "bank", PHASE_CODES)
    return admittance.imag / (2 * math.pi * TONE)


def subckt(name, netlist):
    """Ports and instance lines of a cell, from the netlist under test or else from spice/."""
    for path in [Path(netlist), *sorted((ROOT / "spice").glob("*.spice"))]:
        text = re.sub(r"\n\+", " ", path.read_text())
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
        if found:
            ports = [port for port in found[1].split() if "=" not in port]
            return ports, found[2].splitlines()
    raise tester.SimulationError(f"no .subckt {name} in {netlist} or spice/")


def resistors(bench):
    """Each network of NETWORKS as drawn: the cell's kit resistors alone, one end driven against the other."""
    lines = []
    for n, (name, (cell, first, second)) in enumerate(NETWORKS.items()):
        ports, body = subckt(cell, bench.netlist)
        devices = [match for line in body if (match := KIT_RESISTOR.match(line.strip()))]
        nodes = {node for match in devices for node in match[2].split()}
        if not {first, second} <= nodes:
            raise tester.SimulationError(f"{name}: {cell} has no kit resistor on {first} and {second}")

        # The other ports go to ground and the inner nodes through 1 Tohm, so no node floats;
        # only the driven end's current is taken.
        def node(label):
            return "0" if label in ports and label not in (first, second) else f"n{n}_{label}"
        for match in devices:
            lines.append(" ".join([f"{match[1]}_{n}", *map(node, match[2].split()), match[3], match[4] or ""]))
        lines += [f"rleak{n}_{label} n{n}_{label} 0 1e12" for label in sorted(nodes) if node(label) != "0"
                  and label not in (first, second)]
        lines += [f"va{n} n{n}_{first} 0 {{vdd/2 + {NETWORK_V:g}}}", f"vb{n} n{n}_{second} 0 {{vdd/2}}"]
    count = range(len(NETWORKS))
    body = "\n".join(lines + [".control", "op",
                              *[f"let r{n} = -{NETWORK_V:g}/i(va{n})" for n in count],
                              *[f"echo network {n} $&r{n} 0" for n in count], ".endc"])
    values = echoed(bench.transistors("resistors", body), "network", len(NETWORKS)).real
    return dict(zip(NETWORKS, values))


def input_capacitance(bench, gcode):
    """Capacitance from the TIA's inn to AC ground at the tone, with its output and vmid_tia held.
    The feedback's current is left out."""
    body = "\n".join([
        codes_line(gcode, 0),
        "vsup vdd 0 {vdd}",
        "vref ref 0 {vdd/2}",
        "xbias vdd 0 ib_tia ib_ph ib_drv bias",
        "xtia vdd 0 ib_tia ref inn out fb g5 g4 g3 g2 g1 g0 tia",
        "vsense out fb 0",
        f"chold out 0 {HOLD_F:g}",
        "isrc 0 inn dc 0 ac 1",
        ".control",
        f"ac lin 1 {TONE:g} {TONE:g}",
        "let y = (1 + i(vsense))/v(inn)",
        "let yr = real(y)",
        "let yi = imag(y)",
        "echo input 0 $&yr $&yi",
        ".endc",
    ])
    return echoed(bench.transistors("input", body), "input", 1)[0].imag / (2 * math.pi * TONE)


def references(bench):
    """vmid's Thevenin resistance and pole, and the vmid_tia section, from the vmid cell."""
    body = "\n".join([
        "vsup vdd 0 dc {vdd} ac 0",
        "imid 0 vmid dc 0 ac 0",
        "iref 0 vmid_tia dc 0 ac 0",
        "xvmid vdd 0 vmid vmid_tia vmid",
        ".control",
        "alter @imid[acmag] = 1",
        "ac lin 1 0.01 0.01",
        "let zr = real(v(vmid))",
        "echo ref 0 $&zr 0",
        "alter @imid[acmag] = 0",
        "alter @iref[acmag] = 1",
        "ac lin 1 0.01 0.01",
        "let zr = real(v(vmid_tia))",
        "echo ref 1 $&zr 0",
        "alter @iref[acmag] = 0",
        "alter @vsup[acmag] = 1",
        "ac lin 1 1 1",
        "let k = v(vmid)/v(vdd)",
        "let kr = real(k)",
        "let ki = imag(k)",
        "echo ref 2 $&kr $&ki",
        "let k = v(vmid_tia)/v(vmid)",
        "let kr = real(k)",
        "let ki = imag(k)",
        "echo ref 3 $&kr $&ki",
        ".endc",
    ])
    values = echoed(bench.transistors("references", body), "ref", 4)
    r_mid = values[0].real
    r_ref = values[1].real - r_mid
    omega = 2 * math.pi
    # first-order sections at 1 Hz: k = k0 / (1 + j w R C)
    c_mid = (-values[2].imag / values[2].real) / (omega * r_mid)
    c_ref = (-values[3].imag / values[3].real) / (omega * r_ref)
    return {"r_mid": r_mid, "c_mid": c_mid, "r_ref": r_ref, "c_ref": c_ref}


def clipping(bench, gcode, pcode):
    """Quiescent supply current, and the TIA's output and inputs with a DC current into iin either way."""
    peak = OVERLOAD_A / tester.TURNS
    body = "\n".join([
        codes_line(gcode, pcode),
        *supply_lines(),
        "isrc 0 iin dc 0", CORE, "cadc out 0 2p",
        ".control",
        "op",
        "let supply = -i(vsup)",
        "echo clip 0 $&supply 0",
        f"dc isrc {-peak:g} {peak:g} {CLIP_STEP_A:g}",
        "wrdata clipping.dat v(tia_out) v(iin) v(x1.vmid_tia) v(vdd)",
        ".endc",
    ])
    supply = echoed(bench.transistors("clipping", body), "clip", 1)[0].real
    _, out, inn, reference, vdd = extract.read_columns(bench.folder / "clipping.dat", 4)
    return supply, out, inn, reference, vdd


def clip_lines(out, inn, reference, vdd, conductance):
    """Distance from each rail and the resistance behind it where the TIA's loop is open.

    The current is taken through the ladder, because with the output on a rail the input
    leaves the supply range and the switches' junctions take part of the source's current.
    """
    current = (out - inn) * conductance
    clipped = np.abs(inn - reference) > CLIPPED_V
    fits = []
    for side, distance in ((current < 0, out), (current > 0, vdd - out)):
        points = clipped & side
        if points.sum() < 3:
            raise tester.SimulationError("the TIA does not clip within the overload's peak current")
        slope, intercept = np.polyfit(np.abs(current[points]), distance[points], 1)
        fits.append((intercept, slope))
    return fits


def input_range(bench):
    """Least reference at which the TIA and the amplifier, each as a follower, still follow it.

    The amplifier is the driver's, as drawn: with in, drv and fb joined, both resistors
    carry no current and the amplifier follows its vmid input."""
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vref ref 0 dc 0",
        "xbias vdd 0 ib_tia ib_amp ib_spare bias",
        "xtia vdd 0 ib_tia ref tia_inn tia_out tia_out g5 g4 g3 g2 g1 g0 tia",
        "xdriver vdd 0 ib_amp ref amp_out amp_out amp_out amp_aa driver",
        ".control",
        f"dc vref 0 {bench.vdd / 2:g} 5m",
        "let tia_error = abs(v(tia_out) - v(ref))",
        "let amp_error = abs(v(amp_out) - v(ref))",
        "wrdata range.dat tia_error amp_error",
        ".endc",
    ])
    bench.transistors("range", body)
    reference, tia_error, amp_error = extract.read_columns(bench.folder / "range.dat", 2)
    limits = []
    for error in (tia_error, amp_error):
        following = np.nonzero(error < INPUT_RANGE_V)[0]
        if len(following) == 0 or following[-1] != len(reference) - 1:
            raise tester.SimulationError("a follower does not follow its reference at mid-rail")
        # the last point where it fails, counted back from mid-rail
        failing = np.nonzero(error >= INPUT_RANGE_V)[0]
        limits.append(float(reference[failing[-1] + 1]) if len(failing) else 0.0)
    return limits


def starved_output(bench, gcode):
    """The TIA's output and its current into the ladder with vmid_tia and inn at ground, as at
    power-up while the coil holds inn near ground.

    The supply is ramped as at power-up, because the operating point finds a second state
    with the output near ground.
    """
    body = "\n".join([
        codes_line(gcode, 0),
        f"vsup vdd 0 pwl(0 0 {STARVED_RAMP:g} {{vdd}})",
        "vref ref 0 0",
        "vinn inn 0 0",
        "xbias vdd 0 ib_tia ib_ph ib_drv bias",
        "xtia vdd 0 ib_tia ref inn out out g5 g4 g3 g2 g1 g0 tia",
        f".tran {STARVED_STEP:g} {STARVED_RUN:g} 0 {STARVED_STEP:g} uic",
        ".control",
        "run",
        "let level = v(out)[length(v(out)) - 1]",
        "let current = i(vinn)[length(v(out)) - 1]",
        "echo starved 0 $&level $&current",
        ".endc",
    ])
    found = echoed(bench.transistors("starved", body), "starved", 1)[0]
    return found.real, found.imag


def amplifier_slew(bench):
    """Fastest fall and rise of the driver's amplifier for a step either way at its input."""
    period = 2 * SLEW_HOLD
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vref ref 0 {vdd/2}",
        "xbias vdd 0 ib_tia ib_ph ib_drv bias",
        f"vstep in ref pulse({-SLEW_STEP_V:g} {SLEW_STEP_V:g} {SLEW_HOLD / 2:g} {SLEW_EDGE:g} {SLEW_EDGE:g} "
        f"{SLEW_HOLD:g} {period:g})",
        "xdriver vdd 0 ib_drv ref in drv drv out driver", f"cadc out 0 {C_ADC:g}",
        f".tran {SLEW_EDGE:g} {1.5 * period:g} 0 {SLEW_EDGE:g}",
        ".control", "run", "linearize v(drv)", "wrdata slew.dat v(drv)", ".endc",
    ])
    bench.transistors("slew", body)
    time, drv = extract.read_columns(bench.folder / "slew.dat", 1)
    slope = np.diff(drv) / np.diff(time)
    return -float(np.min(slope)), float(np.max(slope))


def overload_stimulus():
    return [f"ipri 0 pri sin(0 {OVERLOAD_A:g} {TONE:g} 0 0 0)",
            f"istop 0 pri sin(0 {-OVERLOAD_A:g} {TONE:g} {OVERLOAD_STOP:g} 0 0)"]


def overload_transistors(bench, gcode, pcode):
    body = "\n".join([
        codes_line(gcode, pcode),
        *supply_lines(),
        *overload_stimulus(), "xcoil pri iin benchcoil", CORE, "cadc out 0 2p",
        ".options reltol=1e-4",
        f".tran 5n {OVERLOAD_RUN:g} 0 5n",
        ".control", "run", "linearize v(tia_out)", "wrdata overload_transistors.dat v(tia_out)", ".endc",
    ])
    bench.transistors("overload_transistors", body)
    return extract.read_columns(bench.folder / "overload_transistors.dat", 1)


def noise_transistors(bench, gcode, pcode, band):
    body = "\n".join([
        codes_line(gcode, pcode),
        *supply_lines(),
        "ipri 0 pri dc 0 ac 1", "xcoil pri iin benchcoil",
        "xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira", "cadc out 0 2p",
        # KLU gives wrong noise in ngspice 45
        ".options sparse",
        ".control",
        f"noise v(out) ipri dec 40 {band[0]:g} {band[1]:g} 1",
        "setplot noise2",
        "print all",
        ".endc",
    ])
    return bench.transistors(f"noise_{band[0]:g}_{band[1]:g}", body)


def transfer_transistors(bench, gcode, pcode):
    body = "\n".join([
        codes_line(gcode, pcode),
        *supply_lines(),
        "ipri 0 pri dc 0 ac 1", "xcoil pri iin benchcoil",
        "xdut vdd 0 iin out g5 g4 g3 g2 g1 g0 p3 p2 p1 p0 resmira", "cadc out 0 2p",
        ".control", f"ac lin 1 {TONE:g} {TONE:g}",
        "let hr = real(v(out))*1000", "let hi = imag(v(out))*1000", "echo transfer 0 $&hr $&hi", ".endc",
    ])
    return echoed(bench.transistors("transfer_transistors", body), "transfer", 1)[0]


# model simulations

def card(parameters):
    lines = [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join([".model chip resmira", *lines])


def transfer_model(bench, parameters, gcode, pcode):
    body = "\n".join([
        codes_line(gcode, pcode), *supply_lines(),
        "ipri 0 pri dc 0 ac 1", "ncoil pri iin coil", CHIP,
        ".control", f"ac lin 1 {TONE:g} {TONE:g}",
        "let hr = real(v(out))*1000", "let hi = imag(v(out))*1000", "echo transfer 0 $&hr $&hi", ".endc",
    ])
    return echoed(bench.model("transfer_model", card(parameters), body), "transfer", 1)[0]


def noise_model(bench, parameters, gcode, pcode, band):
    body = "\n".join([
        codes_line(gcode, pcode), *supply_lines(),
        "ipri 0 pri dc 0 ac 1", "ncoil pri iin coil", CHIP,
        ".control", f"noise v(out) ipri dec 40 {band[0]:g} {band[1]:g} 1", "setplot noise2", "print all", ".endc",
    ])
    text = bench.model(f"model_noise_{band[0]:g}_{band[1]:g}", card(parameters), body)
    sources = {name: float(value) for name, value in re.findall(r"(?m)^onoise_total_nchip_(\w+) = (\S+)$", text)}
    sources["total"] = float(re.search(r"(?m)^onoise_total = (\S+)$", text)[1])
    return sources


def overload_model(bench, parameters, gcode, pcode):
    body = "\n".join([
        codes_line(gcode, pcode), *supply_lines(),
        *overload_stimulus(), "ncoil pri iin coil", CHIP,
        f".tran 5n {OVERLOAD_RUN:g} 0 5n",
        ".control", "run", "linearize v(nchip#tia_out)",
        "wrdata overload_model.dat v(nchip#tia_out)", ".endc",
    ])
    bench.model("overload_model", card(parameters), body)
    columns = extract.read_columns(bench.folder / "overload_model.dat", 1)
    return columns[0], columns[1]


def recovery_us(time, out):
    """Time from the end of the burst until the output first comes back to its resting value.

    The TIA leaves the rails at once, but the blocking capacitor charged while the virtual
    ground was lost, and the coil loop brings the output back with it.
    """
    resting = out[0]
    back = np.nonzero((time > OVERLOAD_STOP) & (np.abs(out - resting) < SETTLED_V))[0]
    if len(back) == 0:
        raise tester.SimulationError("the output has not come back by the end of the overload run")
    return (time[back[0]] - OVERLOAD_STOP) * 1e6


# noise groups: the transistor blocks and the model's sources that stand for them
TRANSISTOR_GROUPS = {
    "vmid_tia": r"\.xdut\.xcore\.xvmid\.xrf",
    "tia": r"\.xdut\.xcore\.xtia\.",
    "phase": r"\.xdut\.xcore\.xphase\.",
}


def grouped_noise(text):
    found = dict(re.findall(r"(?m)^onoise_total[._](\S+) = (\S+)$", text))
    parts = {name: float(value) for name, value in found.items()
             if not any(name[:cut] in found for cut in range(1, len(name)) if name[cut] in "._")}
    if not parts:
        raise tester.SimulationError("the noise run printed no per-device totals")
    squares = {group: 0.0 for group in TRANSISTOR_GROUPS}
    squares["total"] = float(re.search(r"(?m)^onoise_total = (\S+)$", text)[1]) ** 2
    for name, value in parts.items():
        group = next((group for group, pattern in TRANSISTOR_GROUPS.items() if re.search(pattern, "." + name)), None)
        if group:
            squares[group] += value ** 2
    return squares


def main():
    header, netlist, folder = tester.signoff_setup()
    if not OSDI.exists():
        raise SystemExit(f"{OSDI} is missing: run make model")
    bench = Bench(header, netlist, folder / "model")
    gcode, pcode = procedure.NOMINAL
    omega = 2 * math.pi * TONE
    parameters = {}

    # ladder, Cf and phase stage in place
    text = chain_ac(bench, gcode, pcode)
    frequency, columns = table(bench.folder / "amplifiers.dat", 12)
    _, inn, vmid_tia, _, ph_out, _, _, _, drv, dr_vg, _, out = columns
    at_tone = np.argmin(np.abs(frequency - TONE))

    ladder = echoed(text, "ladder", GAIN_CODES)
    conductance = ladder.real
    (g_base, *g_bits), ladder_residual = binary_fit(conductance, 6)
    parameters["g_base"] = g_base
    parameters.update({f"g_bit{bit}": weight for bit, weight in enumerate(g_bits)})
    parameters["cf"] = float(np.mean(ladder.imag)) / (2 * math.pi * LADDER_FREQUENCY)

    # phase stage: rho = Yfb/Yin is a straight line in the bank's capacitance
    bank = bank_table(bench)
    c_bits, bank_residual = binary_fit(bank - bank[0], 4, base=False)
    parameters.update({f"c_bit{bit}": weight for bit, weight in enumerate(c_bits)})
    rho = echoed(text, "phase", PHASE_CODES)
    slope_re, intercept_re = np.polyfit(bank, rho.real, 1)
    slope_im, intercept_im = np.polyfit(bank, rho.imag, 1)
    c_series = 1 / slope_re
    r_in = slope_im / omega
    g_fb = (omega * r_in * c_series * intercept_re - intercept_im) / (omega * r_in ** 2 * c_series + 1 / (omega * c_series))
    c_fixed = c_series * (intercept_re - r_in * g_fb)
    parameters.update({"ph_cin_f": c_series, "ph_rin": r_in, "ph_rfb": 1 / g_fb, "ph_c0": c_fixed + bank[0]})

    # driver ratio and the anti-alias pole, on the kit's resistors as drawn
    drawn = resistors(bench)
    ratio = (ph_out[at_tone] - dr_vg[at_tone]) / (dr_vg[at_tone] - drv[at_tone])
    parameters["dr_rin"] = drawn["dr_rin"]
    parameters["dr_rfb"] = drawn["dr_rin"] / ratio.real
    parameters["r_aa"] = drawn["r_aa"]
    at_aa = np.argmin(np.abs(frequency - AA_FREQUENCY))
    tau = (drv[at_aa] / out[at_aa]).imag / (2 * math.pi * frequency[at_aa])
    parameters["c_aa"] = tau / drawn["r_aa"] - C_ADC
    parameters.update(references(bench))

    # The input pair couples inn onto vmid_tia through its tail. c_pair gives the model's
    # vmid_tia section the share of inn measured in place, and the rest of the capacitance
    # at inn, seen with vmid_tia held, goes to vss.
    share = vmid_tia[at_tone] / inn[at_tone]
    reference = 1j * omega * parameters["c_ref"] + 1 / parameters["r_ref"]
    parameters["c_pair"] = float((share * reference / (1j * omega * (1 - share))).real)
    parameters["c_in"] = input_capacitance(bench, gcode) - parameters["c_pair"]

    # Amplifiers: the output impedance at the tone from the run that drives each output,
    # then the gain with that resistance taken out of the load, so the model's rout and
    # load give back the gain measured in place.
    driven = amplifier_terms(frequency, columns, parameters)
    impedance = {}
    for name in AMPLIFIERS:
        injected = amplifier_terms(frequency, table(bench.folder / f"inject_{name}.dat", 12)[1], parameters, name)
        impedance[name] = open_loop(driven[name], injected[name])[1][at_tone]
    parameters["tia_rout"] = impedance["tia"].real
    parameters["amp_rout"] = (impedance["ph"].real + impedance["dr"].real) / 2
    fit_error = {}
    # gain against the pair's input difference, because the references carry a little signal
    # through the pairs' capacitance
    for prefix, rout in (("tia", parameters["tia_rout"]), ("ph", parameters["amp_rout"]), ("dr", parameters["amp_rout"])):
        output, difference, current = driven[prefix]
        gain = (output + rout * current) / difference
        a0, f1, f2 = two_pole(frequency, gain)
        parameters.update({f"{prefix}_a0": a0, f"{prefix}_f1": f1, f"{prefix}_f2": f2})
        fit_error[prefix] = two_pole_error(frequency, gain, a0, f1, f2)

    # swing, clipping and slew from the transistor TIA, slew of the small amplifiers
    supply, clip_out, clip_inn, clip_reference, clip_vdd = clipping(bench, gcode, pcode)
    parameters["idd"] = supply
    (parameters["tia_swing_lo"], parameters["tia_rclip_lo"]), (parameters["tia_swing_hi"], parameters["tia_rclip_hi"]) = \
        clip_lines(clip_out, clip_inn, clip_reference, clip_vdd, conductance[gcode])
    parameters["tia_vcm_min"], parameters["amp_vcm_min"] = input_range(bench)
    level, current = starved_output(bench, gcode)
    parameters["tia_rest"] = level + parameters["tia_rout"] * current
    overload_time, overload_out = overload_transistors(bench, gcode, pcode)
    slope = np.abs(np.diff(overload_out) / np.diff(overload_time))
    parameters["tia_slew"] = float(np.max(slope))
    amp_fall, amp_rise = amplifier_slew(bench)
    # the model's slew is the same both ways
    parameters["amp_slew"] = (amp_fall + amp_rise) / 2

    # noise: the TIA's white and flicker parts from two bands, vmid_tia and the phase
    # stage's resistors scaled to their blocks' shares
    measured = [grouped_noise(noise_transistors(bench, gcode, pcode, band)) for band in BANDS]
    # The scale factors are set to 1 here; left out, the card's defaults made each fit a
    # ratio to the last one.
    unit = dict(parameters, tia_white=1e-9, tia_corner=0.0, vmid_tia_noise=1.0, phase_noise=1.0)
    white = [noise_model(bench, unit, gcode, pcode, band) for band in BANDS]
    unit = dict(parameters, tia_white=1e-9, tia_corner=1.0, vmid_tia_noise=1.0, phase_noise=1.0)
    flicker = [noise_model(bench, unit, gcode, pcode, band)["tia_flicker"] ** 2 for band in BANDS]
    rows = np.array([[white[n]["tia_white"] ** 2, flicker[n]] for n in range(len(BANDS))])
    squares = np.linalg.solve(rows, [measured[n]["tia"] for n in range(len(BANDS))])
    # no flicker part to be seen: white alone, and the corner prints as 0
    if squares[1] < 0 or squares[0] <= 0:
        squares = [sum(measured[n]["tia"] for n in range(len(BANDS))) / rows[:, 0].sum(), 0.0]
    parameters["tia_white"] = 1e-9 * math.sqrt(squares[0])
    parameters["tia_corner"] = squares[1] / squares[0]
    for group, sources in (("vmid_tia", ["vmid_tia"]), ("phase", ["phase_rin", "phase_rfb"])):
        model_square = sum(white[n][source] ** 2 for n in range(len(BANDS)) for source in sources)
        parameters[f"{group}_noise"] = sum(measured[n][group] for n in range(len(BANDS))) / model_square

    (folder / "resmira_model.spice").write_text(
        "* Resmira model parameters, written by model/fit.py at the corner below\n"
        + "".join(f"* {name} = {os.environ.get(name, '')}\n" for name in
                  ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"))
        + card(parameters) + "\n")

    # model against transistors at the nominal codes
    transistors = transfer_transistors(bench, gcode, pcode)
    model = transfer_model(bench, parameters, gcode, pcode)
    model_time, model_out = overload_model(bench, parameters, gcode, pcode)
    model_noise = [noise_model(bench, parameters, gcode, pcode, band)["total"] for band in BANDS]

    print(f"transistor_gain_ohm = {abs(transistors):.6g}")
    print(f"model_gain_ohm = {abs(model):.6g}")
    print(f"gain_error_pct = {100 * (abs(model) / abs(transistors) - 1):.4f}")
    print(f"phase_error_deg = {tester.lag_deg(model) - tester.lag_deg(transistors):.4f}")
    print(f"tia_a0_db = {20 * math.log10(parameters['tia_a0']):.4g}")
    print(f"tia_gbw_mhz = {parameters['tia_a0'] * parameters['tia_f1'] / 1e6:.4g}")
    print(f"tia_f2_mhz = {parameters['tia_f2'] / 1e6:.4g}")
    print(f"tia_fit_error_db = {fit_error['tia'][0]:.3g}")
    print(f"tia_fit_error_deg = {fit_error['tia'][1]:.3g}")
    print(f"amp_fit_error_db = {max(fit_error['ph'][0], fit_error['dr'][0]):.3g}")
    print(f"amp_fit_error_deg = {max(fit_error['ph'][1], fit_error['dr'][1]):.3g}")
    print(f"tia_rout_ohm = {parameters['tia_rout']:.4g}")
    print(f"amp_rout_ohm = {parameters['amp_rout']:.4g}")
    print(f"tia_cf_pf = {parameters['cf'] * 1e12:.4g}")
    print(f"tia_cin_pf = {parameters['c_in'] * 1e12:.4g}")
    print(f"tia_cpair_pf = {parameters['c_pair'] * 1e12:.4g}")
    print(f"ladder_fit_error_pct = {100 * ladder_residual / parameters['g_bit0']:.4g}")
    print(f"bank_unit_ff = {parameters['c_bit0'] * 1e15:.4g}")
    print(f"bank_fit_error_pct = {100 * bank_residual / parameters['c_bit0']:.4g}")
    print(f"phase_c0_pf = {parameters['ph_c0'] * 1e12:.4g}")
    print(f"phase_rin_kohm = {parameters['ph_rin'] / 1e3:.5g}")
    print(f"phase_rfb_kohm = {parameters['ph_rfb'] / 1e3:.5g}")
    print(f"phase_rin_drawn_kohm = {drawn['ph_rin'] / 1e3:.5g}")
    print(f"phase_rfb_drawn_kohm = {drawn['ph_rfb'] / 1e3:.5g}")
    print(f"noise_transistors_uv = {1e6 * math.sqrt(sum(band['total'] for band in measured)):.4g}")
    print(f"noise_model_uv = {1e6 * math.sqrt(sum(value ** 2 for value in model_noise)):.4g}")
    print(f"tia_white_nv = {parameters['tia_white'] * 1e9:.4g}")
    print(f"tia_flicker_corner_khz = {parameters['tia_corner'] / 1e3:.4g}")
    print(f"tia_swing_lo_v = {parameters['tia_swing_lo']:.4g}")
    print(f"tia_swing_hi_v = {parameters['tia_swing_hi']:.4g}")
    print(f"tia_rclip_lo_ohm = {parameters['tia_rclip_lo']:.4g}")
    print(f"tia_rclip_hi_ohm = {parameters['tia_rclip_hi']:.4g}")
    print(f"tia_slew_v_per_us = {parameters['tia_slew'] / 1e6:.4g}")
    print(f"amp_slew_v_per_us = {parameters['amp_slew'] / 1e6:.4g}")
    print(f"amp_fall_v_per_us = {amp_fall / 1e6:.4g}")
    print(f"amp_rise_v_per_us = {amp_rise / 1e6:.4g}")
    print(f"tia_input_floor_v = {parameters['tia_vcm_min']:.4g}")
    print(f"amp_input_floor_v = {parameters['amp_vcm_min']:.4g}")
    print(f"tia_starved_v = {level:.4g}")
    print(f"recovery_transistors_us = {recovery_us(overload_time, overload_out):.4g}")
    print(f"recovery_model_us = {recovery_us(model_time, model_out):.4g}")
    after = overload_time > OVERLOAD_STOP
    difference = np.interp(overload_time[after], model_time, model_out) - overload_out[after]
    print(f"overload_difference_mv = {1e3 * math.sqrt(np.mean(difference ** 2)):.4g}")
    print(f"overload_top_transistors_v = {np.max(overload_out):.4g}")
    print(f"overload_top_model_v = {np.max(model_out):.4g}")


if __name__ == "__main__":
    main()
