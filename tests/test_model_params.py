import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import adc_deck  # noqa: E402
import convert  # noqa: E402
from measure import model_params, weights  # noqa: E402
from measure.sine import RecordError  # noqa: E402

UNIT = 6.3e-15


# known groups: each side's own spread, N 1.5 times P, and a Z of its own
def known_groups(side):
    scale = 1.0 if side == "p" else 1.5
    groups = {}
    for index, (_, group, units) in enumerate(weights.GROUPS):
        groups[group] = units * UNIT * scale * (1 + 0.003 * index)
    groups["Z"] = (9.3e-15 if side == "p" else 21.0e-15) * scale
    return groups


def arrays_log(change=None, drop=None):
    """The arrays deck's lines for known_groups; `change` maps a printed name to its text."""
    lines = ["Circuit: eucsar arrays", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for side in "pn":
        groups = known_groups(side)
        lines.append(f"total_{side}_f = {sum(groups.values()):.6e}")
    for control, group, _ in weights.GROUPS:
        for side in "pn":
            capacitance = known_groups(side)[group]
            lines.append(f"moved_{side}_{control} = "
                         f"{-capacitance if control.startswith('dn') else capacitance:.6e}")
    text = []
    for line in lines:
        name = line.split(" = ")[0]
        if name == drop:
            continue
        if change and name in change:
            line = f"{name} = {change[name]}"
        text.append(line)
    return "\n".join(text) + "\n"


def test_groups_read_back_by_side():
    found = model_params.array_groups(arrays_log())
    for side in "pn":
        for group, value in known_groups(side).items():
            assert found[side][group] == pytest.approx(value, rel=1e-5), (side, group)
    assert found["p"]["V7"] == pytest.approx(128 * UNIT * 1.0, rel=1e-5)
    assert found["n"]["V7"] == pytest.approx(128 * UNIT * 1.5, rel=1e-5)
    assert found["p"]["Z"] == pytest.approx(9.3e-15, rel=1e-3)
    assert found["n"]["Z"] == pytest.approx(31.5e-15, rel=1e-3)


def test_z_is_the_rest_of_the_plate():
    # 5 fF more on TOP that no switch moves is Z's, and no group's
    total = sum(known_groups("p").values()) + 5e-15
    found = model_params.array_groups(arrays_log({"total_p_f": f"{total:.6e}"}))
    assert found["p"]["Z"] == pytest.approx(14.3e-15, rel=1e-3)
    assert found["p"]["V0"] == pytest.approx(known_groups("p")["V0"], rel=1e-5)
    assert found["n"]["Z"] == pytest.approx(31.5e-15, rel=1e-3)


@pytest.mark.parametrize("name", ["moved_p_dn3", "moved_n_up5", "moved_p_dnu"])
def test_moved_of_the_wrong_sign_fails(name):
    value = arrays_log().split(f"{name} = ")[1].split()[0]
    flipped = value[1:] if value.startswith("-") else "-" + value
    with pytest.raises(RecordError):
        model_params.array_groups(arrays_log({name: flipped}))


@pytest.mark.parametrize("drop", ["total_n_f", "moved_p_up0", "moved_n_dnu"])
def test_missing_line_fails(drop):
    with pytest.raises(RecordError):
        model_params.array_groups(arrays_log(drop=drop))


@pytest.mark.parametrize("value", ["1.2.3e-14", "nan", "inf"])
def test_garbled_value_fails(value):
    with pytest.raises(RecordError):
        model_params.array_groups(arrays_log({"moved_n_dn4": value}))


def test_line_printed_twice_fails():
    with pytest.raises(RecordError):
        model_params.array_groups(arrays_log() + "moved_p_dn7 = -8.0e-13\n")


def test_groups_beyond_the_plate_fail():
    total = sum(known_groups("p").values()) - 10e-15
    with pytest.raises(RecordError):
        model_params.array_groups(arrays_log({"total_p_f": f"{total:.6e}"}))


def test_empty_group_reads_zero_but_negative_fails():
    # the 64-unit g-bank group on the 32-unit group's switch: UP6 moves nothing
    g5 = known_groups("p")["G5"] + known_groups("p")["G6"]
    log = arrays_log({"moved_p_up6": "1.0e-22", "moved_p_up5": f"{g5:.6e}"})
    found = model_params.array_groups(log)
    assert found["p"]["G6"] == pytest.approx(0.0, abs=1e-18)
    assert found["p"]["G5"] == pytest.approx(g5, rel=1e-5)
    assert found["p"]["Z"] == pytest.approx(9.3e-15, rel=1e-3)
    with pytest.raises(RecordError):
        model_params.array_groups(arrays_log({"moved_p_up6": "-1.0e-15"}))


def charge_ramp(c1, c2, c3, rising=True, leak=0.0, kink=0.0):
    """A plate ramped through +-0.48 V at 3.2 V/us between flats, as the charge deck drives it;
    returns time, excursion and the driving source's current."""
    time = np.linspace(0.0, 0.5e-6, 2001)
    start, end = 0.1e-6, 0.4e-6
    sign = 1.0 if rising else -1.0
    u = sign * np.clip(-0.48 + 0.96 * (time - start) / (end - start), -0.48, 0.48)
    slope = np.gradient(u, time)
    capacitance = c1 + 2 * c2 * u + 3 * c3 * u ** 2 + kink * np.tanh(u / 0.01)
    return time, u, -(capacitance * slope + leak), (start, end)


@pytest.mark.parametrize("rising", [True, False])
def test_charge_polynomial_known(rising):
    time, u, current, ramp = charge_ramp(100e-15, 20e-15, -8e-15, rising=rising, leak=2e-9)
    c1, c2, c3 = model_params.plate_charge(time, u, current, ramp)
    assert c1 == pytest.approx(100e-15, rel=0.005)
    assert c2 == pytest.approx(20e-15, rel=0.02)
    assert c3 == pytest.approx(-8e-15, rel=0.05)


def test_capacitance_step_stays_out_of_the_odd_part():
    # a capacitance 82 fF below balance and 117 fF above is 99.5 fF of odd charge
    time, u, current, ramp = charge_ramp(99.5e-15, 0.0, 0.0, kink=17.5e-15)
    c1, c2, c3 = model_params.plate_charge(time, u, current, ramp)
    assert c1 == pytest.approx(99.5e-15, rel=0.01)
    assert abs(c3) < 2e-15
    assert c2 > 10e-15


def test_charge_needs_both_sides_of_balance():
    time, u, current, ramp = charge_ramp(100e-15, 0.0, 0.0)
    with pytest.raises(RecordError):
        model_params.plate_charge(time, u * 0.1 + 0.3, current, ramp)


def test_wave_file_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 nan 1 3\n" * 10)
    with pytest.raises(RecordError):
        model_params.read_wave(path, 2)
    with pytest.raises(RecordError):
        model_params.read_wave(tmp_path / "missing.txt", 2)


@pytest.mark.parametrize("lag", [1.2e-9, -0.4e-9])
def test_track_lag_known_with_sign(lag):
    omega = 2 * math.pi * 0.5e6
    times = np.linspace(0.1e-6, 0.9e-6, 6)
    source = 0.5 + 0.47 * np.sin(omega * times)
    track = 0.5 + 0.47 * np.sin(omega * (times - lag))
    slope = 0.47 * omega * np.cos(omega * times)
    assert model_params.track_lag(track, source, slope) == pytest.approx(lag, rel=0.02)


def test_track_lag_needs_a_moving_source():
    with pytest.raises(RecordError):
        model_params.track_lag([0.5, 0.5], [0.5, 0.5], [0.0, 0.0])


@pytest.mark.parametrize("delay", [0.9e-9, -0.6e-9])
def test_sampler_delay_and_polynomial_known(delay):
    frequency = 0.4978e6
    falls = 0.1402e-6 + 0.16e-6 * np.arange(6)
    sources = [(lambda t, s=s: 0.5 - s * 0.472 * math.cos(2 * math.pi * frequency * t))
               for s in (1.0, -1.0) for _ in falls]
    times = np.concatenate([falls, falls])
    x = np.array([source(t + delay) for source, t in zip(sources, times)]) - 0.5
    held = 0.5 - 4.8e-3 + 1.0003 * x + 0.002 * x ** 3
    found, polynomial, residual = model_params.sampler_transfer(times, held, sources, 0.5)
    assert found == pytest.approx(delay, abs=0.01e-9)
    assert polynomial[0] == pytest.approx(-4.8e-3, abs=1e-5)
    assert polynomial[1] == pytest.approx(1.0003, abs=1e-4)
    assert residual < 1e-6


def test_sampler_fit_needs_enough_samples():
    with pytest.raises(RecordError):
        model_params.sampler_transfer([1e-7, 2e-7], [0.5, 0.6], [lambda t: 0.5] * 2, 0.5)


def test_sampler_points_garbled(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("# header\n1 1e-7 0.1 0.9 0.1 0.9\n3 2e-7 0.2 0.8 0.2 0.8\n")
    with pytest.raises(RecordError):
        model_params.read_sampler_points(path, 2)


def test_clock_to_trk_adds_the_logic_delays():
    # half the clock edge, the input bridge, the register, half the output bridge's edge
    expected = adc_deck.EDGE_S / 2 + adc_deck.BRIDGE_S + adc_deck.REGISTER_S + adc_deck.EDGE_S / 2
    assert adc_deck.clock_to_trk_s() == pytest.approx(expected)
    assert adc_deck.clock_to_trk_s() == pytest.approx(0.8e-9)


@pytest.mark.parametrize("first, second, expected", [([1, 5, 9], [2, 5, 7], 2), ([2, 5, 7], [1, 5, 9], 2)])
def test_code_difference_both_orders(first, second, expected):
    assert convert.largest_difference(first, second) == expected


@pytest.mark.parametrize("second", [[1, 2], []])
def test_code_difference_needs_equal_records(second):
    with pytest.raises(RecordError):
        convert.largest_difference([1, 2, 3] if second else [], second)
