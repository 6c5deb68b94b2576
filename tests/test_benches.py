"""Tests of the testbench measurement code"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import detect  # noqa: E402
import droop  # noqa: E402
import macro  # noqa: E402
import opens  # noqa: E402
import pattern  # noqa: E402
import power  # noqa: E402
import smoke  # noqa: E402
import window  # noqa: E402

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


def test_ring_runs_only_around_each_window():
    cycles = [macro.Cycle(), macro.Cycle(ring=1), macro.Cycle(), macro.Cycle(ring=1)]
    points = macro.ring_points(cycles)
    on = [time for time, level in points if level == 1]
    print("ring on from", min(on), "to", max(on))
    assert points[0] == (0.0, 0)
    assert min(on) == pytest.approx(macro.edge_ns(1) + macro.RING_START_NS, abs=0.06)
    assert max(on) == pytest.approx(macro.edge_ns(3) + macro.RING_STOP_NS)
    print("off between the two ring cycles")
    off = [time for time, level in points if level == 0 and macro.edge_ns(1) + 1 < time < macro.edge_ns(3)]
    assert off and max(off) < macro.edge_ns(2)
    assert sum(1 for time, level in points if level == 1) == 4


def test_open_flagged_needs_the_clean_compare_low():
    assert detect.open_flagged(1, 0) == 1
    assert detect.open_flagged(0, 1) == 0
    assert detect.open_flagged(1, 1) == 0
    assert detect.open_flagged(0, 0) == 0
    print("an undefined level counts as a flag on either side")
    assert detect.open_flagged(1, None) == 0
    assert detect.open_flagged(None, 0) == 0


def test_window_close_must_fall_inside_the_ring():
    inside = {"close1": (macro.edge_ns(1) + 2.5) * 1e-9, "close2": (macro.edge_ns(2) + 3.0) * 1e-9}
    assert detect.windows_inside_ring(inside) == []
    late = dict(inside, close2=(macro.edge_ns(2) + macro.RING_STOP_NS + 0.5) * 1e-9)
    assert len(detect.windows_inside_ring(late)) == 1
    print("a close taken from the wrong cycle is caught too")
    early = dict(inside, close1=(macro.edge_ns(0) + 2.5) * 1e-9)
    assert len(detect.windows_inside_ring(early)) == 1
    with pytest.raises(KeyError):
        detect.windows_inside_ring({"close1": inside["close1"]})


def test_power_from_the_macro_ammeter():
    assert power.average_power(200e-6, 1.2) == pytest.approx(240e-6)
    assert power.average_power(100e-6, 1.2) == pytest.approx(120e-6)
    print("a reversed or missing current fails")
    with pytest.raises(ValueError):
        power.average_power(-200e-6, 1.2)
    with pytest.raises(TypeError):
        power.average_power(None, 1.2)


def test_power_probe_feeds_only_the_macro():
    lines = macro.macro_instance(probe=True)
    assert "vmacro VDD vddmacro 0" in lines
    assert " vddmacro 0 comet" in lines[2]
    assert all("vmacro" not in line for line in macro.macro_instance())


def test_open_caught_by_either_compare():
    assert opens.caught({2: 1, 4: 0}, [2, 4])
    assert opens.caught({2: 0, 4: 1}, [2, 4])
    assert not opens.caught({2: 0, 4: 0}, [2, 4])
    print("a level between the rails is no catch")
    assert not opens.caught({2: None, 4: 0}, [2, 4])
    with pytest.raises(KeyError):
        opens.caught({2: 1}, [4])


def test_pattern_times_every_address_on_every_bit_in_both_passes():
    timed = {0: set(), 1: set()}
    for addresses in pattern.chunks():
        run = pattern.program(addresses)
        writes = [cycle for cycle in run.cycles if cycle.write]
        assert len(writes) == 2 * len(addresses)
        _, names = macro.measures_for(run, VDD)
        for index, word in run.reads.items():
            address = run.cycles[index].address
            inverse = int(word != pattern.checkerboard_word(address, 0))
            assert word == pattern.checkerboard_word(address, inverse)
            if all(f"a{index}_{bit}" in names for bit in range(8)):
                timed[inverse].add(address)
    print("timed addresses per pass:", len(timed[0]), len(timed[1]))
    assert timed[0] == set(range(32)) and timed[1] == set(range(32))


def test_pattern_preset_is_the_inverse_so_every_write_flips():
    run = pattern.program(pattern.chunks()[3])
    for cycle in run.cycles[:len(run.cycles) // 4]:
        cells = macro.word_to_cells(cycle.address, cycle.data)
        assert all(run.memory[cell] != value for cell, value in cells.items())


def test_pattern_chunks_cover_each_word_once():
    groups = pattern.chunks()
    flat = [address for group in groups for address in group]
    assert sorted(flat) == list(range(32))
    with pytest.raises(ZeroDivisionError):
        pattern.chunks(0)


def test_smoke_compares_fault_free_first_and_after_the_flag():
    run = smoke.program()
    compares = sorted(index for index, cycle in enumerate(run.cycles) if cycle.tcmp)
    assert compares[0] == 2, "the blocked compare on the TEST edge"
    assert [run.flags[index] for index in compares[1:]] == [0, 1, 0]
    print("the cycle before each judged compare writes A on the same line")
    for index in compares[1:]:
        before, compare = run.cycles[index - 1], run.cycles[index]
        assert before.test and before.write and not before.tsel
        assert (before.address >> 2, before.address & 1) == (compare.address >> 2, compare.address & 1)


def test_short_hold_is_caught_on_either_compare():
    values = {"vdd4": 1.2, "hold4a": 1.19, "vdd7": 1.2, "hold7a": 1.1996}
    assert smoke.short_holds(values, [4]) == []
    assert len(smoke.short_holds(values, [7])) == 1
    values = {"vdd4": 1.2, "hold4a": 1.1996, "vdd7": 1.2, "hold7a": 1.19}
    assert len(smoke.short_holds(values, [4, 7])) == 1
    print("a drop that doubles from 0.6 to 1.2 mV crosses the floor")
    assert len(smoke.short_holds({"vdd1": 1.2, "hold1a": 1.2 - 0.6e-3}, [1])) == 1
    assert smoke.short_holds({"vdd1": 1.2, "hold1a": 1.2 - 1.2e-3}, [1]) == []
    with pytest.raises(KeyError):
        smoke.short_holds({"hold1a": 1.19}, [1])


def window_netlist():
    return "\n".join([".subckt ctrl CLK VDD VSS",
                      "xsman twga tr2 detn clkt sman VDD VSS ctrl_nand4 wn=1.5u wp=1u",
                      "xsmbn twgb tr2 detn clkt smbn VDD VSS ctrl_nand4 wn=1.5u wp=1u",
                      "xrwln WLEN twg rst rwln VDD VSS ctrl_aoi21 wn=2u wp=2u",
                      ".ends ctrl", ".subckt other a", ".ends other", ""])


def test_window_copies_move_only_the_window_gates():
    text = window_netlist()
    assert window.moved_control(text, "nominal") == text
    late = window.moved_control(text, "late")
    assert "tr2 detm clkt sman" in late and "tr2 detm clkt smbn" in late
    assert "xmargin detn detm VDD VSS ctrl_delay" in late
    assert late.index("xmargin") < late.index(".ends ctrl")
    print("the early copy starts the replica write at tr and leaves the window gates alone")
    early = window.moved_control(text, "early")
    assert "xrwln trm twg rst rwln" in early and "WLEN" not in early
    assert "xmargin tr trm VDD VSS ctrl_delay" in early
    assert "tr2 detn clkt sman" in early and "detm" not in early


def test_window_copy_fails_where_the_gates_are_not_found():
    with pytest.raises(RuntimeError):
        window.moved_control(window_netlist().replace("tr2 detn clkt sman", "tr2 detx clkt sman"), "late")
    with pytest.raises(RuntimeError):
        window.moved_control(window_netlist().replace("xrwln WLEN", "xrwln WLENX"), "early")
    with pytest.raises(ValueError):
        window.moved_control(window_netlist(), "sideways")
