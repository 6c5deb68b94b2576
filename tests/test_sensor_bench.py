"""Tests of the sensor threshold search and the ripple and margin measures"""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import falseflag  # noqa: E402
import falseflag_lean  # noqa: E402
import ripple  # noqa: E402
import sensor_bench  # noqa: E402

VDD = 1.2


def test_trip_is_between_the_closest_points():
    print("trip between clear at 4 mV and flagged at 6 mV")
    points = [(0, 0.010, VDD), (0, 0.002, 0.0), (0, 0.006, VDD), (0, 0.004, 0.0)]
    assert sensor_bench.trip_from_points(points, VDD) == pytest.approx(0.005)
    assert sensor_bench.trip_from_points(list(reversed(points)), VDD) == pytest.approx(0.005)


def test_trip_needs_both_outcomes():
    with pytest.raises(ValueError):
        sensor_bench.trip_from_points([(0, 0.01, VDD), (0, 0.02, VDD)], VDD)


def test_trip_rejects_a_reversed_flag():
    print("a flag that rises for smaller differences is a swapped sign, not a threshold")
    with pytest.raises(ValueError):
        sensor_bench.trip_from_points([(0, 0.002, VDD), (0, 0.008, 0.0)], VDD)


def test_parse_points_counts_and_garbage():
    text = "point 0 1.5E-05 0.0068 3.5E-06\npoint 1 2.2E-05 0.024 1.19\n"
    assert len(sensor_bench.parse_points(text, steps=2)) == 2
    with pytest.raises(RuntimeError):
        sensor_bench.parse_points(text, steps=3)
    with pytest.raises(RuntimeError):
        sensor_bench.parse_points("point 0 1.5E-05 x 3.5E-06\n", steps=1)


def linear(offset):
    return lambda code: offset + (code - 8) * 0.0043


def test_choose_code_lands_within_half_a_step():
    target = sensor_bench.TARGET_MV * 1e-3
    for offset in (0.005, 0.0, 0.012, -0.006, 0.019):
        code, seen = sensor_bench.choose_code(linear(offset))
        assert abs(seen[code] - target) <= 0.0043 / 2 + 1e-9, offset
    print("a 7 mV high threshold needs a lower code, a 7 mV low one a higher code")
    assert sensor_bench.choose_code(linear(0.012))[0] < 8
    assert sensor_bench.choose_code(linear(-0.002))[0] > 8


def test_choose_code_with_a_step_half_the_nominal():
    code, seen = sensor_bench.choose_code(lambda code: 0.011 + (code - 8) * 0.00215)
    assert code == 5 and seen[code] == pytest.approx(0.00455)


def test_tt_header_rewrites_sections_and_keeps_seed():
    text = (".lib x/cornerMOSlv.lib mos_ss_mismatch\n.lib x/cornerRES.lib res_wcs\n.lib x/cornerCAP.lib cap_bcs\n"
            ".lib x/cornerDIO.lib dio_ff\n.option seed=7\n.temp 85\n.param vdd=1.08\n")
    out = sensor_bench.tt_header(text)
    assert "mos_tt_mismatch" in out and "res_typ" in out and "cap_typ" in out and "dio_tt" in out
    assert ".temp 27" in out and ".param vdd=1.2" in out and "seed=7" in out


def test_worst_shift_is_the_amplitude_over_phase():
    print("shift of 1.7 mV amplitude peaking at 40 degrees, seen at 0 and 90 degrees")
    amplitude, peak = 1.7e-3, math.radians(40)
    reference = 0.004
    in_phase = reference + amplitude * math.cos(0 - peak)
    quadrature = reference + amplitude * math.cos(math.radians(90) - peak)
    assert ripple.worst_shift(reference, in_phase, quadrature) == pytest.approx(amplitude)
    assert max(abs(in_phase - reference), abs(quadrature - reference)) < 0.8 * amplitude


def test_worst_shift_both_signs_and_orders():
    assert ripple.worst_shift(0.004, 0.0043, 0.0036) == pytest.approx(0.0005)
    assert ripple.worst_shift(0.004, 0.0036, 0.0043) == pytest.approx(0.0005)
    assert ripple.worst_shift(-0.002, -0.0023, -0.0016) == pytest.approx(0.0005)


