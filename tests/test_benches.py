"""Tests of the testbench measurement code"""
import pathlib
import re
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


def test_open_flagged_needs_every_fault_free_compare_low():
    assert detect.open_flagged(1, 0, 0) == 1
    assert detect.open_flagged(1, 1, 0) == 0
    assert detect.open_flagged(1, 0, 1) == 0
    assert detect.open_flagged(1, 0, None) == 0
    print("a flag with no fault-free compare beside it is no verdict")
    assert detect.open_flagged(1) == 0


def test_window_close_must_fall_inside_the_ring():
    a_cycle, b_cycle = detect.COMPARE - 1, detect.COMPARE
    inside = {f"close{index}": (macro.edge_ns(index) + 2.5) * 1e-9
              for index in (detect.FIRST - 1, detect.FIRST, a_cycle, b_cycle)}
    assert detect.windows_inside_ring(inside) == []
    print("the fault-free compare's windows are held to the ring too")
    assert len(detect.windows_inside_ring(dict(inside, **{f"close{detect.FIRST}": 0.0}))) == 1
    late = dict(inside, **{f"close{b_cycle}": (macro.edge_ns(b_cycle) + macro.RING_STOP_NS + 0.5) * 1e-9})
    assert len(detect.windows_inside_ring(late)) == 1
    print("a close taken from the wrong cycle is caught too")
    early = dict(inside, **{f"close{a_cycle}": (macro.edge_ns(a_cycle - 1) + 2.5) * 1e-9})
    assert len(detect.windows_inside_ring(early)) == 1
    with pytest.raises(KeyError):
        detect.windows_inside_ring({f"close{a_cycle}": inside[f"close{a_cycle}"]})


def test_detect_compares_after_its_warm_up():
    cycles = detect.compare_cycles()
    assert len(cycles) == detect.COMPARE + 1 and cycles[detect.COMPARE].tcmp == 1
    assert cycles[detect.COMPARE - 1].tsel == 0 and cycles[detect.COMPARE - 1].write == 1
    assert all(cycle.test and not cycle.write for cycle in cycles[:detect.WARMUP])
    _, reads = detect.march_cycles()
    assert min(reads) == detect.COMPARE + 1


def test_detect_runs_a_fault_free_compare_of_the_same_rows_first():
    cycles = detect.compare_cycles()
    first_a, first_b = cycles[detect.FIRST - 1], cycles[detect.FIRST]
    open_a, open_b = cycles[detect.COMPARE - 1], cycles[detect.COMPARE]
    assert first_b.tcmp == 1 and [cycle.tcmp for cycle in cycles].count(1) == 2
    assert (first_a.address, first_b.address) == (open_a.address, open_b.address)
    assert first_a.data == first_b.data == 1 << detect.CLEAN_BIT
    assert open_a.data == open_b.data == 1 << detect.BIT and detect.BIT != detect.CLEAN_BIT
    print("the fault-free cells go back to 0 in B writes, which end in a reset")
    between = cycles[detect.FIRST + 1:detect.COMPARE - 1]
    assert [cycle.data for cycle in between] == [0, 0] and all(cycle.tsel and not cycle.tcmp for cycle in between)
    assert {cycle.address for cycle in between} == {first_a.address, first_b.address}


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


def test_register_presets_hold_the_first_cycle_and_its_delayed_copies():
    print("registers preset to a write of 0x5A at ADDR 22 in test mode; FLAG low")
    cycle = macro.Cycle(enable=1, write=1, address=22, data=0x5A, test=1)
    lines = macro.register_presets(cycle, VDD)
    held = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"\.ic v\(xdut\.xinreg\.x(\w+)\.s\)=([0-9.]+)", line)
        assert match, line
        held[match.group(1)] = float(match.group(2))
    # the slave node is Q inverted
    assert held["cen"] == 0.0 and held["wen"] == 0.0 and held["test"] == 0.0
    assert held["tsel"] == VDD and held["tcmp"] == VDD and held["cal"] == VDD
    assert [held[f"a{bit}"] for bit in range(5)] == [VDD, 0.0, 0.0, VDD, 0.0]
    assert [held[f"d{bit}"] for bit in range(8)] == [VDD, 0.0, VDD, 0.0, 0.0, VDD, 0.0, VDD]
    # the second stage holds TEST and the line select: A2, A3, A4, A0
    assert held["testp"] == 0.0
    assert [held[f"lp{bit}"] for bit in range(4)] == [0.0, VDD, 0.0, VDD]
    assert len(held) == 24
    assert lines[-1] == f".ic v(xdut.xsensor.flagq)=0 v(xdut.xsensor.flagqb)={VDD}"


