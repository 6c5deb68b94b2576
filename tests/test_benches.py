"""Tests of the testbench measurement code"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import droop  # noqa: E402
import macro  # noqa: E402

VDD = 1.2


def read_program(word, previous=0x00):
    return macro.Program(cycles=[macro.Cycle()] * 3, memory={}, reads={1: word}, dout_start=previous)


def read_values(word, edge_delay_ns=1.5, clock_delay_ns=0.05, corrupt_bit=None):
    edge = macro.edge_ns(1)
    values = {"c1": (edge + clock_delay_ns) * 1e-9}
    for bit in range(8):
        level = word >> bit & 1
        if bit == corrupt_bit:
            level ^= 1
        values[f"r1_{bit}"] = VDD * level
        values[f"a1_{bit}"] = (edge + edge_delay_ns + 0.01 * bit) * 1e-9
    return values


def test_measures_cover_only_changing_bits():
    print("measures for a read that changes four bits")
    lines, names = macro.measures_for(read_program(0x0F, previous=0x00), VDD)
    assert sorted(name for name in names if name.startswith("a")) == [f"a1_{bit}" for bit in range(4)]
    assert any("find v(DOUT7)" in line for line in lines)


def test_access_time_is_the_worst_edge():
    print("worst access over the bits that moved")
    result = macro.evaluate(read_values(0xFF, edge_delay_ns=1.5), read_program(0xFF), VDD)
    assert result["errors"] == 0
    assert result["access_ns"] == pytest.approx(1.5 - 0.05 + 0.07, abs=1e-6)


def test_access_time_doubles_with_a_slow_edge():
    fast = macro.evaluate(read_values(0xFF, edge_delay_ns=1.0), read_program(0xFF), VDD)["access_ns"]
    slow = macro.evaluate(read_values(0xFF, edge_delay_ns=2.0), read_program(0xFF), VDD)["access_ns"]
    assert fast == pytest.approx(1.02, abs=1e-6)
    assert slow == pytest.approx(2.02, abs=1e-6)


def test_edge_before_the_clock_is_invalid():
    print("an output edge ahead of the clock edge is no access time")
    values = read_values(0xFF, edge_delay_ns=-0.5)
    assert macro.evaluate(values, read_program(0xFF), VDD)["access_ns"] == float("inf")


def test_wrong_bit_counts_as_error():
    result = macro.evaluate(read_values(0xA5, corrupt_bit=2), read_program(0xA5), VDD)
    assert result["errors"] == 1
    assert "bit 2" in result["failures"][0]


def test_mid_rail_level_is_an_error():
    values = read_values(0x01)
    values["r1_0"] = 0.5 * VDD
    assert macro.evaluate(values, read_program(0x01), VDD)["errors"] == 1


def test_flag_levels_both_ways():
    print("flag expected high and low, read in both orders")
    program = macro.Program(cycles=[macro.Cycle()] * 3, memory={}, flags={0: 1, 2: 0})
    good = macro.evaluate({"f0": VDD, "f2": 0.0}, program, VDD)
    swapped = macro.evaluate({"f0": 0.0, "f2": VDD}, program, VDD)
    assert good["flags"] == {0: 1, 2: 0} and not good["failures"]
    assert swapped["flags"] == {0: 0, 2: 1} and len(swapped["failures"]) == 2


def test_guard_catches_a_pulse():
    program = macro.Program(cycles=[macro.Cycle()] * 2, memory={}, quiet={1: ["xdut.smpa", "xdut.cmpclk"]})
    assert macro.evaluate({"q1_0": 0.0, "q1_1": 0.01}, program, VDD)["quiet_ok"]
    assert not macro.evaluate({"q1_0": 0.0, "q1_1": 0.7}, program, VDD)["quiet_ok"]


def test_parse_measures_reads_values():
    text = "tflip               =  1.057e-09 targ= 1e-9\nother = 3\n"
    assert macro.parse_measures(text, ["tflip"]) == {"tflip": pytest.approx(1.057e-9)}


def test_parse_measures_fails_on_missing_or_failed():
    with pytest.raises(RuntimeError):
        macro.parse_measures("other = 1\n", ["tflip"])
    with pytest.raises(RuntimeError):
        macro.parse_measures("tflip = 1\n meas tran tflip when v(x)=0.6 rise=1 failed!\n", ["tflip"])


def test_parse_measures_leaves_out_a_failed_optional_one():
    text = ("r1_1 = 0.0\nError: measure  a1_1  when(WHEN) : out of interval\n"
            "Error: measure  c1  when(WHEN) : out of interval\n")
    assert macro.parse_measures(text, ["r1_1", "a1_1"], optional=["a1_1"]) == {"r1_1": 0.0}
    print("a failed measure that is not optional still raises")
    with pytest.raises(RuntimeError):
        macro.parse_measures(text, ["r1_1", "c1"], optional=["a1_1"])


def test_missing_output_edge_is_an_error_and_infinite_access():
    values = read_values(0x02, corrupt_bit=1)
    del values["a1_1"]
    result = macro.evaluate(values, read_program(0x02), VDD)
    assert result["errors"] == 1
    assert result["access_ns"] == float("inf")


def test_flag_that_moves_in_a_steady_cycle_fails_either_way():
    program = macro.Program(cycles=[macro.Cycle()] * 3, memory={}, steady=[1])
    lines, names = macro.measures_for(program, VDD)
    assert names == ["s1_hi", "s1_lo"]
    assert macro.evaluate({"s1_hi": VDD, "s1_lo": VDD - 0.01}, program, VDD)["steady_ok"]
    assert macro.evaluate({"s1_hi": 0.01, "s1_lo": 0.0}, program, VDD)["steady_ok"]
    print("a rise and a fall both count")
    assert not macro.evaluate({"s1_hi": VDD, "s1_lo": 0.0}, program, VDD)["steady_ok"]
    assert not macro.evaluate({"s1_hi": 0.6, "s1_lo": 0.3}, program, VDD)["steady_ok"]


def test_pwl_changes_ahead_of_the_edge():
    points = macro.pwl_points([0, 1, 1, 0])
    assert points[0] == (0.0, 0)
    assert points[1] == (macro.edge_ns(1) - macro.INPUT_LEAD_NS, 0)
    assert points[2][1] == 1
    assert points[3] == (macro.edge_ns(3) - macro.INPUT_LEAD_NS, 1)


def test_word_lands_on_its_row_and_columns():
    cells = macro.word_to_cells(address=5, word=0x81)
    assert cells[(2, 1)] == 1 and cells[(2, 15)] == 1 and cells[(2, 3)] == 0
    assert len(cells) == 8


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0 1\n 1e-9 2\n")
    assert macro.read_wrdata(path) == [[0.0, 1e-9], [1.0, 2.0]]
    path.write_text("")
    with pytest.raises(RuntimeError):
        macro.read_wrdata(path)
    path.write_text(" 0 1\n 1e-9 nan?\n")
    with pytest.raises(RuntimeError):
        macro.read_wrdata(path)


def rc_step(resistance, capacitance, current, start=1e-9, stop=20e-9, points=4000):
    import math
    time = [stop * index / points for index in range(points + 1)]
    drop = [0.01 + (current * resistance * (1 - math.exp(-(moment - start) / (resistance * capacitance)))
                    if moment >= start else 0.0) for moment in time]
    return time, drop


def test_step_response_recovers_r_and_c():
    print("known RC step: 100 ohm, 1 pF")
    time, drop = rc_step(100.0, 1e-12, 20e-6)
    resistance, capacitance, tau = droop.step_response(time, drop, 1e-9, 19e-9, 20e-6)
    assert resistance == pytest.approx(100.0, rel=0.01)
    assert capacitance == pytest.approx(1e-12, rel=0.03)
    assert tau == pytest.approx(1e-10, rel=0.03)


def test_step_response_rejects_a_falling_step():
    time, drop = rc_step(100.0, 1e-12, -20e-6)
    with pytest.raises(ValueError):
        droop.step_response(time, drop, 1e-9, 19e-9, 20e-6)


def test_peak_picks_the_largest_in_window():
    time = [0, 1, 2, 3, 4]
    assert droop.peak(time, [0, 5, 3, 9, 1], 0, 2) == 5
    assert droop.peak(time, [0, 3, 5, 9, 1], 0, 2) == 5
    with pytest.raises(ValueError):
        droop.peak(time, [0, 1, 2, 3, 4], 10, 20)
