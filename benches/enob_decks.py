"""Block decks that give the model its parameters: array groups and top-plate charge, comparator
noise, sampler. Shared by the enob bench and the model part of convert."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import adc_deck  # noqa: E402
from measure import model_params, offset, weights  # noqa: E402

VCM = 0.5
AC_HZ = 1e6
# a cdac side's switch inputs in its port order
SWITCH_INPUTS = [control for control, _, _ in weights.GROUPS]

# sampler deck: five samples in 1 us while the record's near-Nyquist sine rises from its trough
# to its peak on P (falls on N); TRK tracks 170 ns and holds 20 ns. Each TRK event costs about
# 0.3 s of CPU, which is what limits the count.
SAMPLER_PERIOD_S = 190e-9
SAMPLER_TRACK_S = 170e-9
SAMPLER_SAMPLES = 5
SAMPLER_STOP_S = 0.97e-6
SAMPLER_HOLD_READ_S = 5e-9
SAMPLER_TRACK_READ_S = 2e-9
SAMPLER_AMPLITUDE = 0.5 * 10 ** (adc_deck.LEVEL_DBFS / 20)
SOURCE_OHM = adc_deck.SOURCE_OHM
EDGE_S = adc_deck.EDGE_S


# CPU seconds of each deck run, by name, for the bench's own record
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    """ngspice failed, or printed something a bench can't read."""