def test_register_presets_follow_the_other_value_too():
    cycle = macro.Cycle(address=9, data=0xA5)
    held = dict(re.findall(r"x(\w+)\.s\)=([0-9.]+)", "\n".join(macro.register_presets(cycle, VDD))))
    assert float(held["cen"]) == VDD and float(held["test"]) == VDD
    assert [float(held[f"a{bit}"]) for bit in range(5)] == [0.0, VDD, VDD, 0.0, VDD]
    assert [float(held[f"lp{bit}"]) for bit in range(4)] == [VDD, 0.0, VDD, 0.0]
    assert float(held["d0"]) == 0.0 and float(held["d1"]) == VDD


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


def window_times(index, opened_ns, closed_ns):
    edge = macro.edge_ns(index - 1)
    return {f"aopen{index}": (edge + opened_ns) * 1e-9, f"aclose{index}": (edge + closed_ns) * 1e-9}


def test_missing_window_is_caught_on_either_compare():
    values = {**window_times(4, 1.3, 2.9), **window_times(7, 1.3, 2.9)}
    assert smoke.missing_windows(values, [4, 7]) == []
    print("an A window found a cycle late, or one that never closed in the high phase")
    late = dict(values, **window_times(7, 21.3, 22.9))
    assert len(smoke.missing_windows(late, [4, 7])) == 1
    stuck = dict(values, **window_times(4, 1.3, 12.0))
    assert len(smoke.missing_windows(stuck, [4, 7])) == 1
    with pytest.raises(KeyError):
        smoke.missing_windows({"aopen4": 1e-9}, [4])


def test_window_measures_read_the_a_cycle():
    lines, names = smoke.window_measures([7], 1.2)
    assert names == ["aopen7", "aclose7"]
    assert f"v(xdut.smpa)=1.0800 rise=1 td={macro.edge_ns(6):.3f}n" in lines[0]
    assert f"v(xdut.smpa)=0.1200 fall=1 td={macro.edge_ns(6):.3f}n" in lines[1]


def test_window_move_is_a_drop_from_the_open_level():
    assert macro.window_move({"open3a": 1.2, "hold3a": 1.19}, 3) == pytest.approx(0.01)
    assert macro.window_move({"open3a": 1.19, "hold3a": 1.2}, 3) == pytest.approx(-0.01)


def window_netlist():
    return "\n".join([".subckt ctrl CLK VDD VSS",
                      "xsman twga tr2 detm clkt sman VDD VSS ctrl_nand4 wn=1.5u wp=1u",
                      "xclose detn detm VDD VSS ctrl_delay cw=4u",
                      "xoff detm detk VDD VSS ctrl_delay cw=4u",
                      ".ends ctrl", ".subckt other a", "xclose detn detm VDD VSS ctrl_delay cw=4u",
                      ".ends other", ""])


def test_window_copy_replaces_only_ctrls_close_stage():
    moved = window.moved_control(window_netlist(), [(0.0, 1), (63.5, 1), (63.55, 0)])
    ctrl = moved[:moved.index(".ends ctrl")]
    assert "xclose" not in ctrl and "vmargin detmu VSS pwl(0.0000n 1 63.5000n 1 63.5500n 0)" in ctrl
    assert "bmargin detm VSS v=v(detmu)*v(VDD,VSS)" in ctrl and "xoff detm detk" in ctrl
    print("the other subcircuit keeps its own stage")
    assert "xclose detn detm" in moved[moved.index(".subckt other"):]


def test_window_copy_fails_where_the_stage_is_not_found_or_the_points_go_back():
    points = [(0.0, 1), (63.5, 1), (63.55, 0)]
    with pytest.raises(RuntimeError):
        window.moved_control(window_netlist().replace("xclose detn detm", "xclose detx detm"), points)
    with pytest.raises(ValueError):
        window.moved_control(window_netlist(), [(0.0, 1), (63.55, 1), (63.5, 0)])
    with pytest.raises(ValueError):
        window.moved_control(window_netlist(), [(0.1, 1), (63.5, 1), (63.55, 0)])


