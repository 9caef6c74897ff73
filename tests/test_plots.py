import random
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from synthetic import uneven_grid, write_if_response, write_mixer
from virbel import MeasurementError
from virbel import plots, post

CASES = Path(__file__).resolve().parent / "cases"
RF_AMPLITUDE = 0.01
COMMIT = "bc09e76"


def if_amplitude(gain_db):
    return RF_AMPLITUDE * 10 ** (gain_db / 20)


def write_conv(folder, gains_by_setting, seed=60):
    folder.mkdir(parents=True, exist_ok=True)
    for index, (millivolts, gain) in enumerate(gains_by_setting.items()):
        times = uneven_grid(150e-9, 10e-12, seed=seed + index)
        write_mixer(folder / f"conv_{millivolts:04d}.dat", times, RF_AMPLITUDE, if_amplitude(gain))


def write_wake(folder, settling, seed=80):
    # settling: {millivolts: (gain in dB, time constant in s)}
    folder.mkdir(parents=True, exist_ok=True)
    for index, (millivolts, (gain, tau)) in enumerate(settling.items()):
        steady = uneven_grid(150e-9, 10e-12, seed=seed + 2 * index)
        write_mixer(folder / f"wake_steady_{millivolts:04d}.dat", steady, RF_AMPLITUDE,
                    if_amplitude(gain))
        release = uneven_grid(300e-9, 10e-12, seed=seed + 2 * index + 1)
        rising = if_amplitude(gain) * (1 - np.exp(-release / tau))
        write_mixer(folder / f"wake_release_{millivolts:04d}.dat", release, RF_AMPLITUDE, rising)


def write_model(folder, rows, header=plots.MODEL_HEADER):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / plots.MODEL_FILE
    path.write_text("\n".join([header] + rows) + "\n")
    return path


# known gains, 4 dB apart from -40 dB at 0 V to 8 dB at 1.2 V
SWEEP = {100 * step: -40.0 + 4.0 * step for step in range(13)}


@pytest.fixture(scope="module")
def conv_records(tmp_path_factory):
    records = tmp_path_factory.mktemp("records")
    write_conv(records / "conv" / "tt", SWEEP)
    return records


# conv reader

def test_gain_points_equal_the_conv_post(conv_records):
    folder = conv_records / "conv" / "tt"
    controls, gains = plots.conv_curve(conv_records, "tt")
    np.testing.assert_array_equal(controls, np.arange(13) / 10)
    np.testing.assert_allclose(gains, list(SWEEP.values()), atol=0.01)

    printed = post.conv(folder)
    assert gains[0] == printed["gain_min_db"]
    assert gains[11] == printed["gain_mid_db"]
    assert gains[-1] == printed["gain_max_db"]
    assert gains[7] == post.steady_gain_db(*post.mixer_trace(folder / "conv_0700.dat"))

    # the drawn line holds the same numbers
    line = plots.gain_figure({"tt": (controls, gains)}, COMMIT).axes[0].lines[0]
    np.testing.assert_array_equal(line.get_xdata(), controls)
    np.testing.assert_array_equal(line.get_ydata(), gains)


def test_conv_points_ascend_whatever_the_file_order(conv_records):
    paths = sorted((conv_records / "conv" / "tt").glob("conv_*.dat"), reverse=True)
    random.Random(5).shuffle(paths)
    assert [plots.conv_code(path) for path in paths] != sorted(SWEEP)
    controls, gains = plots.conv_points(paths)
    np.testing.assert_array_equal(controls, np.arange(13) / 10)
    np.testing.assert_allclose(gains, list(SWEEP.values()), atol=0.01)


def test_missing_conv_corner_fails(conv_records):
    with pytest.raises(MeasurementError, match=r"conv/ss_hot: no such folder"):
        plots.conv_curve(conv_records, "ss_hot")


