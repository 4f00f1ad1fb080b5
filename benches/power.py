"""power: supply and reference energy of the whole converter over 8 conversions."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_deck

MEASURED = 8


def main():
    start = adc_deck.first_sample_time() + adc_deck.WARMUP * adc_deck.CONVERSION_S
    end = start + MEASURED * adc_deck.CONVERSION_S
    conversions = adc_deck.WARMUP + MEASURED
    try:
        log = adc_deck.run(adc_deck.deck(conversions, power_window=(start, end)), "power")
        charge_vdd = -adc_deck.figure(log, "charge_vdd_c")
        charge_vref = -adc_deck.figure(log, "charge_vref_c")
    except adc_deck.SimulationError as error:
        adc_deck.fail(str(error))

    seconds = end - start
    vdd_uw = charge_vdd * float(os.environ["SIGNOFF_VDD"]) / seconds * 1e6
    vref_uw = charge_vref * float(os.environ["SIGNOFF_VREF"]) / seconds * 1e6
    print(f"vdd_uw = {vdd_uw:.3f}")
    print(f"vref_uw = {vref_uw:.3f}")
    print(f"analog_uw = {vdd_uw + vref_uw:.3f}")


if __name__ == "__main__":
    main()
