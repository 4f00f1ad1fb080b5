"""Whole-converter deck: EUCSAR with the sequencer in d_cosim, fed a sine through 200 ohm."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "sequencer_cosim.so"

CLOCK_HZ = 12e6
CYCLES_PER_CONVERSION = 12
CONVERSION_S = CYCLES_PER_CONVERSION / CLOCK_HZ
RESET_LOW_S = 10e-9
RESET_S = 50e-9
IDLE_CYCLES = 2
EDGE_S = 0.2e-9
# XSPICE bridges and d_cosim delay every event by 1 ns unless told, which put TRK's mid-supply
# crossing about 2 ns after the clock edge; set here as the logic's own delays: the input
# buffer's and the sequencer register's clock-to-output
BRIDGE_S = 0.1e-9
REGISTER_S = 0.5e-9
SOURCE_OHM = 200.0
STEP_EDGE_S = 2e-9
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" \
    / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# record: 15 cycles in 31 conversions, -0.5 dBFS of 2.0 Vpp differential
RECORD = 31
RECORD_CYCLES = 15
LEVEL_DBFS = -0.5
START_PHASE_DEG = 23.0
# The first conversion after reset tracks for two cycles, the bootstrap capacitors charged in
# the hold before it, and is kept like any other (design notes, reset and the first
# conversion), so no conversion is thrown away.
WARMUP = 0

# sequencer output vector, most significant first as d_cosim lists it
OUTPUTS = (
    ["ndnu"] + [f"ndn{bit}" for bit in range(7, -1, -1)]
    + ["pdnu"] + [f"pdn{bit}" for bit in range(7, -1, -1)]
    + ["clkc", "trk"]
)
CODE_LINE = re.compile(r"^EUCSAR code (\d+)\s*$")

# the macro's DAC pins in its port order, each with the sequencer's net behind it: the
# sequencer's nup and pup are its pdn and ndn registers
BANK = [str(bit) for bit in range(7, -1, -1)]
DAC_PINS = ([(f"pdn{b}", f"pdn{b}") for b in BANK] + [("pdnu", "pdnu")]
            + [(f"pup{b}", f"ndn{b}") for b in BANK]
            + [(f"ndn{b}", f"ndn{b}") for b in BANK] + [("ndnu", "ndnu")]
            + [(f"nup{b}", f"pdn{b}") for b in BANK])


# reltol of the whole-converter deck, against the sign-off options' 1e-4: on three conversions
# at tt the top-plate residue at each strobe moved by 13 to 18 uV (0.01 LSB, the same within a
# conversion, so the DAC steps are unchanged) and the run took 0.6 times the CPU; at 3e-3 a code
# moved. With the earlier current-starved PRST delay, looser tolerances stopped some runs on a
# minimum time step at PRST's edges (at 1e-3 one tt segment in four, three at slow); none
# stopped with the rppd delay, but such a run is still repeated at the sign-off options' own
# tolerance rather than lost (doc/failures/convert-cpu-time.md).
FAST_RELTOL = 1e-3


class SimulationError(RuntimeError):
    """The simulator failed or printed something the bench can't read."""


class TimeStepError(SimulationError):
    """The simulator cut its time step below its minimum and stopped."""


def clock_to_trk_s():
    """From the start of a clock edge to TRK's mid-supply crossing at the converter: half the
    clock's edge, the input bridge, the register, and half the output bridge's edge."""
    return EDGE_S / 2 + BRIDGE_S + REGISTER_S + EDGE_S / 2


def input_frequency():
    return RECORD_CYCLES / (RECORD * CONVERSION_S)


def first_sample_time(release_s=RESET_S):
    # the counter idles two cycles after reset; TRK falls in the middle of cycle 1
    first_edge = math.ceil(release_s * CLOCK_HZ) / CLOCK_HZ
    return first_edge + (IDLE_CYCLES + 0.5) / CLOCK_HZ


def last_code_time(conversions, release_s=RESET_S):
    """When the last of `conversions` codes after the reset released at `release_s` is out:
    valid rises on the falling edge of cycle 11."""
    return first_sample_time(release_s) + (conversions - 1) * CONVERSION_S + 10 / CLOCK_HZ


def sampled_phase():
    """Phase of the sine at the first kept sample, in radians."""
    t = first_sample_time() + WARMUP * CONVERSION_S
    return (2 * math.pi * input_frequency() * t + math.radians(START_PHASE_DEG)) % (2 * math.pi)


def segment_phase_deg(first_kept):
    """Start phase for a run whose first kept conversion is record index `first_kept`."""
    return (START_PHASE_DEG + 360 * input_frequency() * first_kept * CONVERSION_S) % 360


