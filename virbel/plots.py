"""Datasheet plots from the records of a signoff run or of make records: python3 -m virbel.plots."""

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from PIL import Image, PngImagePlugin

from . import post
from .envelope import envelope, settle_time
from .errors import MeasurementError
from .spectrum import differential, last_window
from .sweep import sort_by_control, worst_of

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
PLOTS = ("gain", "wake", "model")
RECORD_PLOTS = ("if_response",)
CODES = ("00", "01", "10", "11")
CODE_COLOURS = {"00": "black", "01": "tab:blue", "10": "tab:green", "11": "tab:red"}
SIGNOFF_SOURCE = "signoff run signoff/virbel.toml"
RECORDS_SOURCE = "make records"
CONTROL_STEP_MV = 100
MODEL_HEADER = "vctrl_v,gain_db"
MODEL_FILE = "model_gain.csv"

# 800 x 500 pixels
SIZE_IN = (8.0, 5.0)
DPI = 100
PALETTE_COLOURS = 64

# fall from the low-frequency level marked on the IF response
FALL_DB = 3.0
IF_TICKS_MHZ = (20, 50, 100, 200, 300)


def corner_folder(records, bench, corner):
    folder = Path(records) / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder, so no {bench} records at {corner}")
    return folder


def check_steps(millivolts, source):
    """Refuse a sweep that does not run in 0.1 V steps from 0 V, so a lost setting shows."""
    expected = CONTROL_STEP_MV * np.arange(len(millivolts))
    if len(millivolts) < 2 or not np.array_equal(np.asarray(millivolts), expected):
        listed = " ".join(f"{value:g}" for value in millivolts)
        raise MeasurementError(f"{source}: controls {listed} mV are not 0.1 V steps from 0 V")


# conversion gain

def conv_code(path):
    match = re.fullmatch(r"conv_(\d{4})\.dat", Path(path).name)
    if not match:
        raise MeasurementError(f"{path}: not a conv_MMMM.dat record")
    return int(match.group(1))


def conv_points(paths):
    """Controls in volts and gains in dB by rising control, each gain as the conv post finds it."""
    codes, gains = [], []
    for path in paths:
        codes.append(conv_code(path))
        gains.append(post.steady_gain_db(*post.mixer_trace(path)))
    controls, gains = sort_by_control(np.array(codes) / 1000, gains)
    check_steps([int(round(1000 * control)) for control in controls], Path(paths[0]).parent)
    return controls, gains


def conv_curve(records, corner):
    folder = corner_folder(records, "conv", corner)
    return conv_points(list(post.settings(folder, "conv").values()))


# model

def read_model(path):
    """Controls in volts and gains in dB from a model_gain.csv file, by rising control."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file, so the model bench has not run here") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].strip() != MODEL_HEADER:
        first = lines[0].strip()[:40] if lines else ""
        raise MeasurementError(f"{path}:1: header is {first!r}, expected {MODEL_HEADER!r}")

    controls, gains = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            control, gain = (float(field) for field in fields)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
        if not (np.isfinite(control) and np.isfinite(gain)):
            raise MeasurementError(f"{path}:{number}: {line.strip()!r} is not finite")
        controls.append(control)
        gains.append(gain)

    controls, gains = sort_by_control(controls, gains)
    millivolts = 1000 * controls
    if np.any(np.abs(millivolts - np.round(millivolts)) > 0.5):
        raise MeasurementError(f"{path}: a control is off the 1 mV grid")
    check_steps([int(value) for value in np.round(millivolts)], path)
    return controls, gains


def model_curve(records, corner):
    return read_model(Path(records) / "model" / corner / MODEL_FILE)


# wake-up

def wake_setting(steady_path, release_path):
    """Steady amplitude, envelope after release and settle time, measured as the wake post does."""
    times, (_, _, if_positive, if_negative) = post.mixer_trace(steady_path)
    final = abs(differential(times, if_positive, if_negative, post.IF_HZ,
                             *last_window(times, post.WINDOW_S)))

    times, (_, _, if_positive, if_negative) = post.mixer_trace(release_path)
    stamps, levels = envelope(times, if_positive - if_negative, post.IF_HZ,
                              window=post.ENVELOPE_WINDOW_S, step=post.ENVELOPE_STEP_S, start=0.0)
    try:
        settle = settle_time(stamps, levels, final, post.SETTLE_BAND_DB, start=0.0)
    except MeasurementError as error:
        raise MeasurementError(f"{release_path}: {error}") from None
    return {"final": final, "stamps": stamps, "levels": levels, "settle_s": settle}


def wake_curves(records, corner):
    """{control in volts: wake_setting} by rising control, with the corner's wake-up time in ns."""
    folder = corner_folder(records, "wake", corner)
    steady = post.settings(folder, "wake_steady")
    release = post.settings(folder, "wake_release")
    unpaired = sorted(set(steady) ^ set(release))
    if unpaired:
        raise MeasurementError(
            f"{folder}: wake setting {unpaired[0]:04d} lacks its steady or release file"
        )
    settings = {millivolts / 1000: wake_setting(steady[millivolts], release[millivolts])
                for millivolts in steady}
    _, worst = worst_of(list(settings), [1e9 * item["settle_s"] for item in settings.values()])
    return settings, worst


