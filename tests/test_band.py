import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import (BAND_NAMES, BAND_SUPPLY, band_columns, figures, uneven_grid,
                       write_band_point, write_if_response, write_wrdata)
from virbel import MeasurementError
from virbel import post

ROOT = Path(__file__).resolve().parent.parent

# known gains and impedances at 2.40, 2.44 and 2.48 GHz
GAINS = {2400: 14.0, 2440: 15.5, 2480: 13.2}
OHMS = {2400: 80 + 15j, 2440: 104 - 3j, 2480: 130 + 40j}
# a first-order IF pole at 150 MHz below 15 dB
POLE_HZ = 150e6


def reflection_db(ohms):
    return 20 * np.log10(abs((ohms - 100) / (ohms + 100)))


def pole_db(frequency):
    return 15.0 - 10 * np.log10(1 + (frequency / POLE_HZ) ** 2)


def write_ac(path, impedances, frequencies=None):
    frequencies = np.array(list(impedances)) * 1e6 if frequencies is None else frequencies
    ohms = np.array(list(impedances.values()))
    pins = ohms / (ohms + 100)
    names, columns = ["frequency"], [np.asarray(frequencies, dtype=float)]
    for name, vector in [("v(xrf.sp)", np.full(ohms.size, 0.5 + 0j)),
                         ("v(xrf.sn)", np.full(ohms.size, -0.5 + 0j)),
                         ("v(rfp)", pins / 2), ("v(rfn)", -pins / 2)]:
        names += [name, name]
        columns += [vector.real, vector.imag]
    write_wrdata(path, names, columns)


def write_band(folder, gains=GAINS, impedances=OHMS, seed=200):
    for index, megahertz in enumerate(gains):
        rf_hz = megahertz * 1e6
        write_band_point(folder / f"band_{megahertz}.dat", rf_hz, rf_hz - 50e6, gains[megahertz],
                         impedances[megahertz], seed + index)
    write_ac(folder / "band_ac.dat", impedances)


def write_response(folder, code):
    write_if_response(folder, code, pole_db, post.IF_RESPONSE_MHZ)


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "virbel.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def band_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("band")
    write_band(folder)
    return folder


# band

def test_band_end_to_end(band_run):
    result = run_post("band", band_run)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["gain_2400_db", "gain_2440_db", "gain_2480_db",
                            "s11_2400_db", "s11_2440_db", "s11_2480_db",
                            "s11_tran_2400_db", "s11_tran_2440_db", "s11_tran_2480_db",
                            "gain_lowest_db", "s11_highest_db"]
    for megahertz in GAINS:
        assert values[f"gain_{megahertz}_db"] == pytest.approx(GAINS[megahertz], abs=0.01)
        assert values[f"s11_{megahertz}_db"] == pytest.approx(reflection_db(OHMS[megahertz]),
                                                               abs=0.01)
        assert values[f"s11_tran_{megahertz}_db"] == pytest.approx(
            reflection_db(OHMS[megahertz]), abs=0.05)
    assert values["gain_lowest_db"] == pytest.approx(13.2, abs=0.01)
    assert values["s11_highest_db"] == pytest.approx(reflection_db(OHMS[2480]), abs=0.01)


def test_match_is_reflection_not_its_square():
    # 300 ohm against 100 ohm reflects one half, -6.02 dB
    assert post.input_ohms(1.0, 0.75) == pytest.approx(300)
    assert post.input_match_db(post.input_ohms(1.0, 0.75)) == pytest.approx(-6.02, abs=0.01)
    # 100 ohm against 100 ohm: the pins see half the emf and nothing returns
    assert abs(post.input_ohms(1.0, 0.5) - 100) < 1e-9


@pytest.mark.parametrize("gains, lowest", [
    ({2400: 12.0, 2440: 14.0, 2480: 16.0}, 12.0),
    ({2400: 16.0, 2440: 14.0, 2480: 12.0}, 12.0),
])
def test_lowest_gain_in_both_orders(tmp_path, gains, lowest):
    write_band(tmp_path, gains=gains)
    assert post.band(tmp_path)["gain_lowest_db"] == pytest.approx(lowest, abs=0.01)


@pytest.mark.parametrize("impedances, worst", [
    ({2400: 60 + 0j, 2440: 95 + 0j, 2480: 90 + 0j}, 2400),
    ({2400: 90 + 0j, 2440: 95 + 0j, 2480: 60 + 0j}, 2480),
])
def test_worst_match_in_both_orders(tmp_path, impedances, worst):
    write_band(tmp_path, impedances=impedances)
    values = post.band(tmp_path)
    assert values["s11_highest_db"] == pytest.approx(reflection_db(impedances[worst]), abs=0.01)
    assert values["s11_highest_db"] == values[f"s11_{worst}_db"]