def test_empty_conv_folder_fails(tmp_path):
    (tmp_path / "conv" / "tt").mkdir(parents=True)
    with pytest.raises(MeasurementError, match=r"no conv_MMMM.dat files"):
        plots.conv_curve(tmp_path, "tt")


def test_garbled_conv_record_fails(tmp_path):
    folder = tmp_path / "conv" / "tt"
    write_conv(folder, {0: -40.0, 100: -30.0, 200: -20.0})
    path = folder / "conv_0100.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:20] + "x" + lines[300][21:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=r"conv_0100.dat:301: unparsed line"):
        plots.conv_curve(tmp_path, "tt")


def test_lost_conv_setting_fails(tmp_path):
    write_conv(tmp_path / "conv" / "tt", {0: -40.0, 100: -30.0, 300: -10.0})
    with pytest.raises(MeasurementError, match=r"controls 0 100 300 mV are not 0.1 V steps"):
        plots.conv_curve(tmp_path, "tt")


def test_stray_conv_name_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a conv_MMMM.dat record"):
        plots.conv_points([tmp_path / "conv_100.dat"])


# model reader

def test_synthetic_model_case_reads():
    controls, gains = plots.read_model(CASES / "model_gain_synthetic.csv")
    np.testing.assert_allclose(controls, np.arange(19) / 10)
    assert gains[0] == -55.0 and gains[-1] == 15.1


def test_model_rows_ascend_whatever_their_order(tmp_path):
    rows = ["0.2,-10.5", "0.0,-30.25", "0.3,-2", "0.1,-20"]
    controls, gains = plots.read_model(write_model(tmp_path, rows))
    np.testing.assert_allclose(controls, [0.0, 0.1, 0.2, 0.3])
    np.testing.assert_array_equal(gains, [-30.25, -20.0, -10.5, -2.0])


def test_missing_model_names_the_corner(tmp_path):
    write_conv(tmp_path / "conv" / "ff_hot", {0: -40.0, 100: -30.0})
    with pytest.raises(MeasurementError, match=r"model/ff_hot/model_gain.csv: no such file"):
        plots.make_plots(tmp_path, tmp_path / "out", COMMIT, ["ff_hot"], ["model"])
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("header, rows, message", [
    ("vctrl,gain_db", ["0.0,-30", "0.1,-20"], r":1: header is 'vctrl,gain_db'"),
    (plots.MODEL_HEADER, [], "0 controls against 0 gains|0 sweep points"),
    (plots.MODEL_HEADER, ["0.0,-30", "0.1;-20"], r":3: unparsed line '0.1;-20'"),
    (plots.MODEL_HEADER, ["0.0,-30,1", "0.1,-20"], r":2: unparsed line"),
    (plots.MODEL_HEADER, ["0.0,-30", "", "0.1,-20"], r":3: unparsed line ''"),
    (plots.MODEL_HEADER, ["0.0,-30", "0.1,nan"], r":3: '0.1,nan' is not finite"),
    (plots.MODEL_HEADER, ["0.0,-30", "0.1,-20", "0.1,-19"], "control 0.1 appears more than once"),
    (plots.MODEL_HEADER, ["0.0,-30", "0.15,-20"], r"not 0.1 V steps"),
    (plots.MODEL_HEADER, ["0.0,-30", "0.2,-20"], r"controls 0 200 mV are not 0.1 V steps"),
    # millivolts written where volts belong
    (plots.MODEL_HEADER, ["0,-30", "100,-20", "200,-10"], r"not 0.1 V steps"),
])
def test_garbled_model_fails(tmp_path, header, rows, message):
    with pytest.raises(MeasurementError, match=message):
        plots.read_model(write_model(tmp_path, rows, header))


