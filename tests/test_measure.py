"""Measurement tests."""

import math

import numpy as np
import pytest

from violetmatchline.measure import (
    MeasureError,
    charged_capacitance,
    count_wrong_bits,
    crossing,
    delay,
    earliest_correct_strobe,
    energy_per_bit,
    energy_ratio,
    expected_match_vector,
    feedback_onset,
    first_departure,
    input_threshold,
    last_crossing,
    latch_close,
    leakage_current,
    logic_level,
    lowest_value,
    mean_current,
    mean_value,
    priority_address,
    saturation_headroom,
    sense_margin,
    settled_output,
    settling_time,
    static_trip,
    supply_energy,
    ternary_match,
    worst_delay,
)

NS = 1e-9
PS = 1e-12


def approx(expected, rel=1e-9, absolute=0.0):
    """Tolerance without pytest's 1e-12 absolute floor, which would hide picojoule errors."""
    return pytest.approx(expected, rel=rel, abs=absolute)


def pulse():
    """Rise 0 to 1.2 V over 1-2 ns and fall back over 5-6 ns."""
    t = np.array([0.0, 1.0, 2.0, 5.0, 6.0, 8.0]) * NS
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    return t, v


# Crossing

def test_crossing_rise_and_fall():
    t, v = pulse()
    assert crossing(t, v, 0.6, "rise") == approx(1.5 * NS)
    assert crossing(t, v, 0.6, "fall") == approx(5.5 * NS)
    assert crossing(t, v, 0.3, "rise") == approx(1.25 * NS)
    assert crossing(t, v, 0.3, "fall") == approx(5.75 * NS)


def test_crossing_honours_after_and_before():
    t = np.linspace(0.0, 10.0, 11) * NS
    v = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=float) * 1.2
    assert crossing(t, v, 0.6, "rise") == approx(0.5 * NS)
    assert crossing(t, v, 0.6, "rise", after=1 * NS) == approx(2.5 * NS)
    assert crossing(t, v, 0.6, "fall", after=1.6 * NS) == approx(3.5 * NS)
    assert crossing(t, v, 0.6, "rise", after=2 * NS, before=2.5 * NS) == approx(2.5 * NS)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6, "rise", after=2.6 * NS, before=4.4 * NS)


def test_crossing_skips_edge_before_after():
    t, v = pulse()
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6, "rise", after=1.6 * NS)


def test_crossing_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert crossing(t, [0.0, 0.6, 0.6, 1.2], 0.6, "rise") == approx(1 * NS)
    assert crossing(t, [1.2, 0.6, 0.0, 0.0], 0.6, "fall") == approx(1 * NS)
    with pytest.raises(MeasureError):
        crossing(t, [0.6, 1.2, 1.2, 1.2], 0.6, "rise")
    with pytest.raises(MeasureError):
        crossing(t, [1.2, 0.6, 1.2, 1.2], 0.6, "rise")


def test_crossing_failures():
    t, v = pulse()
    with pytest.raises(MeasureError):
        crossing(t, v, 1.3, "rise")
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6, "either")
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6, "rise", after=2 * NS, before=1 * NS)
    with pytest.raises(MeasureError):
        crossing(t[::-1], v, 0.6, "rise")
    with pytest.raises(MeasureError):
        crossing(t, v[:-1], 0.6, "rise")
    with pytest.raises(MeasureError):
        crossing(t, np.where(v > 1, np.nan, v), 0.6, "rise")
    with pytest.raises(MeasureError):
        crossing([], [], 0.6, "rise")


# Last crossing, latch close and settled output

def square_wave():
    """Rises at 0.5, 2.5, 4.5 ... ns and falls at 1.5, 3.5 ... ns through 0.6 V."""
    t = np.linspace(0.0, 10.0, 11) * NS
    return t, np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=float) * 1.2


