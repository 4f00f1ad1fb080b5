"""first_conversion: the first code after a reset against the codes that follow it, on a held
input near the top of the range.

With no argument: VDD ramps up from 0 V with rst_n low, as a power-on reset holds it, and
rst_n is released once the bias has started. With `long-reset`: the converter converts, then
rst_n is held low for 100 us while the input moves on, as a multiplexer settling onto a new
channel. Prints the codes and `first_code_error_lsb`, the largest difference between the first
code after the release and each later one."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_deck
from measure import cpu

AFTER_RELEASE = 3
LEVEL_V = 0.9

# power-on: rst_n falls 1 ns into the ramp, while VDD is still near 0 V, since Verilator sees
# no edge in a reset that is low from time zero. It is released 2 us after the ramp ends (the
# bias starts within 0.7 us), in the clock's low half, where the first tracking is shortest.
RAMP_S = 20e-9
POWER_ON_RESETS = ((1e-9, 2.05e-6),)

# long reset: two conversions at 0.90 V, then rst_n low for 100 us from just after the second
# code while the input rises 0.5 mV/us to 0.95 V, where it stays
BEFORE_LONG = 2
LONG_S = 100e-6
LONG_FALL_S = adc_deck.last_code_time(BEFORE_LONG) + 25e-9
LONG_RESETS = ((adc_deck.RESET_LOW_S, adc_deck.RESET_S), (LONG_FALL_S, LONG_FALL_S + LONG_S))
LONG_TO_V = 0.95


def first_code_error(codes):
    """Largest difference in LSB between the first code and each code after it."""
    if len(codes) < 2:
        raise ValueError(f"{len(codes)} codes: a first code and at least one later one are needed")
    first = codes[0]
    return max(abs(first - code) for code in codes[1:])


def side(sign, level):
    """One input's level about the common mode, for a differential level in volts."""
    return "{vref/2 %s %.6f}" % ("+" if sign > 0 else "-", level / 2)


def sources(positive, negative):
    return [
        "* input, 200 ohm a side",
        f"VSINEP sinep 0 {positive}",
        f"VSINEN sinen 0 {negative}",
    ]


def held_input():
    return sources(side(1, LEVEL_V), side(-1, LEVEL_V))


def moving_input():
    """0.90 V differential until rst_n falls, then 0.5 mV/us up to 0.95 V at the release."""
    fall, release = LONG_RESETS[-1]
    return sources(*(f"pwl(0 {side(sign, LEVEL_V)} {fall:.6e} {side(sign, LEVEL_V)}"
                     f" {release:.6e} {side(sign, LONG_TO_V)})" for sign in (1, -1)))


def main():
    long_reset = sys.argv[1:] == ["long-reset"]
    if sys.argv[1:] and not long_reset:
        adc_deck.fail(f"unknown arguments {sys.argv[1:]}: none, or long-reset")
    try:
        if long_reset:
            before = BEFORE_LONG
            log, _ = adc_deck.run_converter("long_reset", conversions=AFTER_RELEASE,
                                            resets=LONG_RESETS, inputs=moving_input(),
                                            cell_drivers=True)
        else:
            before = 0
            log, _ = adc_deck.run_converter("power_on", conversions=AFTER_RELEASE,
                                            resets=POWER_ON_RESETS, supply_ramp_s=RAMP_S,
                                            inputs=held_input(), cell_drivers=True)
        found = adc_deck.codes(log)
        if len(found) != before + AFTER_RELEASE:
            raise adc_deck.SimulationError(
                f"{len(found)} codes, {before} before the reset and {AFTER_RELEASE} after it expected")
        after = found[before:]
        error = first_code_error(after)
    except (adc_deck.SimulationError, ValueError) as failure:
        adc_deck.fail(str(failure))
    for index, code in enumerate(found[:before]):
        print(f"# before the reset, conversion {index + 1}: code {code}")
    for index, code in enumerate(after):
        print(f"# after the release, conversion {index + 1}: code {code}")
    print(f"first_code = {after[0]}")
    print(f"first_code_error_lsb = {error}")
    print(cpu.line())


if __name__ == "__main__":
    main()