def test_model_line_ascends_on_the_plot(tmp_path):
    model = plots.read_model(write_model(tmp_path, ["0.1,-20", "0.0,-30", "0.2,-12"]))
    transistors = (np.array([0.0, 0.1, 0.2]), np.array([-31.0, -21.0, -11.0]))
    figure = plots.model_figure({"tt": transistors}, {"tt": model}, COMMIT)
    transistor_line, model_line = figure.axes[0].lines
    np.testing.assert_allclose(model_line.get_xdata(), [0.0, 0.1, 0.2])
    np.testing.assert_array_equal(model_line.get_ydata(), [-30.0, -20.0, -12.0])
    np.testing.assert_array_equal(transistor_line.get_ydata(), transistors[1])


# wake-up

@pytest.mark.parametrize("settling", [
    {1000: (-20.0, 60e-9), 1800: (10.0, 30e-9)},
    {1000: (-20.0, 30e-9), 1800: (10.0, 60e-9)},
])
def test_wake_time_equals_the_wake_post(tmp_path, settling):
    folder = tmp_path / "wake" / "tt"
    write_wake(folder, settling)
    settings, worst_ns = plots.wake_curves(tmp_path, "tt")
    assert worst_ns == post.wake(folder)["wake_ns"]

    # entry into the 1 dB band of 1 - exp(-t / tau) is 2.22 tau, late by at most one window
    entry = np.log(1 / (1 - 10 ** (-1 / 20)))
    for millivolts, (gain, tau) in settling.items():
        item = settings[millivolts / 1000]
        assert item["final"] == pytest.approx(if_amplitude(gain), rel=1e-3)
        assert entry * tau <= item["settle_s"] <= entry * tau + 21e-9
    slowest = max(tau for _, tau in settling.values())
    assert entry * slowest * 1e9 <= worst_ns <= (entry * slowest + 21e-9) * 1e9

    axis = plots.wake_figure({"tt": (settings, worst_ns)}, COMMIT).axes[0]
    assert axis.get_title() == f"tt, wake-up {worst_ns:.0f} ns"


def test_unpaired_wake_record_fails(tmp_path):
    folder = tmp_path / "wake" / "tt"
    write_wake(folder, {1000: (-20.0, 30e-9), 1800: (10.0, 30e-9)})
    (folder / "wake_steady_1800.dat").unlink()
    with pytest.raises(MeasurementError, match="wake setting 1800 lacks its steady or release"):
        plots.wake_curves(tmp_path, "tt")


def test_missing_wake_corner_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"wake/ss_cold: no such folder"):
        plots.wake_curves(tmp_path, "ss_cold")


# whole run

@pytest.fixture(scope="module")
def one_corner(tmp_path_factory, conv_records):
    records = tmp_path_factory.mktemp("one_corner")
    shutil.copytree(conv_records / "conv", records / "conv")
    write_wake(records / "wake" / "tt", {1000: (-20.0, 50e-9), 1200: (10.0, 30e-9)})
    (records / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "model_gain_synthetic.csv", records / "model" / "tt" / plots.MODEL_FILE)
    return records


def test_plots_are_small_and_name_the_commit(tmp_path, one_corner, capsys):
    code = plots.main(["--commit", COMMIT, "--records", str(one_corner), "--out", str(tmp_path),
                       "--corners", "tt"])
    assert code == 0, capsys.readouterr().err
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["virbel_gain.png", "virbel_model.png", "virbel_wake.png"]
    for name in names:
        path = tmp_path / name
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.size == (800, 500)
            assert image.info["Description"] == plots.caption(COMMIT)
    assert f"commit {COMMIT}" in plots.caption(COMMIT)
    assert plots.caption(COMMIT).startswith("Made by python3 -m virbel.plots")


