"""Tests of the chain deck measures, the trim figures and the ripple and margin measures"""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import falseflag  # noqa: E402
import ripple  # noqa: E402
import chain  # noqa: E402
import trim  # noqa: E402

VDD = 1.2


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


def test_margins_are_the_net_gate_difference_below_zero():
    print("net gate differences at the compare clock: 1 mV toward a flag, then 2 mV away")
    values = {"net2a": 0.601, "net2b": 0.600, "net4a": 0.598, "net4b": 0.600}
    assert falseflag.margins(values, [2, 4]) == pytest.approx([-0.001, 0.002])


FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures"


def test_tt_header_of_a_signoff_mismatch_header():
    print("header of ss_cold sample 1, as signoff wrote it")
    text = (FIXTURES / "header_ss_cold_sample1.spice").read_text()
    out = chain.tt_header(text)
    sections = [line.split()[2] for line in out.splitlines() if line.startswith(".lib ")]
    assert sections == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                        "hbt_typ_mismatch", "dio_tt"]
    assert "seed=1 " in out and ".temp 27" in out and ".param vdd=1.2" in out
    cards = "\n".join(line for line in out.splitlines() if not line.startswith("*"))
    assert "wcs" not in cards and "mos_ss" not in cards and ".temp 0" not in cards


def test_tt_header_fails_on_a_section_it_cannot_rewrite():
    text = (FIXTURES / "header_ss_cold_sample1.spice").read_text().replace("res_wcs_mismatch", "res_xcs_mismatch")
    with pytest.raises(ValueError):
        chain.tt_header(text)
    with pytest.raises(ValueError):
        chain.tt_header(text.replace(".temp 0\n", ""))


def test_false_flags_count_every_level_but_a_clean_zero():
    assert falseflag.false_flags([0, 0, 0, 0]) == 0
    assert falseflag.false_flags([0, 1, 0, 0]) == 1
    assert falseflag.false_flags([1, 0, 0, 0]) == 1
    print("a level between the rails counts as a flag")
    assert falseflag.false_flags([0, None, 0, 1]) == 2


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
    print("the search compares are CAL compares")
    assert all(cycle.cal == 1 for cycle in cycles[1:])


def chain_point(tag, gd, flag, code=8, ld=0.0, gp=0.0, od=0.0, hd=0.0, vda=0.4, vdb=0.35):
    return {"tag": tag, "code": code, "cal": 0.0, "base": 20.0, "delta": 0.0, "gd": gd, "hd": hd, "gp": gp,
            "ld": ld, "od": od, "vda": vda, "vdb": vdb, "flag": flag}


def test_chain_trip_is_between_the_closest_points_in_either_order():
    print("trip between clear at 4 mV and flagged at 5 mV")
    points = [chain_point("b", 0.002, 0.0), chain_point("b", 0.006, VDD), chain_point("b", 0.004, 0.0),
              chain_point("b", 0.005, VDD)]
    assert chain.trip(points, VDD) == pytest.approx(0.0045)
    assert chain.trip(list(reversed(points)), VDD) == pytest.approx(0.0045)


def test_chain_trip_needs_both_outcomes_and_a_rising_flag():
    with pytest.raises(ValueError):
        chain.trip([chain_point("b", 0.01, VDD), chain_point("b", 0.02, VDD)], VDD)
    print("a flag that rises for smaller differences is a swapped sign, not a threshold")
    with pytest.raises(ValueError):
        chain.trip([chain_point("b", 0.002, VDD), chain_point("b", 0.008, 0.0)], VDD)


def test_chain_slope_and_value_at():
    points = [chain_point("b", 0.001, 0, ld=0.005), chain_point("b", 0.003, 0, ld=0.015),
              chain_point("b", 0.002, 0, ld=0.010)]
    assert chain.slope(points, "gd", "ld") == pytest.approx(5.0)
    assert chain.slope(list(reversed(points)), "gd", "ld") == pytest.approx(5.0)
    assert chain.value_at(points, "gd", "ld", 0.004) == pytest.approx(0.020)
    with pytest.raises(ValueError):
        chain.slope(points[:1], "gd", "ld")


