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


def chain_point(tag, gd, flag, code=8, ld=0.0, gp=0.0, od=0.0, hd=0.0, vda=0.4, vdb=0.35, cal=0.0, delta=0.0,
                resolve=1e-10, clock=0.5e-9):
    return {"tag": tag, "code": code, "cal": cal, "word": 0, "delta": delta, "gd": gd, "hd": hd, "gp": gp,
            "ld": ld, "od": od, "vda": vda, "vdb": vdb, "flag": flag, "resolve": resolve, "clock": clock}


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
    line = "point search 7 1.2 0 0 0.00029 -8.6E-05 0.00064 0.0041 0.0048 0.41 0.416 1.2 1.1e-10 4.9e-10\n"
    points = chain.parse_points(line + "other line\n" + line.replace("search", "bisect"), {"search": 1, "bisect": 1})
    assert [point["tag"] for point in points] == ["search", "bisect"]
    assert points[0]["code"] == 7 and points[0]["gd"] == pytest.approx(0.00029) and points[0]["flag"] == 1.2
    assert points[0]["resolve"] == pytest.approx(1.1e-10) and points[0]["clock"] == pytest.approx(4.9e-10)
    with pytest.raises(RuntimeError):
        chain.parse_points(line, {"search": 2})
    with pytest.raises(RuntimeError):
        chain.parse_points(line, {"bisect": 1})
    with pytest.raises(RuntimeError):
        chain.parse_points(line.replace("0.00029", "x"), {"search": 1})
    with pytest.raises(RuntimeError):
        chain.parse_points(line.replace(" 4.9e-10\n", "\n"), {"search": 1})


def test_chosen_code_is_one_whole_code():
    assert chain.chosen_code("a\nchosen 9\n") == 9
    for text in ("no code\n", "chosen 9\nchosen 8\n", "chosen 8.5\n", "chosen 16\n"):
        with pytest.raises(RuntimeError):
            chain.chosen_code(text)


def test_search_lines_step_every_trim_bit_with_cal_high_and_no_flip():
    lines = chain.search_lines(1.2)
    for bit in range(4):
        assert f"alter vtrim{bit} dc = $&level" in lines
    assert "let calv = 1.2" in lines and "let delta = 0" in lines
    print("one transient, and its rerun where the time step stalled")
    assert sum(1 for line in lines if line.startswith("tran ")) == 2
    print("every data bit held at 0 in the search's writes")
    for bit in range(chain.BITS):
        assert f"alter @vd{bit}[pwl] = [ 0 0.0 ]" in lines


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


def test_word_lines_register_each_compare_word_after_its_a_edge():
    lines = chain.word_lines([0, chain.OPEN_WORD, chain.CLEAN_WORD], 1.2)
    assert len(lines) == chain.BITS
    print("bit 1 rises for the open compare and holds; bit 3 rises for the fault-free one")
    assert lines[1] == "alter @vd1[pwl] = [ 0 0.0 42.25n 0.0 42.30n 1.2 82.25n 1.2 82.30n 1.2 ]"
    assert lines[3] == "alter @vd3[pwl] = [ 0 0.0 42.25n 0.0 42.30n 0.0 82.25n 0.0 82.30n 1.2 ]"
    assert lines[0] == "alter @vd0[pwl] = [ 0 0.0 42.25n 0.0 42.30n 0.0 82.25n 0.0 82.30n 0.0 ]"
    print("the fault-free word keeps the open compare's bit, so only bit 3's cells flip")
    assert chain.CLEAN_WORD & chain.OPEN_WORD == chain.OPEN_WORD
    assert bin(chain.CLEAN_WORD ^ chain.OPEN_WORD).count("1") == 1


def test_bracket_and_bisection_narrow_toward_the_flag():
    lines = chain.bracket_lines(["open"], 1.2)
    assert lines[:2] == ["let lo = -1", "let hi = 1"]
    print("a flagged compare lowers hi, a clear one raises lo")
    at = lines.index("if fl_open > 0.6")
    assert lines[at + 1:at + 3] == ["if gd_open < hi", "let hi = gd_open"]
    assert lines[lines.index("else", at) + 1:lines.index("else", at) + 3] == ["if gd_open > lo", "let lo = gd_open"]
    lines = chain.bisection_lines("bisect", 2, 1.2)
    assert "while count < 2" in lines and "let calv = 0" in lines
    print("the first step aims where the latch difference crosses zero from the zero-input compare")
    assert "let target = zgd - zld / gg + 0.0005" in lines
    at = lines.index("if fl > 0.6")
    assert lines[at + 1:at + 3] == ["if gd < hi", "let hi = gd"]
    assert "let delta = (target - zgd) / kk" in lines