def test_worst_shift_fails_on_a_missing_run():
    with pytest.raises(TypeError):
        ripple.worst_shift(0.004, None, 0.0043)


def test_margins_are_threshold_less_difference():
    values = {"hold2a": 0.101, "hold2b": 0.100, "hold4a": 0.098, "hold4b": 0.100}
    assert falseflag.margins(values, [2, 4], 0.005) == pytest.approx([0.004, 0.007])


FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures"


def test_tt_header_of_a_signoff_mismatch_header():
    print("header of ss_cold sample 1, as signoff wrote it")
    text = (FIXTURES / "header_ss_cold_sample1.spice").read_text()
    out = sensor_bench.tt_header(text)
    sections = [line.split()[2] for line in out.splitlines() if line.startswith(".lib ")]
    assert sections == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                        "hbt_typ_mismatch", "dio_tt"]
    assert "seed=1 " in out and ".temp 27" in out and ".param vdd=1.2" in out
    cards = "\n".join(line for line in out.splitlines() if not line.startswith("*"))
    assert "wcs" not in cards and "mos_ss" not in cards and ".temp 0" not in cards


def test_tt_header_fails_on_a_section_it_cannot_rewrite():
    text = (FIXTURES / "header_ss_cold_sample1.spice").read_text().replace("res_wcs_mismatch", "res_xcs_mismatch")
    with pytest.raises(ValueError):
        sensor_bench.tt_header(text)
    with pytest.raises(ValueError):
        sensor_bench.tt_header(text.replace(".temp 0\n", ""))


def test_false_flags_count_every_level_but_a_clean_zero():
    assert falseflag.false_flags([0, 0, 0, 0]) == 0
    assert falseflag.false_flags([0, 1, 0, 0]) == 1
    assert falseflag.false_flags([1, 0, 0, 0]) == 1
    print("a level between the rails counts as a flag")
    assert falseflag.false_flags([0, None, 0, 1]) == 2


def test_lean_false_flags_count_held_differences_that_reach_the_threshold():
    assert falseflag_lean.false_flags([0.001, -0.002, 0.0034], 0.0035) == 0
    assert falseflag_lean.false_flags([0.004, 0.001], 0.0035) == 1
    assert falseflag_lean.false_flags([0.001, 0.004], 0.0035) == 1
    print("a difference equal to the threshold, or a missing one, counts as a flag")
    assert falseflag_lean.false_flags([0.0035, None, 0.0], 0.0035) == 2
    print("a threshold taken twice too large hides the flag")
    assert falseflag_lean.false_flags([0.004], 0.007) == 0


def test_pair_seed_header_keeps_the_rest():
    text = (FIXTURES / "header_ss_cold_sample1.spice").read_text()
    out = falseflag_lean.pair_seed_header(text, 3)
    assert ".option seed=103 method=gear" in out
    assert out.replace("seed=103", "seed=1") == text
    with pytest.raises(ValueError):
        falseflag_lean.pair_seed_header(text.replace("seed=1 ", ""), 3)


def test_register_levels_hold_the_previous_test_and_line():
    levels = falseflag_lean.register_levels(falseflag.pair_cycles(2), 2)
    assert levels["TESTQ"] == [1] * 9
    assert levels["TESTP"] == [0] + [1] * 8
    assert levels["LQ0"] == [0] * 9 and levels["LQ1"] == [1] * 9 and levels["LP1"] == [1] * 9
    assert levels["RSA"] == [1, 1, 0, 0, 1, 0, 1, 1, 0]
    assert levels["RSB"] == [1 - level for level in levels["RSA"]]
    assert levels["DQ"] == [0, 1, 1, 0, 0, 1, 1, 0, 0]
    assert levels["TCMPQ"] == [0, 0, 1, 0, 1, 0, 1, 0, 1]


