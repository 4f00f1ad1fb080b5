"""convert: 31 conversions of a near-Nyquist sine; sine-fit ENOB and the code range."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_deck
from measure import sine


def main():
    phase = adc_deck.sampled_phase()
    step = math.pi / adc_deck.RECORD
    if min(phase % step, step - phase % step) < 0.05 * step:
        adc_deck.fail("start phase lies on a multiple of pi/31, so the record repeats levels")

    conversions = adc_deck.WARMUP + adc_deck.RECORD
    try:
        log = adc_deck.run(adc_deck.deck(conversions), "convert")
        found = adc_deck.codes(log)
    except adc_deck.SimulationError as error:
        adc_deck.fail(str(error))
    if len(found) < conversions:
        adc_deck.fail(f"{len(found)} codes for {conversions} conversions")

    record = found[adc_deck.WARMUP:adc_deck.WARMUP + adc_deck.RECORD]
    try:
        result = sine.enob(record, adc_deck.RECORD_CYCLES)
    except sine.RecordError as error:
        adc_deck.fail(str(error))

    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "codes.txt").write_text("\n".join(map(str, record)) + "\n")
    print(f"enob_fit = {result['enob']:.3f}")
    print(f"code_min = {min(record)}")
    print(f"code_max = {max(record)}")
    print(f"fit_amplitude_lsb = {result['amplitude']:.2f}")
    print(f"fit_offset_lsb = {result['offset'] - 512:.2f}")


if __name__ == "__main__":
    main()