def test_level_counts_the_middle_as_undefined():
    assert chain.level(1.2, 1.2) == 1 and chain.level(1.1, 1.2) == 1
    assert chain.level(0.0, 1.2) == 0 and chain.level(0.1, 1.2) == 0
    assert chain.level(0.6, 1.2) is None and chain.level(0.2, 1.2) is None


DRAW_TEXT = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.xs.xpaira.nsg13_lv n.xs.xpairb.nsg13_lv
      model xs.xpaira:sg13g2_lv xs.xpairb:sg13g2_lv
          w           6.00218e-06           5.99884e-06
          l           5.01210e-07           4.99402e-07
     delvto           0.000329865            -0.00521247
     factuo               1.01532               0.99701
 r3_cmc: A simulator independent device loaded with OSDI
     device       n.xs.xloadb.nr1       n.xs.xloada.nr1
   nsmm_rsh              0.352383             -0.101200
      scale                 1.001              0.999832
"""


def test_draw_comparison_finds_a_changed_value_or_a_missing_table():
    rows = chain.drawn_values(DRAW_TEXT)
    assert [name for name, _ in rows] == ["device", "w", "l", "delvto", "factuo", "device", "nsmm_rsh", "scale"]
    assert chain.draw_differences(rows, chain.drawn_values(DRAW_TEXT)) == []
    print("one threshold draw changed in the last digit")
    changed = chain.drawn_values(DRAW_TEXT.replace("-0.00521247", "-0.00521248"))
    assert chain.draw_differences(rows, changed) == [(3, "delvto")]
    assert chain.draw_differences(changed, rows) == [(3, "delvto")]
    print("a table that one run left out")
    shorter = chain.drawn_values(DRAW_TEXT.split(" r3_cmc")[0])
    assert chain.draw_differences(rows, shorter) != []
    with pytest.raises(RuntimeError):
        chain.drawn_values("no tables here\n")
    with pytest.raises(RuntimeError):
        chain.drawn_values("     device n.x1\n")


def trim_case(code=8):
    """Compares at the held code around a 4.5 mV threshold (latch trip 10 mV at a chain gain of
    5) over a zero-input level of 0.5 mV, open and fault-free compares that reach the latch
    1 mV lower than their held difference, and reads at codes 0, 8 and 15."""
    def at_code(tag, gd, shift=0.0):
        ld = 5 * (gd - shift - 0.0045) + 0.01
        return chain_point(tag, gd, VDD if ld > 0.01 else 0.0, code=code, ld=ld,
                           gp=gd - 0.004, od=7 * (gd - 0.004), hd=gd / 0.9)
    points = [at_code("zero", 0.0005)]
    points += [at_code("bisect", gd) for gd in (0.003, 0.006, 0.004, 0.005)]
    points += [at_code("open", 0.010, shift=0.001), at_code("clean", 0.001, shift=0.001)]

    def read(read_code, gd, threshold):
        return chain_point(f"read{read_code}", gd, 0.0, code=read_code, ld=5 * (gd - threshold) + 0.01)
    points += [read(8, 0.005, 0.0065), read(0, -0.028, -0.030), read(15, 0.034, 0.036)]
    return points


def test_trim_figures_of_a_known_chain():
    points = trim_case()
    result = trim.figures(points, 8, 0.0005, VDD)
    print("threshold 4.5 mV over a zero-input level of 0.5 mV")
    assert result["threshold_mv"] == pytest.approx(4.0)
    assert result["error_mv"] == pytest.approx(abs(4.0 - trim.TARGET_MV))
    print("held code 8: its own threshold, not the read at code 8, is the untrimmed one")
    assert result["untrimmed_mv"] == pytest.approx(abs(4.0 - trim.TARGET_MV))
    assert result["span_low_mv"] == pytest.approx(-30.5) and result["span_high_mv"] == pytest.approx(35.5)
    assert result["step_mv"] == pytest.approx(4.4)
    assert result["open_flagged_trimmed"] == 1 and result["clean_flagged_trimmed"] == 0
    print("margins where the latch decides: the flipping compares stand 1 mV lower than held")
    assert result["open_margin_mv"] == pytest.approx(4.5) and result["clean_margin_mv"] == pytest.approx(4.5)
    assert result["flip_shift_mv"] == pytest.approx(-1.0)
    assert result["open_held_mv"] == pytest.approx(9.5) and result["clean_held_mv"] == pytest.approx(0.5)
    assert result["latch_trip_mv"] == pytest.approx(2.0) and result["bracket_mv"] == pytest.approx(1.0)
    assert result["gain"] == pytest.approx(7.0) and result["chain_gain"] == pytest.approx(5.0)
    assert result["transfer"] == pytest.approx(0.9) and result["pair_vds_mv"] == pytest.approx(350.0)
    assert result["zero_mv"] == pytest.approx(0.5)
    print("the same points in the other order")
    assert trim.figures(list(reversed(points)), 8, 0.0005, VDD) == pytest.approx(result)


def test_trim_threshold_ignores_the_compares_that_flip_cells():
    points = trim_case()
    print("an open compare clear at 10 mV held cannot pull the threshold up")
    for point in points:
        if point["tag"] == "open":
            point["flag"], point["ld"] = 0.0, 0.009
    result = trim.figures(points, 8, 0.0005, VDD)
    assert result["threshold_mv"] == pytest.approx(4.0)
    assert result["open_flagged_trimmed"] == 0 and result["open_margin_mv"] == pytest.approx(-0.2)


def test_trim_untrimmed_threshold_comes_from_the_mid_code_read_at_another_code():
    result = trim.figures(trim_case(code=9), 9, 0.0005, VDD)
    assert result["untrimmed_mv"] == pytest.approx(abs(6.0 - trim.TARGET_MV))
    assert result["threshold_mv"] == pytest.approx(4.0)


def test_trim_verdicts_count_a_level_between_the_rails_against_the_part():
    points = trim_case()
    for point in points:
        point["flag"] = {"open": 0.7, "clean": 0.4}.get(point["tag"], point["flag"])
    result = trim.figures(points, 8, 0.0005, VDD)
    assert result["open_flagged_trimmed"] == 0 and result["clean_flagged_trimmed"] == 1


def test_trim_figures_fail_on_a_missing_verdict_or_a_stray_compare():
    points = trim_case()
    with pytest.raises(ValueError):
        trim.figures([point for point in points if point["tag"] != "open"], 8, 0.0005, VDD)
    stray = trim_case()
    stray[2]["cal"] = 1.2
    with pytest.raises(ValueError):
        trim.figures(stray, 8, 0.0005, VDD)
    with pytest.raises(ValueError):
        trim.figures(points, 9, 0.0005, VDD)
    print("without the read at the mid code a held code 9 has no untrimmed threshold")
    with pytest.raises(KeyError):
        trim.figures([point for point in trim_case(code=9) if point["tag"] != "read8"], 9, 0.0005, VDD)


def test_trim_expected_points_drop_the_reads_at_the_held_code():
    assert trim.expected_points(8, typical=True) == {"search": 4, "zero": 1, "open": 1, "clean": 1, "bisect": 3,
                                                      "read0": 1, "read15": 1}
    assert trim.expected_points(0, typical=True)["read8"] == 1 and "read0" not in trim.expected_points(0, True)
    assert trim.expected_points(9, typical=False) == {"zero": 1, "open": 1, "clean": 1, "bisect": 2, "read8": 1}
    assert "read8" not in trim.expected_points(8, typical=False)


def test_resolution_is_the_slowest_compare_at_least_2_mv_off_the_threshold():
    points = [chain_point("b", 0.0050, VDD, resolve=0.30e-9, clock=0.52e-9),
              chain_point("b", 0.0070, VDD, resolve=0.12e-9, clock=0.50e-9),
              chain_point("b", 0.0020, 0.0, resolve=0.15e-9, clock=0.51e-9),
              chain_point("b", 0.0100, VDD, resolve=0.08e-9, clock=0.50e-9)]
    print("the compare 0.5 mV off the threshold is too close to count; 2.5 mV below is the slowest")
    result = trim.resolution(points, 0.0045)
    assert result == pytest.approx({"resolve_ns": 0.15, "resolve_input_mv": 2.5, "unresolved_far": 0,
                                    "clock_high_ns": 0.50})
    assert trim.resolution(list(reversed(points)), 0.0045) == pytest.approx(result)
    with pytest.raises(ValueError):
        trim.resolution(points[:1], 0.0045)
    print("a compare 5.5 mV off that never resolved is counted, not timed")
    points[3]["resolve"] = -1
    assert trim.resolution(points, 0.0045)["unresolved_far"] == 1
    assert trim.resolution(points, 0.0045)["resolve_ns"] == pytest.approx(0.15)


def test_a_run_fails_on_any_error_but_the_latch_resolution_measure():
    assert not chain.failed("point a\n", 0)
    assert chain.failed("point a\n", 1)
    assert not chain.failed("Error: measure  rs  trig(TARG) : out of interval\npoint a\n", 0)
    assert chain.failed("Error: measure  gd  find : out of interval\n", 0)
    assert chain.failed("doAnalyses: TRAN:  Timestep too small\ntimestep too small\n", 0)
    assert chain.failed("Error: &rs: no such variable.\n", 0)
    stall = 'doAnalyses: TRAN:  Timestep too small; time = 2.47e-08: trouble with node "xbclk.net1"\n\n\ntran simulation(s) aborted\n'
    print("a stalled transient passes only with its retry, and a second stall fails")
    assert chain.failed(stall + "point a\n", 0)
    assert not chain.failed(stall + "retry bisect\npoint a\n", 0)
    assert chain.failed(stall + "retry bisect\n" + stall + "point a\n", 0)


def test_control_block_saves_what_the_measures_read():
    text = chain.control_block(["tran 10p 1n"])
    assert text.startswith(".control\nset num_threads=1\nsave ") and text.endswith("tran 10p 1n\n.endc\n")
    for node in ("v(KICK)", "v(CMPCLK)", "v(xs.saop)", "v(xs.gatea)", f"v({chain.LATCH[1]})"):
        assert node in text
    assert "save" not in chain.control_block(chain.DRAW_SHOW, save=False)


SEARCH_TEXT = "".join(f"point search {code} 1.2 0 0 {gd} -8.6E-05 0.00064 0.0041 0.0048 0.41 0.416 {flag} 1.1e-10 4.9e-10\n"
                      for code, gd, flag in ((7, 0.0004, 1.2), (11, 0.0002, 0.0), (9, 0.0003, 0.0), (8, 0.0005, 1.2)))


def test_search_key_ignores_comments_only(tmp_path):
    print("the typical header of two corners' runs differs only in its comment line")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt a\n.ends a\n")
    header = "* tt sample 3\n.option seed=3 reltol=3e-4\n.temp 27\n.param vdd=1.2\n"
    same = header.replace("* tt sample 3", "* ss_cold sample 3")
    key = trim.search_key(header, netlist, 1.2)
    assert trim.search_key(same, netlist, 1.2) == key
    assert trim.search_key(header.replace("seed=3", "seed=4"), netlist, 1.2) != key
    assert trim.search_key(header, netlist, 1.08) != key
    netlist.write_text("* cells\n.subckt a\nr1 x y 1k\n.ends a\n")
    assert trim.search_key(header, netlist, 1.2) != key


def test_search_record_keeps_the_points_and_code(tmp_path):
    text = "running chain_tt\n" + SEARCH_TEXT + "chosen 9\npoint zero 9 0 0 0 1 1 1 1 1 1 1 0 1e-10 5e-10\n"
    assert trim.recorded_search(tmp_path, "k") is None
    trim.keep_search(tmp_path, "k", text)
    kept = trim.recorded_search(tmp_path, "k")
    assert chain.chosen_code(kept) == 9
    points = chain.parse_points(kept, {"search": 4})
    assert [point["code"] for point in points] == [7, 11, 9, 8]
    assert [path.name for path in tmp_path.iterdir()] == ["k.txt"]


def test_search_record_refuses_a_search_without_its_code_or_points(tmp_path):
    with pytest.raises(RuntimeError):
        trim.keep_search(tmp_path, "k", SEARCH_TEXT)
    with pytest.raises(RuntimeError):
        trim.keep_search(tmp_path, "k", SEARCH_TEXT.split("\n", 1)[1] + "chosen 9\n")
    assert trim.recorded_search(tmp_path, "k") is None


def test_records_sit_beside_the_run_folders(tmp_path):
    assert trim.records_folder(tmp_path / "ss_cold_sample_2") == (tmp_path / "searches").resolve()