def test_chain_parse_points_counts_tags_and_garbage():
    line = "point search 7 1.2 20 0 0.00029 -8.6E-05 0.00064 0.0041 0.0048 0.41 0.416 1.2\n"
    points = chain.parse_points(line + "other line\n" + line.replace("search", "bisect"), {"search": 1, "bisect": 1})
    assert [point["tag"] for point in points] == ["search", "bisect"]
    assert points[0]["code"] == 7 and points[0]["gd"] == pytest.approx(0.00029) and points[0]["flag"] == 1.2
    with pytest.raises(RuntimeError):
        chain.parse_points(line, {"search": 2})
    with pytest.raises(RuntimeError):
        chain.parse_points(line, {"bisect": 1})
    with pytest.raises(RuntimeError):
        chain.parse_points(line.replace("0.00029", "x"), {"search": 1})
    with pytest.raises(RuntimeError):
        chain.parse_points(line.replace(" 1.2\n", "\n"), {"search": 1})


def test_chosen_code_is_one_whole_code():
    assert chain.chosen_code("a\nchosen 9\n") == 9
    for text in ("no code\n", "chosen 9\nchosen 8\n", "chosen 8.5\n", "chosen 16\n"):
        with pytest.raises(RuntimeError):
            chain.chosen_code(text)


def test_search_lines_step_every_trim_bit_with_cal_high():
    lines = chain.search_lines(1.2)
    for bit in range(4):
        assert f"alter vtrim{bit} dc = $&level" in lines
    assert "let calv = 1.2" in lines and "let delta = 0" in lines
    assert sum(1 for line in lines if line.startswith("tran ")) == 1


def emulate_search(flags_at):
    """The search's bisection, as its nutmeg lines run it, over a code -> flagged function."""
    found, step = 0, 8
    while step > 0.5:
        if flags_at(found + step - 1):
            found += step
        step //= 2
    return found


def test_search_finds_the_lowest_clear_code():
    lines = chain.search_lines(1.2)
    assert "let trial = found + step - 1" in lines and "let found = found + step" in lines
    for lowest in range(16):
        assert emulate_search(lambda code, lowest=lowest: code < lowest) == lowest


def trim_case():
    zero = 0.0005
    search = [chain_point("search", zero, VDD, code=7), chain_point("search", zero, 0.0, code=11)]

    def bisect(gd):
        return chain_point("bisect", gd, VDD if gd > 0.0045 else 0.0, ld=5 * (gd - 0.0045) + 0.01,
                           gp=gd - 0.004, od=7 * (gd - 0.004), hd=gd / 0.9)
    bisects = [bisect(gd) for gd in (0.002, 0.006, 0.004, 0.005)]

    def read(code, gd, threshold):
        return chain_point(f"read{code}", gd, 0.0, code=code, ld=5 * (gd - threshold) + 0.01)
    reads = [read(8, 0.005, 0.0065), read(0, -0.028, -0.030), read(15, 0.034, 0.036)]
    return search, bisects, reads


def test_trim_figures_of_a_known_chain():
    search, bisects, reads = trim_case()
    result = trim.figures(search, bisects, reads, VDD)
    print("threshold 4.5 mV over a zero-input level of 0.5 mV, on target")
    assert result["threshold_mv"] == pytest.approx(4.0)
    assert result["error_mv"] == pytest.approx(abs(4.0 - trim.TARGET_MV))
    assert result["untrimmed_mv"] == pytest.approx(abs(6.0 - trim.TARGET_MV))
    assert result["span_low_mv"] == pytest.approx(-30.5) and result["span_high_mv"] == pytest.approx(35.5)
    assert result["step_mv"] == pytest.approx(4.4)
    assert result["gain"] == pytest.approx(7.0) and result["chain_gain"] == pytest.approx(5.0)
    assert result["transfer"] == pytest.approx(0.9) and result["pair_vds_mv"] == pytest.approx(350.0)
    assert result["zero_mv"] == pytest.approx(0.5)
    print("the same points in the other order")
    again = trim.figures(list(reversed(search)), list(reversed(bisects)), list(reversed(reads)), VDD)
    assert again == pytest.approx(result)


def test_trim_figures_fail_on_a_missing_read():
    search, bisects, reads = trim_case()
    with pytest.raises(KeyError):
        trim.figures(search, bisects, reads[:2], VDD)
