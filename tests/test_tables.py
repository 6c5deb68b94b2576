# gm/ID and delay table tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tables"))

import make_tables as tables  # noqa: E402

THERMAL_VOLTAGE = 0.025852


def ramp(t, start, duration, low, high):
    return low + (high - low) * np.clip((t - start) / duration, 0.0, 1.0)


def write(path, text):
    path.write_text(text)
    return path


# gm/ID

def test_gm_over_id_exponential_is_one_over_n_vt():
    vgs = np.arange(0.0, 0.4, 0.01)
    slope = 1.3
    current = 1e-12 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    result = tables.gm_over_id(vgs, current)
    expected = 1 / (slope * THERMAL_VOLTAGE)
    print(f"exponential: gm/ID {result.min():.4f} to {result.max():.4f}, expected {expected:.4f}")
    assert np.allclose(result, expected, rtol=1e-6)


def test_gm_over_id_square_law_is_two_over_overdrive():
    threshold = 0.4
    vgs = np.arange(0.5, 1.2001, 0.01)
    current = 2e-4 * (vgs - threshold) ** 2
    result = tables.gm_over_id(vgs, current)
    expected = 2 / (vgs - threshold)
    print(f"square law: gm/ID at 0.5 V {result[0]:.3f}, at 1.2 V {result[-1]:.3f}")
    assert np.allclose(result, expected, rtol=0.01)


@pytest.mark.parametrize("vgs, current", [
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-7]),
    ([0.0, 0.1, 0.2], [-1e-9, -1e-8, -1e-7]),
    ([0.2, 0.1, 0.0], [1e-9, 1e-8, 1e-7]),
    ([0.0, 0.1, 0.2], [1e-9, 1e-8]),
    ([0.0, 0.1], [1e-9, 1e-8]),
])
def test_gm_over_id_rejects_bad_input(vgs, current):
    print(f"rejecting VGS {vgs} with ID {current}")
    with pytest.raises(ValueError):
        tables.gm_over_id(vgs, current)


# Edges

def test_crossing_of_rising_ramp():
    t = np.linspace(0, 2e-9, 201)
    v = ramp(t, 0.5e-9, 1e-9, 0.0, 1.2)
    result = tables.crossing_time(t, v, 0.3, "rise")
    print(f"rising ramp crosses 0.3 V at {result * 1e12:.2f} ps")
    assert result == pytest.approx(0.75e-9, abs=1e-15)


def test_falling_edge_is_not_read_as_rising():
    t = np.linspace(0, 10e-9, 1001)
    v = ramp(t, 1e-9, 1e-9, 1.0, 0.0) + ramp(t, 5e-9, 1e-9, 0.0, 1.0)
    rise = tables.crossing_time(t, v, 0.5, "rise")
    fall = tables.crossing_time(t, v, 0.5, "fall")
    print(f"fall at {fall * 1e9:.3f} ns, rise at {rise * 1e9:.3f} ns")
    assert fall == pytest.approx(1.5e-9, abs=1e-15)
    assert rise == pytest.approx(5.5e-9, abs=1e-15)