def test_missing_model_leaves_no_partial_set(tmp_path, one_corner, capsys):
    records = tmp_path / "records"
    shutil.copytree(one_corner, records, ignore=shutil.ignore_patterns("model_gain.csv"))
    out = tmp_path / "out"
    code = plots.main(["--commit", COMMIT, "--records", str(records), "--out", str(out),
                       "--corners", "tt"])
    error = capsys.readouterr().err
    assert code == 1
    assert error.startswith("virbel.plots: ") and "model/tt/model_gain.csv: no such file" in error
    assert len(error.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("commit", ["", "main", "BC09E76", "bc09e7", "bc09e76 x"])
def test_bad_commit_fails(tmp_path, conv_records, commit):
    with pytest.raises(MeasurementError, match="is not 7 to 40 hex digits"):
        plots.make_plots(conv_records, tmp_path, commit, ["tt"], ["gain"])


# IF response, one run folder per code as signoff names them

POLES_HZ = {"00": 600e6, "01": 180e6, "10": 130e6, "11": 100e6}


def first_order(pole_hz):
    return lambda frequency: 15.0 - 10 * np.log10(1 + (frequency / pole_hz) ** 2)


@pytest.fixture(scope="module")
def if_records(tmp_path_factory):
    records = tmp_path_factory.mktemp("if_records")
    # folders in another order than the codes, so the plot must sort them itself; 25 ps steps
    # keep 16 points in a period of the RF and make the 28 files quicker to read
    for index, code in enumerate(["11", "00", "10", "01"]):
        folder = records / "if_response" / f"tt_bw0_{float(code[1])}_bw1_{float(code[0])}"
        write_if_response(folder, code, first_order(POLES_HZ[code]), post.IF_RESPONSE_MHZ,
                          seed=400 + 10 * index, step=25e-12)
    return records


def test_if_response_curves_equal_the_post(if_records):
    curves = plots.if_response_curves(if_records)
    assert list(curves) == ["00", "01", "10", "11"]
    for code, (frequencies, gains) in curves.items():
        np.testing.assert_array_equal(frequencies, np.array(post.IF_RESPONSE_MHZ) * 1e6)
        np.testing.assert_allclose(gains, first_order(POLES_HZ[code])(frequencies), atol=0.01)
    printed = post.if_response(if_records / "if_response" / "tt_bw0_0.0_bw1_1.0")
    assert ([printed[f"gain_{value:04d}_db"] for value in post.IF_RESPONSE_MHZ]
            == list(curves["10"][1]))

    lines = plots.if_response_figure(curves, COMMIT).axes[0].lines
    assert [line.get_label() for line in lines] == ["code 00", "code 01", "code 10", "code 11"]
    for line, (frequencies, gains) in zip(lines, curves.values()):
        np.testing.assert_array_equal(line.get_xdata(), frequencies / 1e6)
        np.testing.assert_array_equal(line.get_ydata(), gains)


def test_missing_code_fails(tmp_path, if_records):
    shutil.copytree(if_records / "if_response", tmp_path / "if_response")
    shutil.rmtree(tmp_path / "if_response" / "tt_bw0_0.0_bw1_1.0")
    with pytest.raises(MeasurementError, match="no run at code 10"):
        plots.if_response_curves(tmp_path)


def test_repeated_code_fails(tmp_path, if_records):
    shutil.copytree(if_records / "if_response", tmp_path / "if_response")
    shutil.copytree(tmp_path / "if_response" / "tt_bw0_1.0_bw1_0.0",
                    tmp_path / "if_response" / "tt_again")
    with pytest.raises(MeasurementError, match="code 01 appears in more than one run"):
        plots.if_response_curves(tmp_path)


def test_missing_if_response_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="if_response: no such folder"):
        plots.if_response_curves(tmp_path)


def test_if_response_plot_names_make_records(tmp_path, if_records, capsys):
    code = plots.main(["--commit", COMMIT, "--records", str(if_records), "--out", str(tmp_path),
                       "--plots", "if_response"])
    assert code == 0, capsys.readouterr().err
    path = tmp_path / "virbel_if_response.png"
    assert [item.name for item in tmp_path.iterdir()] == [path.name]
    assert path.stat().st_size < 100_000
    with Image.open(path) as image:
        assert image.size == (800, 500)
        assert image.info["Description"] == plots.caption(COMMIT, plots.RECORDS_SOURCE)
    assert "make records" in image.info["Description"]


