import math
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa.spicedata import (SpiceDataError, read_touchstone, read_wrdata, run_ngspice,
                                 window_mean)

CASES = Path(__file__).parent / "cases"

GOOD_WRDATA = (
    " frequency       v(out)          v(out)          gain           \n"
    " 1.00000000e+03  9.99960523e-01 -6.28293727e-03  9.99980261e-01 \n"
    " 1.00000000e+04  9.96067682e-01 -6.25847783e-02  9.98031905e-01 \n"
)

GOOD_TOUCHSTONE = (
    "# Hz S RI R 50\n"
    " 1.0e+08  0.0 0.0  0.5 0.0  0.5 0.0  0.0 0.0\n"
    " 2.0e+08  0.0 0.0  0.5 0.0  0.5 0.0  0.0 0.0\n"
)


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("spicedata")
    run_ngspice(CASES / "spicedata_rc.cir", workdir)
    return workdir


# ngspice output

def test_real_vectors(rc_run):
    tran = read_wrdata(rc_run / "spicedata_tran.dat", ["time", "v(in)", "v(out)"])
    assert list(tran) == ["time", "v(in)", "v(out)"]
    assert not np.iscomplexobj(tran["v(in)"])
    assert len(tran["time"]) > 100
    expected = np.sin(2 * math.pi * 1e6 * tran["time"])
    assert np.max(np.abs(tran["v(in)"] - expected)) < 1e-6


def test_complex_vectors(rc_run):
    ac = read_wrdata(rc_run / "spicedata_ac.dat", ["frequency", "gain", "v(out)", "i(v1)"])
    assert not np.iscomplexobj(ac["frequency"])
    assert not np.iscomplexobj(ac["gain"])
    assert np.iscomplexobj(ac["v(out)"])

    omega = 2 * math.pi * ac["frequency"]
    expected = 1 / (1 + 1j * omega * 1e3 * 1e-9)
    assert np.max(np.abs(ac["v(out)"] - expected)) < 1e-6
    assert np.max(np.abs(ac["gain"] - np.abs(expected))) < 1e-6

    # i(v1) flows from the + node through the source
    assert np.max(np.abs(ac["i(v1)"] + (1 - expected) / 1e3)) < 1e-9


def test_scale_before_every_vector(rc_run):
    single = read_wrdata(rc_run / "spicedata_tran.dat")
    multi = read_wrdata(rc_run / "spicedata_tran_multi.dat", ["time", "v(in)", "v(out)", "i(v1)"])
    assert list(multi) == ["time", "v(in)", "v(out)", "i(v1)"]
    for name in single:
        assert np.array_equal(multi[name], single[name])
    assert np.max(np.abs(multi["i(v1)"] + (multi["v(in)"] - multi["v(out)"]) / 1e3)) < 1e-9


def test_complex_with_scale_before_every_vector(rc_run):
    single = read_wrdata(rc_run / "spicedata_ac.dat")
    multi = read_wrdata(rc_run / "spicedata_ac_multi.dat")
    assert list(multi) == list(single)
    assert not np.iscomplexobj(multi["gain"])
    for name in single:
        assert np.array_equal(multi[name], single[name])


# wrdata errors

def test_wrdata_good_sample(tmp_path):
    data = read_wrdata(write(tmp_path / "good.dat", GOOD_WRDATA))
    assert data["v(out)"][1] == pytest.approx(0.996067682 - 0.0625847783j)
    assert data["gain"][0] == pytest.approx(0.999980261)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(SpiceDataError, match="no such wrdata file"):
        read_wrdata(tmp_path / "absent.dat")


def test_wrdata_missing_vector(tmp_path):
    with pytest.raises(SpiceDataError, match=r"vector 'v\(in\)' not found"):
        read_wrdata(write(tmp_path / "good.dat", GOOD_WRDATA), ["v(in)"])


def test_wrdata_short_row(tmp_path):
    text = GOOD_WRDATA + " 1.00000000e+05  7.16956800e-01\n"
    with pytest.raises(SpiceDataError, match="line 4: short or long row, expected 4 numbers and found 2"):
        read_wrdata(write(tmp_path / "short.dat", text))


def test_wrdata_non_numeric(tmp_path):
    text = GOOD_WRDATA.replace("9.96067682e-01", "9.96O67682e-01")
    with pytest.raises(SpiceDataError, match="line 3: not a number: '9.96O67682e-01'"):
        read_wrdata(write(tmp_path / "garbled.dat", text))


def test_wrdata_non_finite(tmp_path):
    text = GOOD_WRDATA.replace("9.96067682e-01", "nan")
    with pytest.raises(SpiceDataError, match="line 3: non-finite value 'nan'"):
        read_wrdata(write(tmp_path / "nan.dat", text))


def test_wrdata_empty(tmp_path):
    with pytest.raises(SpiceDataError, match="empty file"):
        read_wrdata(write(tmp_path / "empty.dat", ""))


def test_wrdata_header_only(tmp_path):
    with pytest.raises(SpiceDataError, match="header only"):
        read_wrdata(write(tmp_path / "header.dat", GOOD_WRDATA.splitlines()[0] + "\n"))


def test_wrdata_without_names(tmp_path):
    text = "".join(GOOD_WRDATA.splitlines(keepends=True)[1:])
    with pytest.raises(SpiceDataError, match="without wr_vecnames"):
        read_wrdata(write(tmp_path / "nonames.dat", text))


def test_wrdata_blank_line_inside(tmp_path):
    lines = GOOD_WRDATA.splitlines(keepends=True)
    text = lines[0] + lines[1] + "\n" + lines[2]
    with pytest.raises(SpiceDataError, match="line 3: blank line inside the table"):
        read_wrdata(write(tmp_path / "blank.dat", text))