def run(text, folder, name):
    """Runs one deck in `folder`; returns its output. One thread, as signoff sets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cir").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True,
                            text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted", log):
        raise SimulationError(f"ngspice failed on {folder / name}.cir, see {name}.log")
    return log


def units_netlist(netlist_text):
    """The netlist with each m= group of its cdac_array typed out as single units, in place.

    The kit draws a capacitor's mismatch once an instance, so a group with m= would share one
    draw. Only the schematic holds cdac_array: an extracted cdac is one flat subcircuit with one
    kit instance a drawn unit, and comes back as it is."""
    if not re.search(r"(?im)^\.subckt\s+cdac\s", netlist_text):
        raise SimulationError("the netlist holds no cdac")
    match = re.search(r"(?ims)^\.subckt\s+cdac_array\b.*?^\.ends\b[^\n]*", netlist_text)
    if match is None:
        return netlist_text
    # continuation lines joined, so an m= on one is found
    joined = re.sub(r"\n\+", " ", match.group(0))
    lines = []
    for line in joined.splitlines():
        fields = line.split()
        multiplier = [field for field in fields if field.lower().startswith("m=")]
        if fields and fields[0][0] in "Xx" and multiplier:
            count = int(float(multiplier[0].split("=", 1)[1]))
            if count < 1:
                raise SimulationError(f"cdac_array: {fields[0]} has {multiplier[0]}")
            rest = [field for field in fields[1:] if not field.lower().startswith("m=")]
            lines += [f"{fields[0]}_{index} " + " ".join(rest) for index in range(count)]
        else:
            lines.append(line)
    return netlist_text[:match.start()] + "\n".join(lines) + netlist_text[match.end():]


def wire_load_f(name):
    """A top-plate wire load of cells/eucsar.spice, in farads."""
    text = (ROOT / "cells" / "eucsar.spice").read_text()
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([0-9.]+)f\s*$", text)
    if match is None:
        raise SimulationError(f"{name} missing from cells/eucsar.spice")
    return float(match.group(1)) * 1e-15


def arrays_deck(header, netlist):
    """Both cdac cells, each with its own VREF source, their top plates driven by ac 1 V over
    vref/2 and every switch input low, as tracking leaves them (v-bank and C0 at VREF, g-bank
    and Z at VSS). Each state raises one switch input on both sides, which moves its group's
    ac current, and no other, between the side's VREF source and VSS; the change is the group's
    capacitance to TOP, with the wiring its bottom plate carries under TOP. One .ac a state
    (18), in one process; TOP's whole capacitance is read in the first."""
    ports = " ".join(SWITCH_INPUTS)
    lines = [
        "EUCSAR arrays: each switched group's capacitance to TOP, and TOP's whole capacitance",
        f".include {header}",
        f".include {netlist}",
        ".csparam supply = {vdd}",
        "VDDSOURCE vdd 0 {vdd}",
    ]
    for side in "pn":
        lines += [
            f"VREF{side.upper()} vref{side} 0 {{vref}}",
            f"VTOP{side.upper()} top{side} 0 dc {{vref/2}} ac 1",
            f"XDAC{side.upper()} top{side} vref{side} vdd 0 {ports} cdac",
        ]
    lines.append("* switch inputs, all low: tracking")
    lines += [f"V{control.upper()} {control} 0 0" for control in SWITCH_INPUTS]
    lines += [
        ".control",
        # every node's vector, kept for 18 plots, took a third of the deck's CPU
        "save i(VREFP) i(VREFN) i(VTOPP) i(VTOPN)",
        'set high = "$&supply"',
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "set base = $curplot",
        f"let omega = {2 * math.pi * AC_HZ:.9e}",
    ]
    for side in "pn":
        lines += [
            f"let base_{side} = imag(i(VREF{side.upper()}))",
            f"let total_{side} = -imag(i(VTOP{side.upper()})) / omega",
            f'echo "total_{side}_f = $&total_{side}"',
        ]
    lines.append(f"foreach control {ports}")
    lines.append("  alter v$control dc = $high")
    lines.append(f"  ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for side in "pn":
        lines += [
            f"  let moved = (imag(i(VREF{side.upper()})) - {{$base}}.base_{side})"
            " / {$base}.omega",
            f'  echo "moved_{side}_$control = $&moved"',
        ]
    lines += ["  alter v$control dc = 0", "end", ".endc", ".end", ""]
    return "\n".join(lines)


# charge deck: from balance the differential top-plate level falls to -SWING, ramps to +SWING
# with the comparator amplifying (CLK low), CLK rises, and it ramps back with PRST shorting the
# preamps; each ramp lies between two flat stretches that give the leakage to take out
SWING = 0.96
CHARGE_POINTS = ((0.0, 0.0), (0.05e-6, -SWING), (0.1e-6, -SWING), (0.4e-6, SWING),
                 (0.55e-6, SWING), (0.85e-6, -SWING), (0.9e-6, -SWING))
CHARGE_CLOCK_S = 0.45e-6
CHARGE_WINDOWS = {"amplify": (0.1e-6, 0.4e-6), "reset": (0.55e-6, 0.85e-6)}
CHARGE_STOP_S = 0.9e-6


def latch_replica():
    """benches/noise.sp's latch replica, to run on this deck's XCOMP."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    replica = re.search(r"(?ms)^\* latch input pair replica.*?(?=^\.control)", text)
    if replica is None or "VRX" not in replica.group(0).upper():
        raise SimulationError("benches/noise.sp no longer has its latch replica")
    return replica.group(0).rstrip()


# the latch's integration as benches/noise.sp takes it: its pair's current charges about
# 5 fF a side through 0.4 V
LATCH_NODE_F = 5e-15
LATCH_SWING_V = 0.4

# the chain's noise against VTOPP, and the replica's input density at 100 MHz (point 20)
NOISE_CONTROL = [
    "noise v(xcomp.p2p, xcomp.p2n) VTOPP dec 20 100k 10g",
    "setplot noise1",
    "let gain = onoise_spectrum[0] / inoise_spectrum[0]",
    "let chain_out = integ(onoise_spectrum * onoise_spectrum)",
    "let chain_in_uv = sqrt(chain_out[length(chain_out) - 1]) / gain * 1e6",
    'echo "chain_gain = $&gain"',
    'echo "chain_noise_uv = $&chain_in_uv"',
    "noise v(lout) vlatch dec 20 10meg 1g",
    "setplot noise3",
    "let density = inoise_spectrum[20]",
    'echo "latch_density = $&density"',
]


def comparator_noise_uv(chain_uv, gain, latch_density, replica_amperes):
    """benches/noise.sp's estimate: the chain's input noise and the latch's, referred back
    through the chain's gain, added in power. The latch integrates white noise over
    T = C V / I, a noise bandwidth of 1 / (2 T)."""
    if not (chain_uv > 0 and gain > 0 and latch_density > 0 and replica_amperes != 0):
        raise SimulationError("the noise analyses gave no usable figure")
    integration = LATCH_NODE_F * LATCH_SWING_V / abs(replica_amperes)
    latch_uv = latch_density * math.sqrt(1 / (2 * integration)) * 1e6
    return math.sqrt(chain_uv ** 2 + (latch_uv / gain) ** 2)


def charge_deck(header, netlist, noise=True, nodesets=(), operating_point=False):
    """Both top plates as the converter holds them, without their arrays: the samplers in hold
    with the input source behind them, the comparator with its bias, the wire loads. The plates
    are driven differentially and the waveform file gives the charge each takes.

    With `noise`, the comparator's input-referred noise is first estimated at the balanced
    operating point as benches/noise.sp does it (an estimate from .noise), on the same
    comparator, so one process and one draw serve both; the replica's current is read at the
    transient's first point, which is the same operating point, to save an op of its own. The
    plates are driven by sources here, not through 1 kohm, which is closer to the 3.3 pF that
    holds them in the converter.

    With `operating_point` the deck only prints its operating point, whose node voltages, as
    `nodesets`, let each later operating point converge in a few Newton steps: on the drawn
    comparator each one otherwise takes about 400 gmin-stepping iterations, about 1.4 s."""
    pwl_p = " ".join(f"{t:.4e} {VCM + level / 2:.6f}" for t, level in CHARGE_POINTS)
    pwl_n = " ".join(f"{t:.4e} {VCM - level / 2:.6f}" for t, level in CHARGE_POINTS)
    lines = [
        "EUCSAR top plates: charge of the samplers, the comparator and the wires",
        f".include {header}",
        f".include {netlist}",
        # Newton from zero never converges on the comparator and its bias, and the 500
        # iterations the configuration allows cost about a second before gmin stepping starts
        ".option reltol=1e-3" + ("" if nodesets else " noopiter"),
        *nodesets,
        "VDDSOURCE vdd 0 {vdd}",
        f"VCM cm 0 {VCM}",
        f"VTOPP topp 0 dc {VCM} ac 1 pwl({pwl_p})",
        f"VTOPN topn 0 pwl({pwl_n})",
    ]
    for side in "PN":
        lines += [
            f"RSOURCE{side} cm vin{side.lower()} {SOURCE_OHM}",
            f"XSAMPLE{side} vin{side.lower()} top{side.lower()} 0 vdd 0 bootstrap",
            f"CWIRETOP{side} top{side.lower()} 0 {wire_load_f('CWIRETOP' + side):.4e}",
        ]
    lines += [
        f"VCLK clk 0 pwl(0 0 {CHARGE_CLOCK_S:.4e} 0 {CHARGE_CLOCK_S + EDGE_S:.4e} {{vdd}})",
        "VTRIMH trimh 0 {vdd}",
        "VTRIML triml 0 0",
        "XCOMP topp topn clk outp outn trimh triml triml triml vbp vdd 0 comparator",
        "COUTP outp 0 3f",
        "COUTN outn 0 3f",
        "XBIAS vbp vdd 0 bias",
        "CWIREVBP vbp 0 20f",
    ]
    if operating_point:
        return "\n".join(lines + [".control", "op", "print all", ".endc", ".end", ""])
    control, saved = [], "v(topp) v(topn) i(VTOPP) i(VTOPN)"
    if noise:
        lines.append(latch_replica())
        control = NOISE_CONTROL
        saved += " i(VRX)"
    lines += [".control"] + control + [
        f"save {saved}",
        f"tran 10n {CHARGE_STOP_S:.4e} 0 10n",
        f"wrdata charge_wave.txt {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sampler_source(time_s, frequency_hz, side):
    """Source voltage of one side ('p' or 'n') of the sampler deck at `time_s`: a sine at its
    trough on P at time zero."""
    sign = 1.0 if side == "p" else -1.0
    return VCM - sign * SAMPLER_AMPLITUDE * math.cos(2 * math.pi * frequency_hz * time_s)


def sampler_deck(header, netlist, load_p_f, load_n_f, frequency_hz):
    """The two bootstraps, each into its lumped top-plate load, tracking the record's sine
    through 200 ohm; TRK from a logic driver with 0.2 ns edges.

    Writes each TRK 50 % falling crossing, the held plates 5 ns after it and the tracking
    plates 2 ns before it to sampler_points.txt. The deck runs at reltol 1e-3, not the
    configuration's 1e-4: that halves its CPU and moved the held values by at most 40 uV and
    the crossings by 10 ps in a tt comparison."""
    phase_deg = -90.0
    lines = [
        "EUCSAR sampler into a lumped top-plate load",
        f".include {header}",
        f".include {netlist}",
        "VDDSOURCE vddsource 0 {vdd}",
        "RVDDSOURCE vddsource vdd 1",
        f"VSOURCEP sourcep 0 sin({VCM} {SAMPLER_AMPLITUDE:.6f} {frequency_hz:.6f} 0 0 {phase_deg:.6f})",
        f"VSOURCEN sourcen 0 sin({VCM} {-SAMPLER_AMPLITUDE:.6f} {frequency_hz:.6f} 0 0 {phase_deg:.6f})",
        f"RSOURCEP sourcep vinp {SOURCE_OHM}",
        f"RSOURCEN sourcen vinn {SOURCE_OHM}",
        "* logic driver, two inverters",
        ".subckt logic_driver IN OUT VDD VSS",
        "XN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
        "XP1 MID IN VDD VDD sg13_lv_pmos w=1u l=0.13u",
        "XN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "XP2 OUT MID VDD VDD sg13_lv_pmos w=2u l=0.13u",
        ".ends logic_driver",
        f"VTRK trksource 0 pulse(0 {{vdd}} 0 {EDGE_S} {EDGE_S} "
        f"{SAMPLER_TRACK_S - EDGE_S:.6e} {SAMPLER_PERIOD_S:.6e})",
        "XTRK trksource trk vdd 0 logic_driver",
        "XSAMPLEP vinp topp trk vdd 0 bootstrap",
        "XSAMPLEN vinn topn trk vdd 0 bootstrap",
        f"CLOADP topp 0 {load_p_f:.6e}",
        f"CLOADN topn 0 {load_n_f:.6e}",
        f".ic v(topp)={VCM} v(topn)={VCM}",
        ".option reltol=1e-3",
        ".control",
        "save v(trk) v(topp) v(topn) v(vdd)",
        f"tran 0.1n {SAMPLER_STOP_S:.6e} 0 5n",
        "meas tran supply find v(vdd) at=1n",
        "let half = supply / 2",
        "let k = 1",
        'echo "# index trk_fall_s held_p held_n track_p track_n" > sampler_points.txt',
        f"while k <= {SAMPLER_SAMPLES}",
        "  meas tran fall when v(trk)=half fall=$&k",
        f"  let thold = fall + {SAMPLER_HOLD_READ_S:g}",
        f"  let ttrack = fall - {SAMPLER_TRACK_READ_S:g}",
        "  meas tran heldp find v(topp) at=$&thold",
        "  meas tran heldn find v(topn) at=$&thold",
        "  meas tran trackp find v(topp) at=$&ttrack",
        "  meas tran trackn find v(topn) at=$&ttrack",
        '  echo "$&k $&fall $&heldp $&heldn $&trackp $&trackn" >> sampler_points.txt',
        "  unlet fall thold ttrack heldp heldn trackp trackn",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figure(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if match is None:
        raise SimulationError(f"{name} missing from the simulator's output")
    return float(match.group(1))


def block_parameters(folder, header, netlist, frequency_hz, noise=True):
    """Runs the block decks in `folder` and returns the model's parameters, a dict of
    'name value' entries, and a dict of figures worth printing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    units = folder / "cells_units.spice"
    units.write_text(units_netlist(Path(netlist).read_text()))
    parameters = {"vref": 1.0, "vcm": VCM, "temp_c": float(os.environ.get("SIGNOFF_TEMP", 27))}
    figures = {}

    groups = model_params.array_groups(run(arrays_deck(header, units), folder, "arrays"))
    array = {}
    for side in "pn":
        for bit in range(8):
            parameters[f"cv_{side}{bit}"] = groups[side][f"V{bit}"]
            parameters[f"cg_{side}{bit}"] = groups[side][f"G{bit}"]
        parameters[f"c0_{side}"] = groups[side]["C0"]
        parameters[f"cz_{side}"] = groups[side]["Z"]
        array[side] = sum(groups[side].values())
        figures[f"array_{side}_pf"] = array[side] * 1e12
        figures[f"cz_{side}_ff"] = groups[side]["Z"] * 1e15

    operating_point = run(charge_deck(header, netlist, noise, operating_point=True), folder,
                          "charge_op")
    try:
        nodesets = offset.nodesets(operating_point)
    except ValueError as error:
        raise SimulationError(f"charge_op: {error}") from error
    log = run(charge_deck(header, netlist, noise, nodesets), folder, "charge")
    time, columns = model_params.read_wave(folder / "charge_wave.txt", 5 if noise else 4)
    plate_p, plate_n, current_p, current_n = columns[:4]
    # Within one ramp P rises and N falls, and the fitted linear term reads a few fF higher on
    # the falling side at every state (the comparator's charge lags the ramp a little), so the
    # two sides are averaged; they differ by far less through the comparator's mismatch.
    for state, ramp in CHARGE_WINDOWS.items():
        sides = [model_params.plate_charge(time, plate - VCM, current, ramp)
                 for plate, current in ((plate_p, current_p), (plate_n, current_n))]
        for power in (1, 2, 3):
            value = 0.5 * (sides[0][power - 1] + sides[1][power - 1])
            parameters[f"cp{power}_{state}_p"] = value
            parameters[f"cp{power}_{state}_n"] = value
        figures[f"cp_{state}_ff"] = parameters[f"cp1_{state}_p"] * 1e15
        figures[f"cp_{state}_sides_ff"] = (sides[1][0] - sides[0][0]) * 1e15

    if noise:
        parameters["comp_noise"] = comparator_noise_uv(
            figure(log, "chain_noise_uv"), figure(log, "chain_gain"),
            figure(log, "latch_density"), columns[4][0]) * 1e-6
        figures["comp_noise_uv"] = parameters["comp_noise"] * 1e6

    load_p = array["p"] + parameters["cp1_amplify_p"]
    load_n = array["n"] + parameters["cp1_amplify_n"]
    run(sampler_deck(header, netlist, load_p, load_n, frequency_hz), folder, "sampler")
    falls, held_p, held_n, track_p, track_n = model_params.read_sampler_points(
        folder / "sampler_points.txt", SAMPLER_SAMPLES)
    track_times = falls - SAMPLER_TRACK_READ_S
    sources = [sampler_source(t, frequency_hz, side) for side in "pn" for t in track_times]
    slopes = [(sampler_source(t + 1e-12, frequency_hz, side)
               - sampler_source(t - 1e-12, frequency_hz, side)) / 2e-12
              for side in "pn" for t in track_times]
    lag = model_params.track_lag(np.concatenate([track_p, track_n]), sources, slopes)
    delay, polynomial, residual = model_params.sampler_transfer(
        np.concatenate([falls, falls]), np.concatenate([held_p, held_n]),
        [(lambda t, side=side: sampler_source(t, frequency_hz, side))
         for side in "pn" for _ in falls], VCM)
    for power, value in enumerate(polynomial):
        parameters[f"sampler{power}_p"] = value
        parameters[f"sampler{power}_n"] = value
    parameters["track_lag"] = lag * 1e9
    parameters["aperture"] = (delay + lag) * 1e9
    figures.update(track_lag_ns=lag * 1e9, aperture_ns=(delay + lag) * 1e9,
                   sampler_gain=polynomial[1], sampler_pedestal_mv=polynomial[0] * 1e3,
                   sampler_fit_uv=residual * 1e6)
    return parameters, figures


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


MODEL_BINARY = ROOT / "build" / "model" / "eucsar_model_tb"


def run_model(folder, parameters, arguments, name="model"):
    """The sequencer and the model (Verilator build of model/eucsar_model_tb.sv); returns codes."""
    if not MODEL_BINARY.is_file():
        raise SimulationError(f"{MODEL_BINARY} is missing: run make first")
    folder = Path(folder).resolve()
    params = folder / f"{name}_parameters.txt"
    codes = folder / f"{name}_codes.txt"
    write_parameters(params, parameters)
    result = subprocess.run([str(MODEL_BINARY), f"+params={params}", f"+codes={codes}"]
                            + list(arguments), cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not codes.is_file():
        raise SimulationError(f"the model failed, see {name}.log")
    found = [int(line) for line in codes.read_text().split()]
    if any(not 0 <= code < 1024 for code in found):
        raise SimulationError("the model gave a code outside 0..1023")
    return found