# IF response

def if_response_curves(records):
    """{code: (IF in Hz, gain in dB)} for codes 00 to 11, from one run folder per code."""
    folder = Path(records) / "if_response"
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder, so no if_response records")
    curves = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        code, frequencies, gains = post.if_response_points(run)
        if code in curves:
            raise MeasurementError(f"{folder}: code {code} appears in more than one run")
        curves[code] = (frequencies, gains)
    missing = [code for code in CODES if code not in curves]
    if missing:
        raise MeasurementError(f"{folder}: no run at code {' '.join(missing)}")
    return {code: curves[code] for code in CODES}


# The level is the gain at the lowest IF of the sweep (20 MHz), not a fit to DC. A pole near
# 100 MHz already takes 0.17 dB off at 20 MHz, which moves its mark about 3 % above the pole.
def three_db_frequency(frequencies, gains, fall_db=FALL_DB):
    """IF in Hz where the gain first falls fall_db below its lowest-IF level, or None."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape:
        raise MeasurementError(f"{frequencies.size} IF frequencies against {gains.size} gains")
    if frequencies.size < 2:
        raise MeasurementError(f"{frequencies.size} IF points, need at least 2")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise MeasurementError("IF frequencies or gains hold NaN or infinity")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        listed = " ".join(f"{value / 1e6:g}" for value in frequencies)
        raise MeasurementError(f"IF frequencies {listed} MHz are not positive and rising")

    target = gains[0] - fall_db
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        return None

    # straight line in dB against log frequency between the points either side
    after = below[0]
    before = after - 1
    share = (gains[before] - target) / (gains[before] - gains[after])
    logs = np.log(frequencies[[before, after]])
    return float(np.exp(logs[0] + share * (logs[1] - logs[0])))


# figures

def check_commit(commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise MeasurementError(f"commit {commit!r} is not 7 to 40 hex digits")
    return commit


def caption(commit, source=SIGNOFF_SOURCE):
    return f"Made by python3 -m virbel.plots from the records of {source}, commit {commit}"


def new_figure(commit, title, rows=1, columns=1, source=SIGNOFF_SOURCE):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = figure.subplots(rows, columns, sharex=True, sharey=True, squeeze=False)
    figure.suptitle(title, fontsize=11)
    figure.text(0.99, 0.01, caption(commit, source), ha="right", va="bottom", fontsize=7,
                color="dimgray")
    return figure, axes


def colour(corner, index):
    return COLOURS.get(corner, f"C{index}")


def gain_figure(curves, commit):
    figure, axes = new_figure(commit, "Conversion gain against control, extracted core")
    axis = axes[0, 0]
    for index, (corner, (controls, gains)) in enumerate(curves.items()):
        axis.plot(controls, gains, marker="o", markersize=3, color=colour(corner, index), label=corner)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def panels(commit, title, count):
    """Figure with one panel per corner in two columns, spare panels hidden."""
    rows = (count + 1) // 2
    columns = 1 if count == 1 else 2
    figure, axes = new_figure(commit, title, rows, columns)
    for axis in axes.flat[count:]:
        axis.set_visible(False)
    return figure, axes


def model_figure(curves, models, commit):
    figure, axes = panels(commit, "Model against transistor conversion gain", len(curves))
    for index, (axis, corner) in enumerate(zip(axes.flat, curves)):
        axis.plot(*curves[corner], marker="o", markersize=3, color=colour(corner, index),
                  label="transistors, extracted core")
        axis.plot(*models[corner], linestyle="--", marker="x", markersize=4, color="dimgray",
                  label="model")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower right", fontsize=7)
    label_panels(axes, "vctrl (V)", "conversion gain (dB)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def label_panels(axes, x_label, y_label):
    for axis in axes[-1]:
        axis.set_xlabel(x_label, fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel(y_label, fontsize=8)
    # a hidden last panel leaves the one above it at the bottom of its column
    if len(axes[-1]) == 2 and not axes[-1, 1].get_visible() and len(axes) > 1:
        axes[-2, 1].set_xlabel(x_label, fontsize=8)
        axes[-2, 1].xaxis.set_tick_params(labelbottom=True)


def wake_figure(wakes, commit):
    figure, axes = panels(commit, "IF envelope after power-down release", len(wakes))
    low = 10 ** (-post.SETTLE_BAND_DB / 20)
    high = 10 ** (post.SETTLE_BAND_DB / 20)
    for axis, (corner, (settings, worst_ns)) in zip(axes.flat, wakes.items()):
        axis.axhspan(low, high, color="tab:green", alpha=0.15, label=f"±{post.SETTLE_BAND_DB:g} dB")
        axis.axhline(1.0, color="tab:green", linewidth=0.8)
        for index, (control, item) in enumerate(settings.items()):
            settle_ns = 1e9 * item["settle_s"]
            axis.plot(1e9 * item["stamps"], item["levels"] / item["final"], linewidth=1,
                      color=f"C{index}",
                      label=f"{control:.1f} V, {1e3 * item['final']:.2f} mV, {settle_ns:.0f} ns")
            axis.axvline(settle_ns, color=f"C{index}", linestyle=":", linewidth=1)
        axis.set_title(f"{corner}, wake-up {worst_ns:.0f} ns", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower right", fontsize=6, title="vctrl, steady peak, in band",
                    title_fontsize=6)
    label_panels(axes, "time after release (ns)", "IF envelope / steady amplitude")
    axes[0, 0].set_ylim(bottom=0)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def if_response_figure(curves, commit):
    figure, axes = new_figure(commit, "Conversion gain against IF at maximum control, tt",
                              source=RECORDS_SOURCE)
    axis = axes[0, 0]
    handles, labels = [], []
    for index, (code, (frequencies, gains)) in enumerate(curves.items()):
        code_colour = CODE_COLOURS.get(code, f"C{index}")
        line, = axis.plot(frequencies / 1e6, gains, marker="o", markersize=3, color=code_colour,
                          label=f"code {code}")

        # a curve that stays within 3 dB is left unmarked, since its point lies beyond the sweep
        crossing = three_db_frequency(frequencies, gains)
        if crossing is None:
            handles.append(line)
            labels.append(f"code {code}, -{FALL_DB:g} dB above {frequencies[-1] / 1e6:.0f} MHz")
            continue
        mark = axis.scatter([crossing / 1e6], [gains[0] - FALL_DB], s=49, marker="D",
                            facecolors="white", edgecolors=code_colour, linewidths=1.5, zorder=3)
        handles.append((line, mark))
        labels.append(f"code {code}, -{FALL_DB:g} dB at {crossing / 1e6:.0f} MHz")

    # log IF, so the straight segments between points are the interpolation the marks use
    axis.set_xscale("log")
    axis.set_xticks(IF_TICKS_MHZ, [f"{value:g}" for value in IF_TICKS_MHZ])
    axis.set_xticks([], minor=True)
    axis.set_xlabel("IF (MHz), RF at 2.44 GHz")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(handles, labels, loc="lower left", fontsize=8,
                title=f"bw1 bw0, -{FALL_DB:g} dB from the gain at the lowest IF",
                title_fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def save(figure, path, commit, source=SIGNOFF_SOURCE):
    # A full-colour PNG of the four wake panels is close to 100 kB, so every plot is saved with
    # a 64-colour palette, which looks the same at a third of the size.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS,
                                                        dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", caption(commit, source))
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def make_plots(records, out, commit, corners=CORNERS, plots=PLOTS):
    commit = check_commit(commit)

    # read every record first, so a missing one leaves no partial set
    curves, models, wakes, responses = {}, {}, {}, {}
    if "if_response" in plots:
        responses = if_response_curves(records)
    for corner in corners:
        if "gain" in plots or "model" in plots:
            curves[corner] = conv_curve(records, corner)
        if "model" in plots:
            models[corner] = model_curve(records, corner)
        if "wake" in plots:
            wakes[corner] = wake_curves(records, corner)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    if "gain" in plots:
        written.append(out / "virbel_gain.png")
        save(gain_figure(curves, commit), written[-1], commit)
    if "wake" in plots:
        written.append(out / "virbel_wake.png")
        save(wake_figure(wakes, commit), written[-1], commit)
    if "model" in plots:
        written.append(out / "virbel_model.png")
        save(model_figure(curves, models, commit), written[-1], commit)
    if "if_response" in plots:
        written.append(out / "virbel_if_response.png")
        save(if_response_figure(responses, commit), written[-1], commit, RECORDS_SOURCE)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m virbel.plots", description=__doc__)
    parser.add_argument("--commit", required=True, help="commit of the signoff run")
    parser.add_argument("--records", default="build/signoff/virbel/spec",
                        help="the run's spec folder (default %(default)s)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default %(default)s)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="corners to plot (default %(default)s)")
    parser.add_argument("--plots", nargs="+", choices=PLOTS + RECORD_PLOTS, default=list(PLOTS),
                        help="plots to make (default %(default)s); if_response reads the spec"
                             " folder of make records' if_response run")
    arguments = parser.parse_args(argv)

    try:
        make_plots(arguments.records, arguments.out, arguments.commit,
                   arguments.corners, arguments.plots)
    except MeasurementError as error:
        print(f"virbel.plots: {post.one_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