def test_last_crossing_on_either_or_one_edge():
    t, v = square_wave()
    assert last_crossing(t, v, 0.6, 0.0, 4.0 * NS) == approx(3.5 * NS)
    assert last_crossing(t, v, 0.6, 0.0, 4.0 * NS, edge="rise") == approx(2.5 * NS)
    assert last_crossing(t, v, 0.6, 0.0, 3.0 * NS, edge="fall") == approx(1.5 * NS)
    assert last_crossing(t, v, 0.6, 2.0 * NS, 3.0 * NS) == approx(2.5 * NS)


def test_last_crossing_failures():
    t, v = square_wave()
    with pytest.raises(MeasureError, match="no crossing"):
        last_crossing(t, v, 0.6, 2.6 * NS, 3.4 * NS)
    with pytest.raises(MeasureError):
        last_crossing(t, v, 0.6, 3.0 * NS, 2.0 * NS)
    with pytest.raises(MeasureError):
        last_crossing(t, v, 0.6, 0.0, None)
    with pytest.raises(MeasureError):
        last_crossing(t, v, 0.6, 0.0, 4.0 * NS, edge="either")
    with pytest.raises(MeasureError):
        last_crossing(t, np.where(v > 1, np.nan, v), 0.6, 0.0, 4.0 * NS)


def clocks(seb_rise, se_l_fall):
    """seb_l low and se_l high from 1 ns, each returning through 0.6 V at the time given."""
    t = np.linspace(0.0, 4.0, 4001) * NS
    seb_l = np.where((t > 1 * NS) & (t < seb_rise), 0.0, 1.2)
    se_l = np.where((t > 1 * NS) & (t < se_l_fall), 1.2, 0.0)
    return t, se_l, seb_l


@pytest.mark.parametrize("seb_rise, se_l_fall", [(2.1 * NS, 2.2 * NS), (2.2 * NS, 2.1 * NS)])
def test_latch_close_takes_the_later_clock(seb_rise, se_l_fall):
    t, se_l, seb_l = clocks(seb_rise, se_l_fall)
    assert latch_close(t, se_l, seb_l, 0.6, 2.0 * NS) == approx(2.2 * NS, rel=1e-3)


def test_latch_close_needs_both_clocks():
    t, se_l, seb_l = clocks(2.1 * NS, 2.2 * NS)
    with pytest.raises(MeasureError):
        latch_close(t, se_l, np.zeros(t.size), 0.6, 2.0 * NS)
    with pytest.raises(MeasureError):
        latch_close(t, se_l, seb_l[:-1], 0.6, 2.0 * NS)


@pytest.mark.parametrize("edge, closed, settled", [(1.5, 3.0, 3.0), (3.5, 3.0, 3.5)])
def test_settled_output_takes_the_later_of_edge_and_close(edge, closed, settled):
    t = np.linspace(0.0, 5.0, 501) * NS
    v = np.interp(t, [0.0, (edge - 0.05) * NS, (edge + 0.05) * NS, 5.0 * NS], [1.2, 1.2, 0.0, 0.0])
    assert settled_output(t, v, 0.6, closed * NS, 1.0 * NS, 4.0 * NS) == approx(settled * NS, rel=1e-3)


def test_settled_output_without_an_edge_settles_at_the_close():
    t = np.linspace(0.0, 5.0, 501) * NS
    assert settled_output(t, np.zeros(t.size), 0.6, 3.0 * NS, 1.0 * NS, 4.0 * NS) == approx(3.0 * NS)


def test_settled_output_failures():
    t = np.linspace(0.0, 5.0, 501) * NS
    v = np.where(t < 1.5 * NS, 1.2, 0.0)
    with pytest.raises(MeasureError):
        settled_output(t, np.where(t < 2 * NS, np.nan, v), 0.6, 3.0 * NS, 1.0 * NS, 4.0 * NS)
    with pytest.raises(MeasureError):
        settled_output(t, v, 0.6, "late", 1.0 * NS, 4.0 * NS)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_first_departure_in_either_direction(sign):
    t = np.linspace(0.0, 4.0, 401) * NS
    v = 0.6 + sign * np.clip((t - 1.0 * NS) / (1.0 * NS), 0.0, 0.5)
    assert first_departure(t, v, 0.5 * NS, 0.12) == approx(1.12 * NS, rel=1e-6)