def held_inputs(levels, step_after_s=20e-9):
    """Source lines for inputs held at one differential level a conversion.

    Each level (volts, differential, around vref/2) is set `step_after_s` after the sample
    before its conversion is taken, so it settles through the whole tracking phase and each
    step lands while the samplers hold."""
    corners_p, corners_n = ["0 {vref/2 + %.6f}" % (levels[0] / 2)], ["0 {vref/2 - %.6f}" % (levels[0] / 2)]
    for index, level in enumerate(levels[1:], start=1):
        t = first_sample_time() + (index - 1) * CONVERSION_S + step_after_s
        previous = levels[index - 1]
        for when, value in ((t, previous), (t + STEP_EDGE_S, level)):
            corners_p.append("%.6e {vref/2 + %.6f}" % (when, value / 2))
            corners_n.append("%.6e {vref/2 - %.6f}" % (when, value / 2))
    return [
        "* held differential levels, one a conversion, 200 ohm a side",
        "VSINEP sinep 0 pwl(" + " ".join(corners_p) + ")",
        "VSINEN sinen 0 pwl(" + " ".join(corners_n) + ")",
    ]


def reset_source(resets):
    """rst_n's source: high, and low over each (fall, release) pair of times in seconds."""
    points = ["0 {vdd}"]
    for fall, release in resets:
        points += [f"{fall:.6e} {{vdd}}", f"{fall + EDGE_S:.6e} 0",
                   f"{release - EDGE_S:.6e} 0", f"{release:.6e} {{vdd}}"]
    return "VRESET reset_n 0 pwl(" + " ".join(points) + ")"