# -3 dB point

def test_three_db_point_of_a_single_pole():
    # from 1 MHz, two decades under the pole, the level is within 0.001 dB of DC
    frequencies = np.geomspace(1e6, 1e9, 61)
    gains = first_order(100e6)(frequencies)
    crossing = plots.three_db_frequency(frequencies, gains)
    assert crossing == pytest.approx(100e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert crossing == pytest.approx(100e6, rel=5e-3)


def test_three_db_point_is_interpolated_in_log_frequency():
    frequencies = [20e6, 50e6, 100e6, 400e6]
    gains = [10.0, 9.0, 8.0, 6.0]
    crossing = plots.three_db_frequency(frequencies, gains)
    assert crossing == pytest.approx(200e6, rel=1e-12)

    # a point exactly 3 dB down is its own crossing, and the first crossing is the one taken
    assert plots.three_db_frequency(frequencies, [10.0, 9.0, 7.0, 9.0]) == pytest.approx(100e6)


def test_three_db_point_from_the_lowest_if_of_the_sweep():
    frequencies = np.array(post.IF_RESPONSE_MHZ) * 1e6
    crossing = plots.three_db_frequency(frequencies, first_order(100e6)(frequencies))
    # the level at 20 MHz is 0.17 dB under DC, so the point is 3.17 dB under DC
    below_dc = 10 * np.log10(1 + 0.2 ** 2) + 3.0
    assert crossing == pytest.approx(100e6 * np.sqrt(10 ** (below_dc / 10) - 1), rel=0.01)


def test_curve_within_3_db_has_no_point():
    frequencies = np.array(post.IF_RESPONSE_MHZ) * 1e6
    gains = first_order(600e6)(frequencies)
    assert gains[0] - gains[-1] < 3.0
    assert plots.three_db_frequency(frequencies, gains) is None

    # a rise is no fall
    assert plots.three_db_frequency(frequencies, gains[::-1]) is None


@pytest.mark.parametrize("frequencies, gains, message", [
    ([], [], r"0 IF points"),
    ([20e6], [15.0], r"1 IF points"),
    ([20e6, 50e6, 100e6], [15.0, 14.0], r"3 IF frequencies against 2 gains"),
    ([50e6, 20e6, 100e6], [15.0, 14.0, 10.0], r"50 20 100 MHz are not positive and rising"),
    ([20e6, 50e6, 50e6], [15.0, 14.0, 10.0], r"are not positive and rising"),
    ([0.0, 50e6, 100e6], [15.0, 14.0, 10.0], r"are not positive and rising"),
    ([20e6, 50e6, 100e6], [15.0, np.nan, 10.0], r"NaN or infinity"),
])
def test_unusable_if_curve_fails(frequencies, gains, message):
    with pytest.raises(MeasurementError, match=message):
        plots.three_db_frequency(frequencies, gains)


def test_plot_marks_the_3_db_points(if_records):
    curves = plots.if_response_curves(if_records)
    axis = plots.if_response_figure(curves, COMMIT).axes[0]
    marks = axis.collections
    assert len(marks) == 3
    for mark, code in zip(marks, ["01", "10", "11"]):
        frequencies, gains = curves[code]
        crossing = plots.three_db_frequency(frequencies, gains)
        np.testing.assert_allclose(mark.get_offsets(), [[crossing / 1e6, gains[0] - 3.0]])
        assert crossing == pytest.approx(POLES_HZ[code], rel=0.05)

    labels = [text.get_text() for text in axis.get_legend().get_texts()]
    expected = [f"code {code}, -3 dB at {plots.three_db_frequency(*curves[code]) / 1e6:.0f} MHz"
                for code in ["01", "10", "11"]]
    assert labels == ["code 00, -3 dB above 300 MHz"] + expected
