import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import (LO_HZ, RF_HZ, SECOND_RF_HZ, emf_amplitude, figures, uneven_grid,
                       write_two_tone)
from virbel import MeasurementError
from virbel import post

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"
POWERS_DBM = [-40, -35, -30, -25, -20]
LABELS = ["m40", "m35", "m30", "m25", "m20"]

# y = a1 x + a3 x^3 after a gain of 1.5 from the emf: IIP3 at 1.74 dBm by the textbook
GAIN = 1.5
A1 = 4.0
A3 = -2.0
TEXTBOOK_DBM = 10 * np.log10((np.sqrt(4 / 3 * abs(A1 / A3)) / (2 * GAIN)) ** 2 / 0.2)

# products that a mixer also puts out: fifth order next to the IM3 pair, second order,
# and the RF-side third order fed through
SPURS = [(3e-4, 30e6), (2e-4, 80e6), (5e-4, 10e6), (1e-3, 2 * RF_HZ - SECOND_RF_HZ),
         (8e-4, 2 * SECOND_RF_HZ - RF_HZ)]


def write_sweep(folder, a3=A3, spurs=SPURS, powers=POWERS_DBM, seed=80):
    for index, power in enumerate(powers):
        times = uneven_grid(130e-9, 10e-12, seed=seed + index)
        name = f"two_tone_m{-power:02d}"
        write_two_tone(folder / f"{name}.dat", times, power, GAIN, A1, a3, spurs)
        (folder / f"{name}.clock").write_text(f"{1000.0 + 20 * index:.9f}\n{1012.5 + 21 * index:.9f}\n")


def expected_levels_dbv(power_dbm, a3=A3):
    amplitude = GAIN * 2 * emf_amplitude(power_dbm)
    fundamental = abs(A1 * amplitude + 9 / 4 * a3 * amplitude**3)
    product = 3 / 4 * abs(a3) * amplitude**3
    return 20 * np.log10(fundamental), 20 * np.log10(product)


def exact_iip3_dbm(powers=POWERS_DBM):
    # each point from its exact levels, compression of the fundamentals included
    points = [power + (fundamental - product) / 2
              for power in powers for fundamental, product in [expected_levels_dbv(power)]]
    return float(np.mean(points))


def run_post(package_root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "virbel.post", "two_tone"], cwd=package_root,
                          env=environment, capture_output=True, text=True, timeout=300)


def misses(result):
    """Known answers of the sweep that a run of the post got wrong."""
    if result.returncode != 0:
        return [f"exit {result.returncode}: {result.stderr.strip()}"]
    values = figures(result.stdout)
    wrong = []
    for power, label in zip(POWERS_DBM, LABELS):
        fundamental, product = expected_levels_dbv(power)
        for name, expected in [(f"if1_{label}_dbv", fundamental), (f"if2_{label}_dbv", fundamental),
                               (f"im3_low_{label}_dbv", product),
                               (f"im3_high_{label}_dbv", product)]:
            if abs(values[name] - expected) > 0.05:
                wrong.append(f"{name} = {values[name]:.3f}, expected {expected:.3f}")
    if abs(values["iip3_dbm"] - exact_iip3_dbm()) > 0.02:
        wrong.append(f"iip3_dbm = {values['iip3_dbm']:.3f}, expected {exact_iip3_dbm():.3f}")
    return wrong


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    write_sweep(folder)
    return folder


# known answers

def test_cubic_sweep_end_to_end(sweep):
    result = run_post(ROOT, sweep)
    assert result.returncode == 0, result.stderr
    assert misses(result) == []
    values = figures(result.stdout)
    assert values["fit_lowest_dbm"] == -40
    assert values["fit_highest_dbm"] == -20
    assert values["fit_points"] == 5
    assert values["iip3_dbm"] == pytest.approx(TEXTBOOK_DBM, abs=0.1)
    for start, stop in zip(LABELS, LABELS[1:]):
        assert values[f"slope_low_{start}_{stop}"] == pytest.approx(3.0, abs=0.01)
        assert values[f"slope_high_{start}_{stop}"] == pytest.approx(3.0, abs=0.01)


def test_wall_times_come_from_the_stamps(sweep):
    values = post.two_tone(sweep)
    seconds = [values[f"tran_{label}_s"] for label in LABELS]
    np.testing.assert_allclose(seconds, [12.5 + index for index in range(5)], atol=1e-6)


