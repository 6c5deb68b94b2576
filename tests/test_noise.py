"""Tests of the noise estimate's arithmetic"""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "noise"))

import run  # noqa: E402


def test_power_of_a_flat_density_is_its_square_times_the_band():
    print("1 uV/rtHz from 0 to 1 MHz is 1 mV rms")
    frequency = [0.0, 0.5e6, 1e6, 2e6]
    density = [1e-6, 1e-6, 1e-6, 1e-6]
    assert math.sqrt(run.power(frequency, density, top=1e6)) == pytest.approx(1e-3)
    assert math.sqrt(run.power(frequency, density)) == pytest.approx(math.sqrt(2) * 1e-3)


def test_power_weights_each_point():
    frequency, density = [0.0, 1.0, 2.0], [1.0, 1.0, 1.0]
    assert run.power(frequency, density, weight=lambda f: 2.0) == pytest.approx(4.0)
    assert run.power(frequency, density, weight=lambda f: f) == pytest.approx(2.0)


def test_storage_weight_cancels_slow_noise_and_doubles_fast_noise():
    weight = run.storage_weight(30e-9)
    print("a frequency well below 1/30 ns is stored and taken away again")
    assert weight(1e3) < 1e-7
    assert weight(1 / (6 * 30e-9)) == pytest.approx(0.5)
    print("above a quarter of 1/30 ns the two readings are independent")
    assert weight(1e9) == 1.0


def test_instance_of_a_noise_vector():
    assert run.instance("onoise_n.xs.xpaira.nsg13_lv_nmos") == "xs.xpaira"
    assert run.instance("onoise_n.xs.xloada.nr1") == "xs.xloada"
    assert run.instance("onoise_xpse") == "xpse"


RAW = """Title: noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
Values:
 0\t1.000000e+03
\t2.0e-08
 1\t1.000000e+04
\t1.0e-08
"""


def test_read_raw_columns_and_a_garbled_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    names, columns = run.read_raw(path)
    assert names == ["frequency", "onoise_spectrum"]
    assert columns == [[1e3, 1e4], [2e-8, 1e-8]]
    path.write_text(RAW.replace("1.0e-08", "x"))
    with pytest.raises(ValueError):
        run.read_raw(path)
    path.write_text(RAW.replace("Values:\n", ""))
    with pytest.raises(ValueError):
        run.read_raw(path)


def test_header_of_the_locked_corners_has_no_mismatch_and_no_klu():
    corners = run.corners()
    assert set(corners) == {"tt", "ss_cold", "sf_hot", "ff_cold", "fs_hot"}
    text = run.header(corners["ss_cold"])
    assert "mos_ss\n" in text and "res_wcs\n" in text and ".temp 0\n" in text and ".param vdd=1.08\n" in text
    assert "klu" not in text and "mismatch" not in text
    print("a corner that names no passives keeps them typical")
    assert "res_typ\n" in run.header({"name": "x", "process": "tt", "vdd": 1.2, "temp": 27})