def close_waveform(falls_ns, fall_ramp_ns=0.1, rise_ramp_ns=0.05, vdd=1.2, stop_ns=162.0):
    """detm and VDD sampled every 10 ps: high, falling at each fall_ns and rising 10 ns later."""
    time, detm, supply = [], [], []
    for step in range(int(stop_ns * 100) + 1):
        t = step / 100
        level = 1.0
        for fall in falls_ns:
            if fall - fall_ramp_ns / 2 <= t < fall + 10 - rise_ramp_ns / 2:
                level = max(0.0, 0.5 - (t - fall) / fall_ramp_ns)
            elif fall + 10 - rise_ramp_ns / 2 <= t < fall + 10 + rise_ramp_ns / 2:
                level = 0.5 + (t - fall - 10) / rise_ramp_ns
        time.append(t * 1e-9)
        detm.append(level * vdd)
        supply.append(vdd)
    return time, detm, supply


WINDOW_FALLS_NS = [macro.edge_ns(index) + 2.4 for index, _ in window.WINDOWS]


def test_close_edges_of_a_known_waveform():
    edges = window.close_edges(*close_waveform(WINDOW_FALLS_NS))
    assert len(edges) == 8
    assert [after for _, _, after in edges] == [0, 1] * 4
    assert edges[0][0] == pytest.approx(WINDOW_FALLS_NS[0], abs=0.005)
    assert edges[1][0] == pytest.approx(WINDOW_FALLS_NS[0] + 10, abs=0.005)
    print("the fall's ramp is twice the rise's")
    assert edges[0][1] == pytest.approx(0.1, abs=0.01) and edges[1][1] == pytest.approx(0.05, abs=0.01)
    print("levels are read against the supply, so a 10 % lower VDD gives the same edges")
    time, detm, supply = close_waveform(WINDOW_FALLS_NS, vdd=1.08)
    assert window.close_edges(time, detm, supply)[0][0] == pytest.approx(edges[0][0], abs=0.005)


def test_close_edges_fail_on_a_missing_or_extra_fall():
    with pytest.raises(ValueError):
        window.close_edges(*close_waveform(WINDOW_FALLS_NS[:3]))
    extra = sorted(WINDOW_FALLS_NS + [macro.edge_ns(1) + 2.4])
    with pytest.raises(ValueError):
        window.close_edges(*close_waveform(extra))
    print("a fall a cycle late, in the guard cycle after a window, is caught")
    late = WINDOW_FALLS_NS[:1] + [WINDOW_FALLS_NS[1] + 20] + WINDOW_FALLS_NS[2:]
    with pytest.raises(ValueError):
        window.close_edges(*close_waveform(late))
    print("detm low at the first clock edge is refused")
    time, detm, supply = close_waveform(WINDOW_FALLS_NS)
    with pytest.raises(ValueError):
        window.close_edges(time, [0.0] * len(detm), supply)


def test_moved_points_move_every_edge_by_the_shift_both_ways():
    edges = [(65.0, 0.1, 0), (75.0, 0.05, 1)]
    assert window.moved_points(edges, 0.3) == [(0.0, 1), pytest.approx((65.25, 1)), pytest.approx((65.35, 0)),
                                               pytest.approx((75.275, 0)), pytest.approx((75.325, 1))]
    early = window.moved_points(edges, -0.5)
    assert early[1][0] == pytest.approx(64.45) and early[2] == pytest.approx((64.55, 0))


def test_window_sweep_steps_and_names():
    assert window.SHIFTS_NS[0] == -0.5 and window.SHIFTS_NS[-1] == 0.8 and len(window.SHIFTS_NS) == 14
    assert window.variant_name(-0.5) == "shiftm05" and window.variant_name(0.8) == "shiftp08"
    assert window.variant_name(0.0) == "shiftp00"