def test_first_departure_takes_the_earlier_direction():
    t = np.linspace(0.0, 4.0, 401) * NS
    v = np.interp(t, [0.0, 1.0 * NS, 1.5 * NS, 2.0 * NS, 4.0 * NS], [1.2, 1.2, 1.14, 1.2, 0.0])
    assert first_departure(t, v, 0.0, 0.12) == approx((2.0 + 0.12 / 1.2 * 2.0) * NS, rel=1e-6)
    assert first_departure(t, v, 0.0, 0.05) == approx((1.0 + 0.05 / 0.06 * 0.5) * NS, rel=1e-6)


def test_first_departure_failures():
    t = np.linspace(0.0, 4.0, 401) * NS
    v = np.full(t.size, 1.2)
    with pytest.raises(MeasureError, match="stays within"):
        first_departure(t, v, 1.0 * NS, 0.12)
    with pytest.raises(MeasureError):
        first_departure(t, v, 5.0 * NS, 0.12)
    with pytest.raises(MeasureError):
        first_departure(t, v, 1.0 * NS, 0.0)
    with pytest.raises(MeasureError):
        first_departure(t, v[:-1], 1.0 * NS, 0.12)
    with pytest.raises(MeasureError):
        first_departure(t, v, 1.0 * NS, 0.12, before=0.5 * NS)


# Delay

def test_delay_between_edges():
    t = np.linspace(0.0, 10.0, 101) * NS
    search = np.clip((t - 1 * NS) / (0.2 * NS), 0.0, 1.0) * 1.2
    match_line = 1.2 - np.clip((t - 1.7 * NS) / (0.6 * NS), 0.0, 1.0) * 1.2
    assert delay(t, search, match_line, 0.6, 0.6, "rise", "fall") == approx(0.9 * NS)
    with pytest.raises(MeasureError):
        delay(t, search, match_line, 0.6, 0.6, "rise", "rise")
    with pytest.raises(MeasureError):
        delay(t, search, match_line, 0.6, 0.6, "fall", "fall")


def test_delay_uses_edge_after_start():
    t = np.linspace(0.0, 10.0, 101) * NS
    clock = np.where((t > 2 * NS) & (t < 6 * NS), 1.2, 0.0)
    output = np.where((t > 0.5 * NS) & (t < 1 * NS) | (t > 3 * NS), 1.2, 0.0)
    assert delay(t, clock, output, 0.6, 0.6, "rise", "rise") == approx(1.0 * NS)


# Logic level

def test_logic_level():
    t, v = pulse()
    assert logic_level(t, v, 3 * NS, 1.2) == 1
    assert logic_level(t, v, 7 * NS, 1.2) == 0
    assert logic_level(t, v, 1.7 * NS, 1.2) == 1
    assert logic_level(t, v, 1.3 * NS, 1.2) == 0
    with pytest.raises(MeasureError):
        logic_level(t, v, 1.5 * NS, 1.2)
    with pytest.raises(MeasureError):
        logic_level(t, v, 1.3 * NS, 0.6)
    with pytest.raises(MeasureError):
        logic_level(t, v, 9 * NS, 1.2)


# Strobe sweep

def test_earliest_correct_strobe_sorts():
    strobes = [0.9 * NS, 0.3 * NS, 0.7 * NS, 0.5 * NS]
    match_ok = [True, False, True, True]
    miss_ok = [True, True, True, True]
    assert earliest_correct_strobe(strobes, match_ok, miss_ok) == approx(0.5 * NS)
    assert earliest_correct_strobe(strobes[::-1], match_ok[::-1], miss_ok[::-1]) == approx(0.5 * NS)


def test_earliest_correct_strobe_needs_later_strobes_correct():
    strobes = [0.3 * NS, 0.5 * NS, 0.7 * NS, 0.9 * NS]
    assert earliest_correct_strobe(strobes, [1, 1, 1, 1], [1, 0, 1, 1]) == approx(0.7 * NS)
    assert earliest_correct_strobe(strobes, [1, 0, 1, 1], [1, 1, 1, 1]) == approx(0.7 * NS)
    assert earliest_correct_strobe(strobes, [1, 1, 0, 1], [0, 1, 1, 1]) == approx(0.9 * NS)


