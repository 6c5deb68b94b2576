"""Tests of the sensor threshold search and the ripple and margin measures"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import falseflag  # noqa: E402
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


def test_largest_shift_both_signs():
    assert ripple.largest_shift(0.004, [0.0045, 0.0031, 0.004]) == pytest.approx(0.0009)
    assert ripple.largest_shift(0.004, [0.0031, 0.0045]) == pytest.approx(0.0009)
    with pytest.raises(ValueError):
        ripple.largest_shift(0.004, [])


def test_margins_are_threshold_less_difference():
    values = {"hold2a": 0.101, "hold2b": 0.100, "hold4a": 0.098, "hold4b": 0.100}
    assert falseflag.margins(values, [2, 4], 0.005) == pytest.approx([0.004, 0.007])