def deck(conversions, trim_code=8, power_window=None, start_phase_deg=START_PHASE_DEG,
         inputs=None, reltol=FAST_RELTOL, resets=((RESET_LOW_S, RESET_S),), supply_ramp_s=None,
         cell_drivers=False):
    """The whole converter; `inputs` replaces the sine generator's two source lines, and
    reltol=None keeps the sign-off options' tolerance. `conversions` counts the codes after the
    last of `resets`. supply_ramp_s ramps VDD up from 0 V, and cell_drivers puts the kit's
    buffers between the logic and the macro's pins."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    amplitude = 0.5 * 10 ** (LEVEL_DBFS / 20)
    period = 1 / CLOCK_HZ
    stop = last_code_time(conversions, resets[-1][1])
    if power_window is not None:
        stop = max(stop, power_window[1])
    stop += 20e-9
    if cell_drivers and not STDCELLS.is_file():
        raise SimulationError(f"{STDCELLS} is missing")
    supply = "{vdd}" if supply_ramp_s is None else f"pwl(0 0 {supply_ramp_s:.6e} {{vdd}})"

    lines = [
        "EUCSAR whole converter with its sequencer",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'eucsar.spice'}",
    ]
    if cell_drivers:
        lines.append(f".include {STDCELLS}")
    lines += [
        "",
        "* supplies, with the bench's own source resistance",
        f"VDDSOURCE vddsource 0 {supply}",
        "RVDDSOURCE vddsource vdd 1",
        "VREFSOURCE vrefsource 0 {vref}",
        "RVREFSOURCE vrefsource vref 1",
        "",
    ]
    lines += inputs or [
        "* sine generator, 200 ohm a side",
        f"VSINEP sinep 0 sin({{vref/2}} {amplitude:.6f} {input_frequency():.6f} 0 0 {start_phase_deg:.6f})",
        f"VSINEN sinen 0 sin({{vref/2}} {-amplitude:.6f} {input_frequency():.6f} 0 0 {start_phase_deg:.6f})",
    ]
    lines += [
        f"RSOURCEP sinep vinp {SOURCE_OHM}",
        f"RSOURCEN sinen vinn {SOURCE_OHM}",
        "",
        "* 12 MHz clock; reset starts high so the flops see its falling edge",
        f"VCLOCK clock 0 pulse(0 {{vdd}} 0 {EDGE_S} {EDGE_S} {period / 2 - EDGE_S:.6e} {period:.6e})",
        reset_source(resets),
    ]
    trims = [f"trim{bit}" for bit in (3, 2, 1, 0)]
    if not cell_drivers:
        lines += ["", "* trim code, static"]
        for bit in (3, 2, 1, 0):
            level = "{vdd}" if trim_code >> bit & 1 else "0"
            lines.append(f"VTRIM{bit} trim{bit} 0 {level}")
    lines += [
        "",
        "* sequencer",
        "ABRIDGEIN [comp reset_n clock] [dcomp dreset_n dclock] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}"
        f" rise_delay={BRIDGE_S} fall_delay={BRIDGE_S}",
        "ASEQUENCER [dcomp dreset_n dclock] [" + " ".join(f"d{name}" for name in OUTPUTS) + "] sequencer",
        f'.model sequencer d_cosim simulation="{COSIM}" delay={REGISTER_S}',
        "ABRIDGEOUT [" + " ".join(f"d{name}" for name in OUTPUTS) + "] ["
        + " ".join(OUTPUTS) + "] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise={EDGE_S} t_fall={EDGE_S}",
        "",
    ]
    controls = [("trk", "trk"), ("clkc", "clkc")] + DAC_PINS
    if cell_drivers:
        # The bridges' high level is the corner's supply, which stands above VDD while it
        # ramps: the macro's inputs come from the kit's buffers on VDD, one a pin as each port
        # of the routed sequencer has its own, and OUTP drives the sequencer's input buffer.
        lines += ["* the sequencer's output buffers and the trim register's, on VDD"]
        for pin, net in controls:
            lines.append(f"XDRIVE{pin.upper()} {pin}_pin {net} vdd 0 sg13g2_buf_2")
        for bit in (3, 2, 1, 0):
            level = "vdd" if trim_code >> bit & 1 else "0"
            lines.append(f"XDRIVETRIM{bit} trim{bit}_pin {level} vdd 0 sg13g2_buf_2")
        lines += [
            "",
            "* comparator output into the sequencer's input buffer",
            "XRECEIVE comp outp vdd 0 sg13g2_buf_1",
            "CDECISIONN outn 0 3f",
        ]
        pins = [f"{pin}_pin" for pin, _ in controls]
        trims = [f"{trim}_pin" for trim in trims]
    else:
        lines += [
            "* comparator output into the sequencer's flip-flop",
            "RDECISION outp comp 100",
            "CDECISION comp 0 3f",
            "CDECISIONN outn 0 3f",
        ]
        pins = [net for _, net in controls]
    lines += [
        "",
        "* the sequencer's nup and pup are its pdn and ndn registers",
        f"XDUT vinp vinn vref vdd 0 {pins[0]} {pins[1]} outp outn " + " ".join(trims),
        "+ " + " ".join(pins[2:19]),
        "+ " + " ".join(pins[19:]) + " eucsar",
        "",
    ]
    # from a supply ramp the plates start where the unpowered circuit leaves them (about 0 V)
    if supply_ramp_s is None:
        lines += [
            "* At time zero the samplers hold, so the top plates float and their DC level is set by",
            "* leakage alone: the operating point then hangs on a near-singular matrix and failed at",
            "* some start phases. The plates start at mid-reference, and the first tracking phase",
            "* overwrites that charge before the first sample is taken.",
            ".ic v(xdut.topp)={vref/2} v(xdut.topn)={vref/2}",
            "",
        ]
    if reltol is not None:
        lines += [f".options reltol={reltol:g}", ""]
    lines += [
        ".control",
        "* XSPICE lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit",
        "* when it holds 'A' devices, which costs time. At 7 a slow and a fast segment stopped on a",
        "* time step of 2.5e-21 s; at 3 that fast segment ran through with the codes it gave at 1",
        "set xtrtol=3",
        "save v(vinp) v(vinn) v(outp) i(VDDSOURCE) i(VREFSOURCE)",
        f"tran 0.1n {stop:.6e} 0 2n",
    ]
    if power_window is not None:
        start, end = power_window
        lines += [
            f"meas tran charge_vdd integ i(VDDSOURCE) from={start:.6e} to={end:.6e}",
            f"meas tran charge_vref integ i(VREFSOURCE) from={start:.6e} to={end:.6e}",
            "echo \"charge_vdd_c = $&charge_vdd\"",
            "echo \"charge_vref_c = $&charge_vref\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(text, name, folder=None):
    if not COSIM.is_file():
        raise SimulationError(f"{COSIM} is missing: run make first")
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if "Timestep too small" in log:
        raise TimeStepError(f"ngspice stopped on its minimum time step in {path}, see {name}.log")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted", log):
        raise SimulationError(f"ngspice failed on {path}, see {name}.log")
    return log


def run_converter(name, folder=None, **deck_arguments):
    """(log, repeated): the deck at FAST_RELTOL, and once more at the sign-off options'
    tolerance if the first run stopped on its minimum time step."""
    try:
        return run(deck(**deck_arguments), name, folder), False
    except TimeStepError:
        return run(deck(**deck_arguments, reltol=None), f"{name}_signoff_reltol", folder), True


def codes(log):
    found = [int(match.group(1)) for match in map(CODE_LINE.match, log.splitlines()) if match]
    if any(not 0 <= code < 1024 for code in found):
        raise SimulationError("a code lies outside 0..1023")
    return found


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if match is None:
        raise SimulationError(f"{name} missing from the simulator's output")
    return float(match.group(1))


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