def test_earliest_correct_strobe_failures():
    with pytest.raises(MeasureError):
        earliest_correct_strobe([0.3 * NS, 0.5 * NS], [True, True], [True, False])
    with pytest.raises(MeasureError):
        earliest_correct_strobe([0.3 * NS, 0.5 * NS], [True, True], [True])
    with pytest.raises(MeasureError):
        earliest_correct_strobe([], [], [])
    with pytest.raises(MeasureError):
        earliest_correct_strobe([0.3 * NS, float("nan")], [True, True], [True, True])
    with pytest.raises(MeasureError):
        earliest_correct_strobe([0.3 * NS, 0.5 * NS], [True, "maybe"], [True, True])


# Worst delay

def test_worst_delay_both_orders():
    assert worst_delay({"ml0": 310 * PS, "ml15": 420 * PS}) == ("ml15", approx(420 * PS))
    assert worst_delay({"ml15": 420 * PS, "ml0": 310 * PS}) == ("ml15", approx(420 * PS))
    assert worst_delay({"ml0": 420 * PS, "ml15": 310 * PS}) == ("ml0", approx(420 * PS))


def test_worst_delay_failures():
    with pytest.raises(MeasureError):
        worst_delay({})
    with pytest.raises(MeasureError):
        worst_delay({"ml0": 310 * PS, "ml1": float("nan")})
    with pytest.raises(MeasureError):
        worst_delay({"ml0": 310 * PS, "ml1": float("inf")})


# Supply energy

def test_supply_energy_constant_source():
    t = np.linspace(0.0, 2.0, 21) * NS
    current = np.full_like(t, -1e-3)
    assert supply_energy(t, current, 1.2, 0.5 * NS, 1.5 * NS) == approx(1.2e-12)
    assert supply_energy(t, -current, 1.2, 0.5 * NS, 1.5 * NS) == approx(-1.2e-12)


def test_supply_energy_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = -1e-3 * np.array([0.0, 1.0, 2.0, 3.0])
    # Expect 1.2 V times 1.5 mA mean over 2 ns
    assert supply_energy(t, current, 1.2, 0.5 * NS, 2.5 * NS) == approx(3.6e-12)


def test_supply_energy_voltage_array():
    t = np.array([0.0, 1.0, 2.0]) * NS
    current = np.array([-1e-3, -1e-3, -1e-3])
    voltage = np.array([0.0, 1.2, 1.2])
    # Expect 0.6 pJ on the rising step and 1.2 pJ on the flat one
    assert supply_energy(t, current, voltage, 0.0, 2 * NS) == approx(1.8e-12)


