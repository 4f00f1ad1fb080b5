"""convert: 31 conversions of a near-Nyquist sine; sine-fit ENOB and the code range."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_deck
from measure import sine

# Conversions share nothing across a tracking phase but the bias and the sequencer's state, so
# the record runs as four segments side by side, one ngspice thread each. Every segment has its
# own reset and warm-up conversion, and its sine starts where the whole record's would be.
SEGMENTS = (8, 8, 8, 7)


def segment(index, first_kept, kept):
    name = f"segment{index}"
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    conversions = adc_deck.WARMUP + kept
    phase = adc_deck.segment_phase_deg(first_kept)
    log = adc_deck.run(adc_deck.deck(conversions, start_phase_deg=phase), name, folder)
    found = adc_deck.codes(log)
    if len(found) < conversions:
        raise adc_deck.SimulationError(f"{name}: {len(found)} codes for {conversions} conversions")
    return found[adc_deck.WARMUP:conversions]


def main():
    phase = adc_deck.sampled_phase()
    step = math.pi / adc_deck.RECORD
    if min(phase % step, step - phase % step) < 0.05 * step:
        adc_deck.fail("start phase lies on a multiple of pi/31, so the record repeats levels")
    if sum(SEGMENTS) != adc_deck.RECORD:
        adc_deck.fail("the segments do not add up to the record")

    starts = [sum(SEGMENTS[:index]) for index in range(len(SEGMENTS))]
    with ThreadPoolExecutor(max_workers=len(SEGMENTS)) as pool:
        jobs = [pool.submit(segment, index, start, kept)
                for index, (start, kept) in enumerate(zip(starts, SEGMENTS))]
        try:
            record = [code for job in jobs for code in job.result()]
        except adc_deck.SimulationError as error:
            adc_deck.fail(str(error))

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