def test_lo_at_the_wrong_frequency_fails(tmp_path):
    write_band(tmp_path)
    write_band_point(tmp_path / "band_2440.dat", 2.44e9, 2.38e9, 15.5, OHMS[2440], seed=210)
    result = run_post("band", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "band_2440.dat: the LO source is not a tone at 2390 MHz" in result.stderr


def test_rf_at_the_wrong_frequency_fails(tmp_path):
    write_band(tmp_path)
    write_band_point(tmp_path / "band_2400.dat", 2.44e9, 2.35e9, 14.0, OHMS[2400], seed=211)
    with pytest.raises(MeasurementError, match="band_2400.dat: the RF source is not a tone at 2400"):
        post.band(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("band_2480.dat", "band files 2400 2440, expected 2400 2440 2480"),
    ("band_ac.dat", "band_ac.dat: no such file"),
])
def test_missing_band_file_fails(tmp_path, name, message):
    write_band(tmp_path)
    (tmp_path / name).unlink()
    result = run_post("band", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_stray_band_file_fails(tmp_path):
    write_band(tmp_path)
    write_band_point(tmp_path / "band_2460.dat", 2.46e9, 2.41e9, 15.0, 100.0, seed=212)
    with pytest.raises(MeasurementError, match="band files 2400 2440 2460 2480, expected"):
        post.band(tmp_path)


def test_garbled_band_file_fails(tmp_path):
    write_band(tmp_path)
    path = tmp_path / "band_2440.dat"
    lines = path.read_text().splitlines()
    lines[900] = lines[900][:25] + "?" + lines[900][26:]
    path.write_text("\n".join(lines) + "\n")
    result = run_post("band", tmp_path)
    assert result.returncode != 0
    assert "band_2440.dat:901: unparsed line" in result.stderr


def test_ac_record_at_other_frequencies_fails(tmp_path):
    write_band(tmp_path)
    write_ac(tmp_path / "band_ac.dat", OHMS, frequencies=[2.40e9, 2.44e9, 2.50e9])
    with pytest.raises(MeasurementError, match="frequencies 2400 2440 2500 MHz"):
        post.band(tmp_path)


def test_real_ac_record_fails(tmp_path):
    write_band(tmp_path)
    times = np.array([2.40e9, 2.44e9, 2.48e9])
    write_wrdata(tmp_path / "band_ac.dat", ["frequency", "v(xrf.sp)", "v(xrf.sn)", "v(rfp)", "v(rfn)"],
                 [times, np.full(3, 0.5), np.full(3, -0.5), np.full(3, 0.25), np.full(3, -0.25)])
    with pytest.raises(MeasurementError, match="an .ac record is complex"):
        post.band(tmp_path)


def test_open_input_fails():
    with pytest.raises(MeasurementError, match="unbounded"):
        post.input_ohms(0.5 + 0.1j, 0.5 + 0.1j)


# IF response

@pytest.mark.parametrize("code", ["10", "01"])
def test_if_response_end_to_end(tmp_path, code):
    write_response(tmp_path, code)
    result = run_post("if_response", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["bw1", "bw0"] + [f"gain_{megahertz:04d}_db"
                                             for megahertz in post.IF_RESPONSE_MHZ]
    assert (values["bw1"], values["bw0"]) == (int(code[0]), int(code[1]))
    for megahertz in post.IF_RESPONSE_MHZ:
        assert values[f"gain_{megahertz:04d}_db"] == pytest.approx(pole_db(megahertz * 1e6),
                                                                   abs=0.01)


def test_if_response_points_rise_in_frequency(tmp_path):
    write_response(tmp_path, "11")
    code, frequencies, gains = post.if_response_points(tmp_path)
    assert code == "11"
    np.testing.assert_array_equal(frequencies, np.array(post.IF_RESPONSE_MHZ) * 1e6)
    assert np.all(np.diff(gains) < 0)


def test_pin_between_the_rails_fails(tmp_path):
    write_response(tmp_path, "00")
    path = tmp_path / "if_response_0150.dat"
    times = uneven_grid(130e-9, 10e-12, seed=320)
    columns = [times] + band_columns(times, 2.44e9, 2.29e9, 14.0, 100.0)
    columns += [np.full_like(times, BAND_SUPPLY), np.full_like(times, 0.9), np.zeros_like(times)]
    write_wrdata(path, BAND_NAMES + ["v(vdd)", "v(bw1)", "v(bw0)"], columns)
    with pytest.raises(MeasurementError, match="if_response_0150.dat: bw1 is not held at vss or vdd"):
        post.if_response(tmp_path)


def test_code_that_changes_between_files_fails(tmp_path):
    write_response(tmp_path, "01")
    write_band_point(tmp_path / "if_response_0300.dat", 2.44e9, 2.14e9, 10.0, 100.0, seed=330,
                code="10")
    with pytest.raises(MeasurementError, match="the files hold codes 01 10"):
        post.if_response(tmp_path)


def test_missing_if_point_fails(tmp_path):
    write_response(tmp_path, "11")
    (tmp_path / "if_response_0250.dat").unlink()
    result = run_post("if_response", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "expected 0020 0050 0100 0150 0200 0250 0300" in result.stderr


def test_missing_code_columns_fail(tmp_path):
    write_response(tmp_path, "11")
    write_band_point(tmp_path / "if_response_0020.dat", 2.44e9, 2.42e9, 15.0, 100.0, seed=340)
    with pytest.raises(MeasurementError, match=r"missing column v\(vdd\) v\(bw1\) v\(bw0\)"):
        post.if_response(tmp_path)


def test_if_grid_is_whole_in_the_window():
    for megahertz in post.IF_RESPONSE_MHZ + post.BAND_RF_MHZ:
        assert megahertz % 10 == 0
    assert post.WINDOW_S * 10e6 == pytest.approx(1.0)