def test_crossing_skips_edges_before_start():
    t = np.linspace(0, 10e-9, 1001)
    v = ramp(t, 1e-9, 1e-9, 0.0, 1.0) - ramp(t, 3e-9, 1e-9, 0.0, 1.0) + ramp(t, 6e-9, 1e-9, 0.0, 1.0)
    result = tables.crossing_time(t, v, 0.5, "rise", after=2e-9)
    print(f"second rise at {result * 1e9:.3f} ns")
    assert result == pytest.approx(6.5e-9, abs=1e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crossing_missing_raises(edge):
    t = np.linspace(0, 1e-9, 11)
    v = np.full_like(t, 0.2)
    print(f"flat signal, no {edge} edge")
    with pytest.raises(ValueError):
        tables.crossing_time(t, v, 0.6, edge)


def test_crossing_rejects_unknown_edge():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        tables.crossing_time(t, t * 1e9, 0.5, "both")


def test_delay_and_slew_of_ramp_pair():
    vdd = 1.2
    t = np.linspace(0, 3e-9, 3001)
    vin = ramp(t, 1.0e-9, 50e-12, 0.0, vdd)
    vout = ramp(t, 1.1e-9, 0.4e-9, vdd, 0.0)
    delay = tables.edge_delay(t, vin, vout, vdd, "rise", after=0.9e-9)
    slew = tables.slew_20_80(t, vout, vdd, "fall", after=0.9e-9)
    print(f"ramp pair: delay {delay * 1e12:.2f} ps, slew {slew * 1e12:.2f} ps")
    assert delay == pytest.approx(275e-12, abs=1e-15)
    assert slew == pytest.approx(240e-12, abs=1e-15)


def test_delay_is_negative_when_output_leads():
    vdd = 1.0
    t = np.linspace(0, 3e-9, 3001)
    vin = ramp(t, 1.0e-9, 0.2e-9, vdd, 0.0)
    vout = ramp(t, 1.0e-9, 0.1e-9, 0.0, vdd)
    delay = tables.edge_delay(t, vin, vout, vdd, "fall", after=0.9e-9)
    print(f"output leads the input by {-delay * 1e12:.2f} ps")
    assert delay == pytest.approx(-50e-12, abs=1e-15)


def test_rising_slew():
    vdd = 1.08
    t = np.linspace(0, 2e-9, 2001)
    v = ramp(t, 0.5e-9, 1e-9, 0.0, vdd)
    slew = tables.slew_20_80(t, v, vdd, "rise")
    print(f"rising slew {slew * 1e12:.2f} ps")
    assert slew == pytest.approx(600e-12, abs=1e-15)


@pytest.mark.parametrize("rise_ps, fall_ps", [(70, 30), (30, 70)])
def test_inverter_timing_keeps_edges_apart(rise_ps, fall_ps):
    vdd = 1.2
    t = np.arange(0, tables.TRAN_STOP + 0.5e-12, 1e-12)
    rise_at, fall_at, edge = tables.INPUT_RISE_AT, tables.INPUT_FALL_AT, tables.INPUT_EDGE
    vin = ramp(t, rise_at, edge, 0.0, vdd) - ramp(t, fall_at, edge, 0.0, vdd)

    # Center each output ramp so that its 50 % point lands at the chosen delay
    fall_ramp, rise_ramp = 2 * fall_ps * 1e-12, 2 * rise_ps * 1e-12
    in_mid_rise, in_mid_fall = rise_at + edge / 2, fall_at + edge / 2
    vout = (vdd - ramp(t, in_mid_rise + fall_ps * 1e-12 - fall_ramp / 2, fall_ramp, 0.0, vdd)
            + ramp(t, in_mid_fall + rise_ps * 1e-12 - rise_ramp / 2, rise_ramp, 0.0, vdd))

    timing = tables.inverter_timing(t, vin, vout, vdd)
    print({key: round(value * 1e12, 2) for key, value in timing.items()})
    assert timing["rise_delay"] == pytest.approx(rise_ps * 1e-12, abs=0.01e-12)
    assert timing["fall_delay"] == pytest.approx(fall_ps * 1e-12, abs=0.01e-12)
    assert timing["rise_slew"] == pytest.approx(0.6 * rise_ramp, abs=0.01e-12)
    assert timing["fall_slew"] == pytest.approx(0.6 * fall_ramp, abs=0.01e-12)


def test_inverter_timing_rejects_unsettled_output():
    vdd = 1.2
    t = np.arange(0, tables.TRAN_STOP + 0.5e-12, 1e-12)
    vin = (ramp(t, tables.INPUT_RISE_AT, tables.INPUT_EDGE, 0.0, vdd)
           - ramp(t, tables.INPUT_FALL_AT, tables.INPUT_EDGE, 0.0, vdd))
    vout = vdd - ramp(t, tables.INPUT_RISE_AT, 20e-9, 0.0, vdd)
    print("output still falling when the input falls")
    with pytest.raises(ValueError):
        tables.inverter_timing(t, vin, vout, vdd)


# Lookup

@pytest.mark.parametrize("gm_id, expected", [
    ([9, 4, 8, 3, 1], [2, 3, 4]),
    ([4, 9, 8, 3, 1], [1, 2, 3, 4]),
    ([5, 7, 7, 6], [2, 3]),
])
def test_strong_inversion_branch_starts_at_nearest_peak(gm_id, expected):
    branch = tables.strong_inversion_branch(gm_id)
    print(f"{gm_id} -> {branch.tolist()}")
    assert branch.tolist() == expected


def synthetic_curve():
    vgs = np.round(np.arange(0.0, 1.2001, 0.01), 3)
    gm_id = np.where(vgs < 0.2, 20 + 10 * vgs, 32 - 25 * vgs)
    return {
        "vgs": vgs,
        "gm_id": gm_id,
        "id_per_um": 1e-9 * np.exp(8 * vgs),
        "gm_gds": 10 + 10 * vgs,
        "ft": 1e9 * (1 + vgs),
    }


def test_interpolate_at_gm_id():
    point = tables.interpolate_at_gm_id(synthetic_curve(), 19.5)
    print(point)
    assert point["vgs"] == pytest.approx(0.5, abs=1e-9)
    assert point["id_per_um"] == pytest.approx(1e-9 * math.exp(4), rel=1e-9)
    assert point["gm_gds"] == pytest.approx(15, abs=1e-9)
    assert point["ft"] == pytest.approx(1.5e9, rel=1e-9)


@pytest.mark.parametrize("target", [40.0, 1.0])
def test_interpolate_outside_range_raises(target):
    print(f"gm/ID {target} is off the curve")
    with pytest.raises(ValueError):
        tables.interpolate_at_gm_id(synthetic_curve(), target)


def test_lookup_reads_written_table(tmp_path):
    curve = synthetic_curve()
    rows = [("nmos", 0.5, f"{vgs:.3f}", f"{current:.6g}", f"{gm_id:.6g}", f"{gain:.6g}", f"{ft:.6g}")
            for vgs, current, gm_id, gain, ft in zip(curve["vgs"], curve["id_per_um"],
                                                     curve["gm_id"], curve["gm_gds"], curve["ft"])]
    text = tables.format_csv("generated by tables/make_tables.py from a test",
                             tables.GMID_COLUMNS, rows)
    write(tmp_path / "gmid_tt.csv", text)
    point = tables.lookup_gm_id("tt", "nmos", 0.5, 19.5, table_dir=tmp_path)
    print(point)
    assert text.startswith("# generated by tables/make_tables.py")
    assert point["vgs"] == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(KeyError):
        tables.lookup_gm_id("tt", "pmos", 0.5, 19.5, table_dir=tmp_path)


def test_lookup_rejects_table_without_column(tmp_path):
    write(tmp_path / "gmid_tt.csv", "# generated\ndevice,l_um,vgs_v\nnmos,0.5,0.1\n")
    with pytest.raises(ValueError):
        tables.lookup_gm_id("tt", "nmos", 0.5, 10, table_dir=tmp_path)


# Simulator output

def test_read_wrdata(tmp_path):
    path = write(tmp_path / "good.dat", " time vin\n 0.0 0.0\n 1e-12 0.5\n")
    data = tables.read_wrdata(path, ["time", "vin"])
    print({name: values.tolist() for name, values in data.items()})
    assert data["vin"].tolist() == [0.0, 0.5]


@pytest.mark.parametrize("text", [
    "",
    " time vin\n",
    " time vin\n 0.0 0.0\n 1e-12 nan(ind)\n",
    " time vin\n 0.0 0.0\n 1e-12 garbled\n",
    " time vin\n 0.0 0.0\n 1e-12\n",
    " time vout\n 0.0 0.0\n",
    " time vin\n 0.0 inf\n",
])
def test_read_wrdata_rejects_bad_file(tmp_path, text):
    path = write(tmp_path / "bad.dat", text)
    print(f"rejecting {text!r}")
    with pytest.raises(tables.SimulationError):
        tables.read_wrdata(path, ["time", "vin"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(tables.SimulationError):
        tables.read_wrdata(tmp_path / "absent.dat", ["time"])


def test_checked_in_tables_name_their_source():
    names = sorted(path.name for path in (ROOT / "tables").glob("*.csv"))
    expected = sorted([f"gmid_{corner}.csv" for corner in tables.CORNERS]
                      + [f"delay_{corner}.csv" for corner in tables.CORNERS] + ["ron.csv"])
    print(f"{len(names)} tables")
    assert names == expected
    for name in names:
        first = (ROOT / "tables" / name).read_text().splitlines()[0]
        assert first.startswith("# generated by tables/make_tables.py from "), name


# Simulation

def test_real_nmos_sweep_at_tt():
    rows = tables.run_gmid("tt", "nmos", lengths=(0.13,))
    vgs = np.array([float(row[2]) for row in rows])
    gm_id = np.array([float(row[4]) for row in rows])
    weak, strong = gm_id[vgs <= 0.3].max(), gm_id[vgs >= 0.9].max()
    print(f"sg13_lv_nmos L=0.13u tt: {len(rows)} points, gm/ID {weak:.1f} in weak inversion, "
          f"{strong:.1f} in strong inversion")
    assert len(rows) == 121
    assert weak > 20
    assert strong < 8