def test_register_pwl_switches_after_the_edge():
    points = falseflag_lean.register_pwl([0, 1, 1, 0])
    start = falseflag_lean.macro.edge_ns(1) + falseflag_lean.REGISTER_DELAY_NS
    assert points[0] == (0.0, 0)
    assert points[1] == pytest.approx((start, 0)) and points[2] == pytest.approx((start + 0.05, 1))
    assert points[3][0] == pytest.approx(falseflag_lean.macro.edge_ns(3) + falseflag_lean.REGISTER_DELAY_NS)
    assert len(points) == 5


def test_worst_margin_is_the_smallest_in_either_order():
    assert falseflag.worst_margin([0.004, 0.0015, 0.003]) == pytest.approx(0.0015)
    assert falseflag.worst_margin([0.0015, 0.004, 0.003]) == pytest.approx(0.0015)
    assert falseflag.worst_margin([0.002, -0.001]) == pytest.approx(-0.001)
    with pytest.raises(ValueError):
        falseflag.worst_margin([])


def test_lowest_clear_code_of_a_zero_input_search():
    vdd = 1.2
    print("bisection from code 7: low codes put the threshold below zero and flag")
    points = [(7, 0.0, 0.0001), (3, 1.2, 0.0), (5, 1.19, 0.0), (6, 0.01, 0.0)]
    assert falseflag.lowest_clear_code(points, vdd) == 6
    print("the same points in the other order")
    assert falseflag.lowest_clear_code(list(reversed(points)), vdd) == 6
    print("a flag one code higher moves the choice up by one")
    assert falseflag.lowest_clear_code([(7, 0.0, 0), (3, 1.2, 0), (5, 1.2, 0), (6, 1.2, 0)], vdd) == 7
    assert falseflag.lowest_clear_code([(7, 0.0, 0), (3, 0.0, 0), (1, 0.0, 0), (0, 0.0, 0)], vdd) == 0


def test_lowest_clear_code_counts_a_level_between_the_rails_as_a_flag():
    points = [(7, 0.0, 0), (3, 1.2, 0), (5, 1.2, 0), (6, 0.6, 0)]
    assert falseflag.lowest_clear_code(points, 1.2) == 7


def test_lowest_clear_code_refuses_an_unbracketed_or_failed_search():
    with pytest.raises(ValueError):
        falseflag.lowest_clear_code([(7, 1.2, 0), (11, 1.2, 0), (13, 1.2, 0), (14, 1.2, 0)], 1.2)
    with pytest.raises(ValueError):
        falseflag.lowest_clear_code([(7, 0.0, 0), (5, 0.0, 0)], 1.2)
    with pytest.raises(ValueError):
        falseflag.lowest_clear_code([(3, 1.2, 0), (4, 0.0, 0), (7, 1.2, 0)], 1.2)


def test_parse_points_of_the_zero_input_search():
    text = "point 7 1.19 2.5e-04\nother\npoint 3 1.2e-06 -1.0e-04\n"
    assert falseflag.parse_points(text) == [(7, 1.19, 2.5e-04), (3, 1.2e-06, -1.0e-04)]
    with pytest.raises(RuntimeError):
        falseflag.parse_points("no points here\n")
    with pytest.raises(RuntimeError):
        falseflag.parse_points("point 7 1.19 nan-x\n")


def test_code_search_steps_every_trim_bit():
    lines = falseflag.code_search(1.2)
    for bit in range(4):
        assert f"  alter vtrim{bit} dc = $&level" in lines
    assert sum(1 for line in lines if line.strip().startswith("tran ")) == 1
    assert lines[:3] == ["set lo = -1", "set hi = 15", f"set code = {falseflag.FIRST_CODE}"]


def test_zero_input_search_reads_a_compare_of_writes_that_flip_nothing():
    cycles = falseflag.zero_input_cycles()
    assert len(cycles) == falseflag.ZERO_COMPARE + 1 and cycles[falseflag.ZERO_COMPARE].tcmp == 1
    assert cycles[0].write == 0 and all(cycle.data == 0 for cycle in cycles)
    assert [cycle.tsel for cycle in cycles[1:]] == [0, 1, 0, 1]