def test_mean_close_delay_of_four_windows():
    values = {}
    indices = [index for index, _ in window.WINDOWS]
    for number, index in enumerate(indices):
        values[f"tw{index}"] = 1e-9 * (20 * index + 1.5)
        values[f"detm{index}"] = 1e-9 * (20 * index + 2.7 + 0.1 * number)
    assert window.mean_close_delay(values) == pytest.approx(1.35)
    values[f"detm{indices[-1]}"] = values[f"tw{indices[-1]}"] - 1e-10
    with pytest.raises(ValueError):
        window.mean_close_delay(values)


def test_switch_off_spare_is_the_shortest_wait():
    values = {"aoff": 3.0e-9, "abypass": 3.5e-9, "boff": 23.0e-9, "bkick": 23.3e-9, "bbypass": 23.4e-9}
    assert smoke.switch_off_spare(values) == pytest.approx(0.3)
    print("a bypass edge before the A switch is off gives a negative spare")
    assert smoke.switch_off_spare(dict(values, abypass=2.9e-9)) == pytest.approx(-0.1)
    with pytest.raises(KeyError):
        smoke.switch_off_spare({"aoff": 3.0e-9})


def test_spare_measures_name_the_switch_gates_and_edges():
    lines, names = smoke.spare_measures(7, 1.2)
    assert names == ["aoff", "abypass", "boff", "bkick", "bbypass"]
    assert "v(xdut.xsensor.smpab)=1.0800 rise=1 td=122.000n" in lines[0]
    assert "v(xdut.kick)=0.1200 rise=1 td=142.000n" in lines[3]


def test_latch_difference_is_b_less_a():
    assert macro.latch_difference({"lat4a": 1.10, "lat4b": 1.12}, 4) == pytest.approx(0.02)
    assert macro.latch_difference({"lat4a": 1.12, "lat4b": 1.10}, 4) == pytest.approx(-0.02)
    with pytest.raises(KeyError):
        macro.latch_difference({"lat4a": 1.12}, 4)


def test_held_measures_read_the_latch_inputs_at_the_compare_clock():
    lines, names = macro.held_difference_measures([4])
    assert {"lat4a", "lat4b"} <= set(names)
    (line,) = [line for line in lines if line.startswith(".meas tran lat4b ")]
    assert "xsensor.latb" in line and "cmpclk" in line and f"td={macro.edge_ns(4):.3f}n" in line


def test_net_difference_leans_toward_a_flag_when_positive():
    assert macro.net_difference({"net3a": 0.600, "net3b": 0.598}, 3) == pytest.approx(0.002)
    assert macro.net_difference({"net3a": 0.598, "net3b": 0.600}, 3) == pytest.approx(-0.002)


def gate_values(index, open_mv, net_mv, droop_mv):
    return {f"gate{index}a": 0.6, f"gate{index}b": 0.6 - open_mv * 1e-3, f"net{index}a": 0.55,
            f"net{index}b": 0.55 - net_mv * 1e-3, f"droop{index}": droop_mv * 1e-3}


def test_gate_figures_of_an_open_and_a_clean_compare():
    values = {**gate_values(7, 6.0, 1.5, 20.0), **gate_values(4, -1.0, -5.0, 18.0)}
    figures = smoke.gate_figures(values, 7, values, 4)
    assert figures["open_gate_mv"] == pytest.approx(6.0) and figures["clean_gate_mv"] == pytest.approx(-1.0)
    print("margins stand on the side each compare must take")
    assert figures["open_margin_mv"] == pytest.approx(1.5) and figures["clean_margin_mv"] == pytest.approx(5.0)
    assert figures["open_over_droop"] == pytest.approx(0.3)
    print("the two compares swapped give negative margins")
    swapped = smoke.gate_figures(values, 4, values, 7)
    assert swapped["open_margin_mv"] == pytest.approx(-5.0) and swapped["clean_margin_mv"] == pytest.approx(-1.5)
    with pytest.raises(KeyError):
        smoke.gate_figures({}, 7, values, 4)


def test_droop_measures_cover_each_listed_cycle():
    lines, names = smoke.droop_measures([4, 7])
    assert names == ["droop4", "droop7"] and lines[0] == "let sensedrop = v(VDD) - v(xdut.vs)"
    assert f"from={macro.edge_ns(7):.3f}n to={macro.edge_ns(8):.3f}n" in lines[2]