def test_supply_energy_failures():
    t = np.linspace(0.0, 2.0, 21) * NS
    current = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError):
        supply_energy(t, current, 1.2, 1.5 * NS, 0.5 * NS)
    with pytest.raises(MeasureError):
        supply_energy(t, current, 1.2, 1 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        supply_energy(t, current, 1.2, -0.1 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        supply_energy(t, current, 1.2, 1 * NS, 2.1 * NS)
    with pytest.raises(MeasureError):
        supply_energy(t, current, np.ones(5), 0.5 * NS, 1.5 * NS)
    with pytest.raises(MeasureError):
        supply_energy(t, current, float("nan"), 0.5 * NS, 1.5 * NS)


# Energy per bit

def test_energy_per_bit():
    pj = 1e-12
    assert energy_per_bit(1 * pj, 3 * pj, 8 * pj) == approx((2.875 + 0.5) / 16 * pj)
    assert energy_per_bit(3 * pj, 1 * pj, 8 * pj) == approx((1.125 + 0.5) / 16 * pj)


def test_energy_per_bit_bias_share():
    pj = 1e-12
    assert energy_per_bit(0.0, 0.0, 8 * pj) == approx(8 * pj / 256)
    assert energy_per_bit(2 * pj, 2 * pj, 0.0) == approx(2 * pj / 16)
    assert energy_per_bit(2 * pj, 2 * pj, 8 * pj, lines=8, bits=4, misses=3) == approx(
        (2 + 1) / 4 * pj)


def test_energy_per_bit_failures():
    with pytest.raises(MeasureError):
        energy_per_bit(1e-12, float("nan"), 0.0)
    with pytest.raises(MeasureError):
        energy_per_bit(1e-12, 1e-12, 0.0, lines=0)
    with pytest.raises(MeasureError):
        energy_per_bit(1e-12, 1e-12, 0.0, misses=-1)


def test_energy_ratio():
    assert energy_ratio(0.05e-12, 0.2e-12) == approx(0.25)
    assert energy_ratio(0.2e-12, 0.05e-12) == approx(4.0)
    with pytest.raises(MeasureError):
        energy_ratio(0.05e-12, 0.0)
    with pytest.raises(MeasureError):
        energy_ratio(0.05e-12, -0.2e-12)


# Ternary search

def test_ternary_match():
    assert ternary_match("1010", "1010")
    assert not ternary_match("1010", "1011")
    assert not ternary_match("1011", "1010")
    assert ternary_match("10X0", "1010")
    assert ternary_match("10x0", "1000")
    assert ternary_match("1010", "X01X")
    assert not ternary_match("1010", "X11X")
    assert ternary_match("XXXX", "0110")


@pytest.mark.parametrize("word, key", [
    ("1010", "101"), ("10Z0", "1010"), ("1010", "10-0"), ("", ""), (None, "1010"),
])
def test_ternary_match_failures(word, key):
    with pytest.raises(MeasureError):
        ternary_match(word, key)


def test_expected_match_vector():
    words = ["1100110011001100", "1100110011001101", "XXXXXXXXXXXXXXXX",
             "110011001100110X", "0100110011001100"]
    assert expected_match_vector(words, "1100110011001100") == [1, 0, 1, 1, 0]
    assert expected_match_vector(words, "X100110011001101") == [0, 1, 1, 1, 0]
    with pytest.raises(MeasureError):
        expected_match_vector([], "1100")
    with pytest.raises(MeasureError):
        expected_match_vector(["1100", "110"], "1100")


def test_count_wrong_bits():
    assert count_wrong_bits([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    assert count_wrong_bits([0, 0, 0, 1], [0, 0, 0, 1]) == 0
    with pytest.raises(MeasureError):
        count_wrong_bits([1, 0, 1], [1, 0])
    with pytest.raises(MeasureError):
        count_wrong_bits([1, 0, 2], [1, 0, 1])
    with pytest.raises(MeasureError):
        count_wrong_bits([], [])


def one_hot(*rows, width=16):
    return [int(row in rows) for row in range(width)]


def test_priority_address_known_answer():
    assert priority_address(one_hot(5)) == (5, 1)
    assert priority_address(one_hot(15)) == (15, 1)
    assert priority_address([1] * 16) == (0, 1)


def test_priority_address_lowest_index_wins():
    # the same two rows with the vector reversed, so the other one is lower
    assert priority_address(one_hot(2, 9)) == (2, 1)
    assert priority_address(one_hot(2, 9)[::-1]) == (6, 1)
    assert priority_address(one_hot(0, 15)) == (0, 1)
    assert priority_address(one_hot(14, 15)) == (14, 1)


def test_priority_address_without_match():
    assert priority_address([0] * 16) == (0, 0)


@pytest.mark.parametrize("vector", [[], "0100", [0, 2, 1], [0, None], [0.5, 1], ["1", 0], None, 7])
def test_priority_address_refuses_garbled_vector(vector):
    with pytest.raises(MeasureError):
        priority_address(vector)


# Feedback onset

def test_feedback_onset_ramp_knee():
    slope = 0.2 / NS
    t = np.linspace(0.0, 2.0, 801) * NS
    v = np.where(t < 1 * NS, slope * t, 0.2 + 5 * slope * (t - 1 * NS))
    time, voltage = feedback_onset(t, v, 0.0, 2 * NS)
    assert voltage == approx(0.2, rel=0.0, absolute=2e-3)
    assert time == approx(1 * NS, rel=0.0, absolute=5 * PS)


def test_feedback_onset_exponential():
    base, amplitude, tau = 0.1 / NS, 5e-3, 1 * NS
    t = np.linspace(0.0, 1.0, 2001) ** 1.5 * 5 * NS
    v = base * t + amplitude * np.expm1(t / tau)

    # Solve base + amplitude/tau*exp(t/tau) = 2*start_slope
    window = 0.5 * NS
    start_slope = base + amplitude * math.expm1(window / tau) / window
    expected_time = tau * math.log(tau * (2 * start_slope - base) / amplitude)
    expected_voltage = base * expected_time + amplitude * math.expm1(expected_time / tau)

    time, voltage = feedback_onset(t, v, 0.0, 5 * NS)
    assert time == approx(expected_time, rel=0.0, absolute=2 * PS)
    assert voltage == approx(expected_voltage, rel=0.0, absolute=0.5e-3)


def test_feedback_onset_window_and_offset_start():
    slope = 0.2 / NS
    t = np.linspace(0.0, 3.0, 1201) * NS
    v = np.clip(t - 1 * NS, 0.0, None) * slope
    v = np.where(t < 2 * NS, v, 0.2 + 5 * slope * (t - 2 * NS))
    time, voltage = feedback_onset(t, v, 1 * NS, 3 * NS, window=0.3 * NS)
    assert voltage == approx(0.2, rel=0.0, absolute=2e-3)
    assert time == approx(2 * NS, rel=0.0, absolute=5 * PS)


def test_feedback_onset_failures():
    t = np.linspace(0.0, 2.0, 801) * NS
    slope = 0.2 / NS
    with pytest.raises(MeasureError):
        feedback_onset(t, slope * t, 0.0, 2 * NS)
    with pytest.raises(MeasureError):
        feedback_onset(t, 1.2 - slope * t, 0.0, 2 * NS)
    slowing = np.where(t < 1 * NS, 5 * slope * t, 1.0 + slope * (t - 1 * NS))
    with pytest.raises(MeasureError):
        feedback_onset(t, slowing, 0.0, 2 * NS)
    with pytest.raises(MeasureError):
        feedback_onset(t, slope * t, 0.0, 3 * NS)
    with pytest.raises(MeasureError):
        feedback_onset(t, slope * t, 0.0, 2 * NS, window=2 * NS)


def test_sense_margin_keeps_sign():
    assert sense_margin(0.45, 0.12) == approx(0.33)
    assert sense_margin(0.12, 0.45) == approx(-0.33)
    with pytest.raises(MeasureError):
        sense_margin(float("nan"), 0.1)


# Current

def test_mean_current_keeps_sign():
    t = np.array([0.0, 1.0, 2.0, 4.0]) * NS
    current = np.array([0.0, 1.0, 2.0, 4.0]) * 1e-6
    assert mean_current(t, current, 1 * NS, 3 * NS) == approx(2e-6)
    assert mean_current(t, -current, 0.5 * NS, 1.5 * NS) == approx(-1e-6)


def test_leakage_of_access_transistor_only():
    t = np.linspace(0.0, 100.0, 201) * NS
    zero = np.zeros_like(t)
    pins = {"vdd": zero, "ml": zero, "sl": zero, "slb": zero, "vss": np.full_like(t, 0.3e-9)}
    current = sum(pins.values())
    leak = leakage_current(t, current, 10 * NS, 90 * NS)
    assert leak > 0.0
    assert leak == approx(0.3e-9, rel=0.01)
    assert leakage_current(t, -current, 10 * NS, 90 * NS) == approx(0.3e-9, rel=0.01)


def test_current_window_failures():
    t = np.linspace(0.0, 100.0, 201) * NS
    current = np.full_like(t, 0.3e-9)
    with pytest.raises(MeasureError):
        leakage_current(t, current, 10 * NS, 110 * NS)
    with pytest.raises(MeasureError):
        leakage_current(t, current, -10 * NS, 90 * NS)
    with pytest.raises(MeasureError):
        mean_current(t, current, 90 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        mean_current(t, current[:-1], 10 * NS, 90 * NS)


# Capacitance

def test_charged_capacitance_of_a_linear_ramp():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.clip((t - 1e-9) * 2e-6 / 20e-15, 0.0, None)
    assert charged_capacitance(t, v, 2e-6, 0.05, 0.35) == pytest.approx(20e-15, rel=1e-6)


def test_charged_capacitance_starts_after_the_time_given():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.where(t < 1e-9, 0.3, np.clip((t - 2e-9) * 1e-6 / 10e-15, 0.0, None))
    assert charged_capacitance(t, v, 1e-6, 0.05, 0.35, after=1.5e-9) == pytest.approx(10e-15, rel=1e-6)


@pytest.mark.parametrize("current, low, high", [(0.0, 0.05, 0.35), (-1e-6, 0.05, 0.35), (1e-6, 0.35, 0.05)])
def test_charged_capacitance_rejects_bad_arguments(current, low, high):
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        charged_capacitance(t, t * 1e9, current, low, high)


def test_charged_capacitance_needs_both_crossings():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        charged_capacitance(t, t * 2e8, 1e-6, 0.05, 0.35)


# Bias

def test_mean_value_of_a_step():
    t = np.array([0.0, 1.0, 1.0 + 1e-6, 3.0]) * NS
    v = np.array([0.2, 0.2, 0.8, 0.8])
    assert mean_value(t, v, 0.0, 3 * NS) == approx(0.6, rel=1e-5)
    assert mean_value(t, v, 2 * NS, 3 * NS) == approx(0.8)


def test_saturation_headroom_takes_smallest_margin():
    t = np.linspace(0.0, 4.0, 5) * NS
    vds = np.array([0.40, 0.30, 0.20, 0.30, 0.40])
    vdsat = np.full(5, 0.12)
    assert saturation_headroom(t, vds, vdsat, 0.0, 4 * NS) == approx(0.08)
    assert saturation_headroom(t, vds, vdsat, 3 * NS, 4 * NS) == approx(0.18)


def test_saturation_headroom_of_pmos_uses_magnitudes():
    t = np.linspace(0.0, 2.0, 3) * NS
    vds = np.array([-0.50, -0.45, -0.50])
    vdsat = np.array([-0.10, -0.15, -0.10])
    assert saturation_headroom(t, vds, vdsat, 0.0, 2 * NS) == approx(0.30)


def test_saturation_headroom_negative_in_triode():
    t = np.linspace(0.0, 2.0, 3) * NS
    assert saturation_headroom(t, [0.05, 0.05, 0.05], [0.1, 0.1, 0.1], 0.0, 2 * NS) == approx(-0.05)


def test_saturation_headroom_failures():
    t = np.linspace(0.0, 2.0, 3) * NS
    with pytest.raises(MeasureError):
        saturation_headroom(t, [0.2, 0.2], [0.1, 0.1, 0.1], 0.0, 2 * NS)
    with pytest.raises(MeasureError):
        saturation_headroom(t, [0.2, 0.2, 0.2], [0.1, 0.1, 0.1], 0.0, 3 * NS)
    with pytest.raises(MeasureError):
        saturation_headroom(t, [0.2, 0.2, 0.2], [0.1, 0.1, 0.1], 0.1 * NS, 0.2 * NS)


def decay(amplitude, tau, stop=20 * NS, start=1 * NS):
    """A kick of the given amplitude at start that decays with time constant tau."""
    t = np.linspace(0.0, stop, 20001)
    v = 0.5 + np.where(t >= start, amplitude * np.exp(-(t - start) / tau), 0.0)
    return t, v


@pytest.mark.parametrize("amplitude", [0.02, -0.02])
def test_settling_time_of_exponential(amplitude):
    t, v = decay(amplitude, 1 * NS)
    # 20 mV decays into a 2 mV band after ln(10) time constants
    assert settling_time(t, v, 0.5, 0.002, 1 * NS, 20 * NS) == approx(math.log(10) * NS, rel=1e-3)


def test_settling_time_scales_with_tau_and_band():
    t, v = decay(0.02, 2 * NS)
    assert settling_time(t, v, 0.5, 0.002, 1 * NS, 20 * NS) == approx(2 * math.log(10) * NS, rel=1e-3)
    assert settling_time(t, v, 0.5, 0.005, 1 * NS, 20 * NS) == approx(2 * math.log(4) * NS, rel=1e-3)


def test_settling_time_zero_inside_band():
    t, v = decay(0.001, 1 * NS)
    assert settling_time(t, v, 0.5, 0.002, 1 * NS, 20 * NS) == 0.0


def test_settling_time_takes_last_exit():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * NS
    v = np.array([0.0, 0.01, 0.0, 0.0, 0.01, 0.0, 0.0])
    assert settling_time(t, v, 0.0, 0.005, 0.0, 6 * NS) == approx(4.5 * NS)


def test_settling_time_failures():
    t, v = decay(0.02, 10 * NS)
    with pytest.raises(MeasureError, match="outside the band"):
        settling_time(t, v, 0.5, 0.002, 1 * NS, 20 * NS)
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.5, 0.0, 1 * NS, 20 * NS)
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.5, 0.002, 1 * NS, 30 * NS)
    with pytest.raises(MeasureError):
        settling_time(t, v[:-1], 0.5, 0.002, 1 * NS, 20 * NS)


# Static trip and latch threshold

def test_static_trip_known_value():
    sweep = np.linspace(-0.2, 0.3, 201)
    ml = sweep + 0.001
    fb = np.where(sweep < 0.119, 1.2, 0.0)
    # the feedback node steps between 0.1175 V and 0.12 V, so mid-supply falls half way
    assert static_trip(sweep, ml, fb, 1.2) == pytest.approx(0.11875 + 0.001, abs=1e-9)


def test_static_trip_fails_when_already_tripped():
    sweep = np.linspace(0.0, 0.3, 121)
    with pytest.raises(MeasureError, match="already on"):
        static_trip(sweep, sweep, np.full(sweep.size, 0.02), 1.2)


def test_static_trip_fails_without_a_trip():
    sweep = np.linspace(0.0, 0.3, 121)
    with pytest.raises(MeasureError):
        static_trip(sweep, sweep, np.full(sweep.size, 1.2), 1.2)


def test_input_threshold_known_value():
    sweep = np.linspace(0.0, 1.2, 61)
    output = np.interp(sweep, [0.0, 0.5, 0.6, 1.2], [1.2, 1.2, 0.0, 0.0])
    assert input_threshold(sweep, output, 1.2) == pytest.approx(0.55)


def test_input_threshold_fails_on_garbled_sweep():
    sweep = np.linspace(0.0, 1.2, 61)
    output = np.interp(sweep, [0.0, 0.5, 0.6, 1.2], [1.2, 1.2, 0.0, 0.0])
    output[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        input_threshold(sweep, output, 1.2)


@pytest.mark.parametrize("first, second", [(0.9, 1.0), (1.0, 0.9)])
def test_lowest_value_takes_the_worse_window(first, second):
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.full(t.size, 1.2)
    v[(t > 2e-9) & (t < 3e-9)] = first
    v[(t > 7e-9) & (t < 8e-9)] = second
    assert lowest_value(t, v, [(1e-9, 4e-9), (6e-9, 9e-9)]) == pytest.approx(0.9)


def test_lowest_value_ignores_outside_windows():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.where((t > 4.5e-9) & (t < 5.5e-9), 0.1, 1.2)
    assert lowest_value(t, v, [(1e-9, 4e-9), (6e-9, 9e-9)]) == pytest.approx(1.2)


def test_lowest_value_fails_without_windows():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError, match="no window"):
        lowest_value(t, np.ones(t.size), [])