MULTI_WRDATA = (
    " time  v(a)  time  v(b)  v(b)  time  i(v1)\n"
    " 0.0   1.0   0.0   2.0   0.5   0.0   -1.0\n"
    " 1.0   1.5   1.0   2.5   0.5   1.0   -1.5\n"
)


def test_wrdata_scale_before_every_vector(tmp_path):
    data = read_wrdata(write(tmp_path / "multi.dat", MULTI_WRDATA))
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert data["v(b)"][1] == pytest.approx(2.5 + 0.5j)
    assert data["i(v1)"][1] == pytest.approx(-1.5)


def test_wrdata_scales_disagree(tmp_path):
    lines = MULTI_WRDATA.splitlines(keepends=True)
    text = lines[0] + lines[1] + lines[2].replace(" 1.0   -1.5", " 1.1   -1.5")
    with pytest.raises(SpiceDataError, match="the 'time' column 6 differs from column 1"):
        read_wrdata(write(tmp_path / "disagree.dat", text))


def test_wrdata_two_vectors_after_one_scale(tmp_path):
    text = " time  a  b  time  c\n 0.0  1.0  2.0  0.0  3.0\n"
    with pytest.raises(SpiceDataError, match="expected one vector after each 'time' column"):
        read_wrdata(write(tmp_path / "two.dat", text))


def test_wrdata_odd_column_run(tmp_path):
    text = " time  a  a  a\n 0.0  1.0  2.0  3.0\n"
    with pytest.raises(SpiceDataError, match="'a' has 3 columns in a row"):
        read_wrdata(write(tmp_path / "odd.dat", text))


# Touchstone

def test_touchstone_good_sample(tmp_path):
    network = read_touchstone(write(tmp_path / "good.s2p", GOOD_TOUCHSTONE))
    assert network.s.shape == (2, 2, 2)
    assert network.s[1, 1, 0] == pytest.approx(0.5)


def test_touchstone_missing_file(tmp_path):
    with pytest.raises(SpiceDataError, match="no such Touchstone file"):
        read_touchstone(tmp_path / "absent.s2p")


def test_touchstone_garbled(tmp_path):
    text = GOOD_TOUCHSTONE.replace("0.5 0.0  0.5", "0.5 x.0  0.5", 1)
    with pytest.raises(SpiceDataError, match="not a readable Touchstone file"):
        read_touchstone(write(tmp_path / "garbled.s2p", text))


def test_touchstone_y_parameters(tmp_path):
    text = GOOD_TOUCHSTONE.replace("# Hz S RI", "# Hz Y RI")
    with pytest.raises(SpiceDataError, match="Y-parameter Touchstone file, only S-parameters"):
        read_touchstone(write(tmp_path / "good.s2p", text))


def test_touchstone_text(tmp_path):
    with pytest.raises(SpiceDataError, match="not a readable Touchstone file"):
        read_touchstone(write(tmp_path / "text.s2p", "this is not\na network\n"))


def test_touchstone_short_row(tmp_path):
    text = GOOD_TOUCHSTONE.rsplit("0.0 0.0\n", 1)[0] + "\n"
    with pytest.raises(SpiceDataError, match="not a readable Touchstone file"):
        read_touchstone(write(tmp_path / "short.s2p", text))


def test_touchstone_no_points(tmp_path):
    with pytest.raises(SpiceDataError, match="no frequency points"):
        read_touchstone(write(tmp_path / "header.s2p", "# Hz S RI R 50\n"))


# ngspice runner

def test_run_missing_deck(tmp_path):
    with pytest.raises(SpiceDataError, match="no such deck"):
        run_ngspice(tmp_path / "absent.cir", tmp_path)


def test_run_deck_error(tmp_path):
    deck = write(
        tmp_path / "bad.cir",
        "* unknown subcircuit\nx1 a 0 nokit_coil\nr1 a 0 1k\n"
        ".control\nset num_threads=1\nop\n.endc\n.end\n",
    )
    with pytest.raises(SpiceDataError, match="nokit_coil"):
        run_ngspice(deck, tmp_path)


# window mean

def test_window_mean_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = 2 * time
    # the mean of 2t over [0.5, 2.5] is 3, with both edges between samples
    assert window_mean(time, values, 0.5, 2.5) == pytest.approx(3.0, rel=1e-12)


def test_window_mean_weights_by_time_not_by_sample():
    time = np.array([0.0, 0.1, 0.2, 0.3, 4.0])
    values = np.array([1.0, 1.0, 1.0, 1.0, 1.0])
    values[1:4] = 5.0
    # the points crowd into the first 0.3 s, so a sample mean would be far off
    mean = window_mean(time, values, 0.0, 4.0)
    assert mean == pytest.approx((0.1 * 3 + 0.1 * 5 + 0.1 * 5 + 3.7 * 3) / 4.0, rel=1e-12)


def test_window_mean_accepts_one_long_step_by_default():
    time = np.array([0.0, 10.0])
    assert window_mean(time, np.array([1.0, 3.0]), 2.0, 4.0) == pytest.approx(1.6, rel=1e-12)


def test_window_mean_refuses_too_few_points_when_asked():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(SpiceDataError, match="fewer than 3 time points"):
        window_mean(time, time, 0.0, 0.25, min_points=3)
    assert window_mean(time, time, 0.0, 0.45, min_points=3) == pytest.approx(0.225)


@pytest.mark.parametrize("start, stop", [(-0.1, 0.5), (0.5, 1.1)])
def test_window_mean_outside_the_run_raises(start, stop):
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(SpiceDataError, match="lies outside the run"):
        window_mean(time, time, start, stop)
