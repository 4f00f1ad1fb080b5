import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import adc_deck  # noqa: E402
from first_conversion import LONG_RESETS, LONG_S, POWER_ON_RESETS, RAMP_S, first_code_error  # noqa: E402


def test_equal_codes_read_zero():
    assert first_code_error([990, 990, 990]) == 0


def test_known_shortfall():
    # the power-on fault: a first code 126 LSB short of the later ones
    assert first_code_error([864, 990, 990]) == 126


def test_worst_later_code_in_both_orders():
    assert first_code_error([988, 989, 991]) == 3
    assert first_code_error([988, 991, 989]) == 3


def test_sign_of_the_difference_does_not_matter():
    assert first_code_error([992, 990, 990]) == 2
    assert first_code_error([988, 990, 990]) == 2


def test_a_later_code_off_counts_against_the_first():
    # the first code is the reference's odd one out only when it differs from the rest
    assert first_code_error([990, 990, 993]) == 3


def test_too_few_codes_fail():
    with pytest.raises(ValueError):
        first_code_error([990])
    with pytest.raises(ValueError):
        first_code_error([])


def low_half(t):
    # the bench's clock rises at whole periods
    return (t * adc_deck.CLOCK_HZ) % 1 > 0.5


def test_power_on_timing():
    # reset falls early in the ramp and is released 2 us after it, in the clock's low half,
    # so the first conversion tracks its shortest
    (fall, release), = POWER_ON_RESETS
    assert fall < 0.1 * RAMP_S
    assert release >= RAMP_S + 2e-6
    assert low_half(release)


def test_long_reset_timing():
    # the long reset falls in the tracking phase after the second code, and lasts 100 us
    fall, release = LONG_RESETS[-1]
    assert adc_deck.last_code_time(2) < fall < adc_deck.last_code_time(2) + 2 / adc_deck.CLOCK_HZ
    assert release - fall == pytest.approx(LONG_S)
    assert low_half(release)


@pytest.fixture
def environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def instances(text, cell):
    return {line.split()[0]: line.split()[1:3] for line in text.splitlines()
            if line.startswith("X") and line.split()[-1] == cell}


@pytest.mark.skipif(not adc_deck.STDCELLS.is_file(), reason="the kit's cell netlists are not here")
def test_cell_drivers_one_buffer_a_pin(environment):
    text = adc_deck.deck(3, trim_code=9, resets=POWER_ON_RESETS, supply_ramp_s=RAMP_S,
                         cell_drivers=True)
    drivers = instances(text, "sg13g2_buf_2")
    # TRK, CLKC, 34 DAC pins and 4 trim pins
    assert len(drivers) == 40
    # the sequencer's pup is its ndn register and nup its pdn register
    assert drivers["XDRIVEPUP3"] == ["pup3_pin", "ndn3"]
    assert drivers["XDRIVENUP0"] == ["nup0_pin", "pdn0"]
    assert drivers["XDRIVEPDNU"] == ["pdnu_pin", "pdnu"]
    assert drivers["XDRIVETRIM3"] == ["trim3_pin", "vdd"] and drivers["XDRIVETRIM2"] == ["trim2_pin", "0"]
    assert drivers["XDRIVETRIM0"] == ["trim0_pin", "vdd"]
    assert instances(text, "sg13g2_buf_1") == {"XRECEIVE": ["comp", "outp"]}
    assert "VTRIM" not in text and ".ic " not in text
    assert "VDDSOURCE vddsource 0 pwl(0 0 2.000000e-08 {vdd})" in text
    macro = " ".join(line.lstrip("+") for line in text.split("XDUT ")[1].split("eucsar")[0].splitlines())
    assert macro.split()[:13] == ["vinp", "vinn", "vref", "vdd", "0", "trk_pin", "clkc_pin", "outp",
                                  "outn", "trim3_pin", "trim2_pin", "trim1_pin", "trim0_pin"]
    assert macro.split()[13:] == [pin + "_pin" for pin, _ in adc_deck.DAC_PINS]


def test_cell_drivers_need_the_kit_cells(environment, monkeypatch, tmp_path):
    monkeypatch.setattr(adc_deck, "STDCELLS", tmp_path / "missing.spice")
    with pytest.raises(adc_deck.SimulationError):
        adc_deck.deck(3, cell_drivers=True)


def test_reset_source_holds_each_reset():
    line = adc_deck.reset_source(((1e-9, 2e-6), (3e-6, 4e-6)))
    assert line == ("VRESET reset_n 0 pwl(0 {vdd} 1.000000e-09 {vdd} 1.200000e-09 0 1.999800e-06 0"
                    " 2.000000e-06 {vdd} 3.000000e-06 {vdd} 3.000200e-06 0 3.999800e-06 0"
                    " 4.000000e-06 {vdd})")
