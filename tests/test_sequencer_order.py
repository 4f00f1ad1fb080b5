import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import adc_deck


def test_bridge_list_matches_wrapper_concatenation():
    # the wrapper sends {ndnu, ndn, pdnu, pdn, clkc, trk}, most significant first
    text = (ROOT / "rtl" / "sequencer_cosim.v").read_text()
    assert "assign digital_out = {ndnu, ndn, pdnu, pdn, clkc, trk};" in text
    assert "output logic [19:0] digital_out" in text
    assert adc_deck.OUTPUTS[0] == "ndnu" and adc_deck.OUTPUTS[-1] == "trk"
    assert len(adc_deck.OUTPUTS) == 20


def test_record_is_coherent_and_not_repeating():
    assert adc_deck.RECORD == 31 and adc_deck.RECORD_CYCLES == 15
    step = 3.141592653589793 / adc_deck.RECORD
    phase = adc_deck.sampled_phase() % step
    assert 0.05 * step < phase < 0.95 * step