def test_figure_names_and_order(sweep):
    names = list(post.two_tone(sweep))
    per_power = ["if1", "if2", "im3_low", "im3_high"]
    expected = []
    for label in LABELS:
        expected += [f"{name}_{label}_dbv" for name in per_power]
        expected += [f"iip3_{label}_dbm", f"tran_{label}_s"]
    for start, stop in zip(LABELS, LABELS[1:]):
        expected += [f"slope_low_{start}_{stop}", f"slope_high_{start}_{stop}"]
    expected += ["iip3_dbm", "fit_lowest_dbm", "fit_highest_dbm", "fit_points"]
    assert names == expected


def test_compressed_points_are_left_out(tmp_path):
    # a third order that grows above -30 dBm bends both products, as fifth order would
    write_sweep(tmp_path, spurs=[])
    for power, label in zip(POWERS_DBM, LABELS):
        if power > -30:
            path = tmp_path / f"two_tone_{label}.dat"
            times = uneven_grid(130e-9, 10e-12, seed=90 + power)
            amplitude = GAIN * 2 * emf_amplitude(power)
            write_two_tone(path, times, power, GAIN, A1, A3 * (1 + 200 * amplitude**2))
    values = post.two_tone(tmp_path)
    assert values["fit_lowest_dbm"] == -40
    assert values["fit_highest_dbm"] == -30
    assert values["fit_points"] == 3
    assert values["slope_low_m30_m25"] > 3.3
    assert values["iip3_dbm"] == pytest.approx(exact_iip3_dbm(POWERS_DBM[:3]), abs=0.01)


# planted bugs, each a patch applied to a copy of the package

@pytest.mark.parametrize("patch", [
    "two_tone_peak_as_rms.patch",
    "two_tone_delivered_power.patch",
    "two_tone_products_at_rf.patch",
])
def test_planted_bug_is_caught(tmp_path, sweep, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "virbel", copy / "virbel",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(FAULTS / patch)],
                   check=True)
    assert misses(run_post(copy, sweep))


# bad inputs

def test_source_at_the_wrong_power_fails(tmp_path):
    write_sweep(tmp_path)
    times = uneven_grid(130e-9, 10e-12, seed=95)
    write_two_tone(tmp_path / "two_tone_m30.dat", times, -27.0, GAIN, A1, A3)
    with pytest.raises(MeasurementError, match=r"two_tone_m30.dat: tone at 2.44 GHz is -27.00 dBm"):
        post.two_tone(tmp_path)


@pytest.mark.parametrize("name", ["two_tone_m25.dat", "two_tone_m40.clock"])
def test_missing_file_fails(tmp_path, name):
    write_sweep(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(ROOT, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{name}: no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "two_tone_m35.dat"
    lines = path.read_text().splitlines()
    lines[700] = lines[700][:20] + "x" + lines[700][21:]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(ROOT, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "two_tone_m35.dat:701: unparsed line" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("", "0 stamps"),
    ("1000.0\n", "1 stamps"),
    ("1000.0\n1010.0\n1020.0\n", "3 stamps"),
    ("1000.0\nlater\n", "unparsed stamp"),
    ("1010.0\n1000.0\n", "stop before start"),
])
def test_bad_stamps_fail(tmp_path, text, message):
    write_sweep(tmp_path)
    (tmp_path / "two_tone_m20.clock").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        post.two_tone(tmp_path)


def test_missing_column_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "two_tone_m40.dat"
    path.write_text(path.read_text().replace("v(xrf.sn)", "v(rfn)    ", 1))
    with pytest.raises(MeasurementError, match=r"missing column v\(xrf.sn\)"):
        post.two_tone(tmp_path)


def test_short_record_fails(tmp_path):
    write_sweep(tmp_path)
    times = uneven_grid(80e-9, 10e-12, seed=96)
    write_two_tone(tmp_path / "two_tone_m20.dat", times, -20, GAIN, A1, A3)
    with pytest.raises(MeasurementError, match="shorter than the"):
        post.two_tone(tmp_path)


def test_no_cubic_step_exits_non_zero(tmp_path):
    # products that stay put are a floor, not third order
    write_sweep(tmp_path, a3=0.0, spurs=[(1e-5, 40e6), (1e-5, 70e6)])
    result = run_post(ROOT, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no step has both IM3 slopes" in result.stderr


def test_frequencies_follow_the_tones():
    assert post.RF_HZ - post.LO_HZ == pytest.approx(50e6)
    assert post.SECOND_RF_HZ - post.LO_HZ == pytest.approx(60e6)
    assert LO_HZ == post.LO_HZ
