"""Writes doc/two_tone.md from the printouts that make two-tone leaves in build/two_tone."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# Run from the project's root: the package sits there, not installed.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from virbel.intercept import CUBIC_SLOPE, SLOPE_TOLERANCE  # noqa: E402

FIGURES = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<rest>.*)$")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^[A-Za-z_][A-Za-z0-9_]*={NUMBER}$")
SHORTENED = re.compile(r" and \d+ more$")
FIGURE_LINE = re.compile(rf"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>{NUMBER})$")
LEVEL = re.compile(r"^if1_(?P<label>[mp]\d+)_dbv$")
POINT_FIGURES = ["if1", "if2", "im3_low", "im3_high"]
REQUIRED = ["iip3_dbm", "fit_lowest_dbm", "fit_highest_dbm"]


class Run:
    def __init__(self, log, status, post_log):
        log, post_log = Path(log), Path(post_log)
        lines = log.read_text().splitlines() if log.exists() else []
        self.command = lines[0] if lines else ""
        # paths in messages are relative to the project, wherever it was run
        root = str(Path.cwd()) + "/"
        self.lines = [line.replace(root, "") for line in lines[1:]]
        self.status = status
        self.figures = {}
        self.error = None

        # signoff shortens a long line of figures, so the figures are taken from the post's
        # own output and the printout only confirms them
        printed = {}
        for line in self.lines:
            found = FIGURES.match(line)
            if not found or printed or self.error:
                continue
            pairs = SHORTENED.sub("", found["rest"]).split(", ")
            if all(PAIR.match(pair) for pair in pairs):
                printed = {name: float(value) for name, value in
                           (pair.split("=", 1) for pair in pairs)}
            else:
                self.error = found["rest"]

        if not lines:
            self.error = f"no printout in {log}"
        elif not printed and not self.error:
            self.error = f"no figures printed (exit status {status})"
        if self.error:
            return

        self.figures = self.read_post(post_log)
        if self.error:
            return
        for name, value in printed.items():
            if name not in self.figures:
                self.error = f"{name} is printed but not in {post_log}"
            elif abs(self.figures[name] - value) > 1e-4 * max(abs(value), 1.0):
                self.error = f"{name} is {value} in the printout and {self.figures[name]} in {post_log}"
        for name in REQUIRED:
            if name not in self.figures:
                self.error = f"{post_log} holds no {name}"
        if self.error:
            self.figures = {}

    def read_post(self, path):
        if not path.exists():
            self.error = f"no post output in {path}"
            return {}
        figures = {}
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            found = FIGURE_LINE.match(line)
            if not found:
                self.error = f"{path}:{number}: unparsed line {line[:60]!r}"
                return {}
            figures[found["name"]] = float(found["value"])
        return figures

    @property
    def failed(self):
        return bool(self.error or self.status or self.status is None)


def label_power(label):
    return -int(label[1:]) if label[0] == "m" else int(label[1:])


def corner_words(corner):
    words = f"{corner['process']} devices, {corner['vdd']} V, {corner['temp']} C"
    if "res" in corner:
        words += f", res and cap {corner['res']}"
    return words


def configured_corners(config):
    return {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text()).get("corner", [])}


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def number(figures, name, digits=2):
    return f"{figures[name]:.{digits}f}" if name in figures else "not printed"


def fit_points(figures):
    """Input powers of the points in the mean, from the post's fit bounds."""
    labels = [LEVEL.match(name)["label"] for name in figures if LEVEL.match(name)]
    lowest, highest = figures["fit_lowest_dbm"], figures["fit_highest_dbm"]
    return labels, [label for label in labels if lowest <= label_power(label) <= highest]


def fit_slopes(figures):
    """Lowest and highest slope of either product over the steps in the mean."""
    labels, used = fit_points(figures)
    slopes = [figures[f"slope_{side}_{start}_{stop}"] for start, stop in zip(used, used[1:])
              for side in ("low", "high") if f"slope_{side}_{start}_{stop}" in figures]
    return (min(slopes), max(slopes)) if slopes else None


def results(run):
    figures = run.figures
    labels, used = fit_points(figures)
    lowest, highest = figures["fit_lowest_dbm"], figures["fit_highest_dbm"]
    points = ", ".join(f"{label_power(label)}" for label in used)

    text = [
        f"IIP3 is {figures['iip3_dbm']:.2f} dBm, the mean of the figures of the {len(used)} "
        f"points at {points} dBm.",
        "",
    ]
    rows = []
    for label in labels:
        rows.append([str(label_power(label)),
                     *(number(figures, f"{name}_{label}_dbv") for name in POINT_FIGURES),
                     number(figures, f"iip3_{label}_dbm"),
                     "yes" if label in used else "no",
                     number(figures, f"tran_{label}_s", 1)])
    text.append(table(["input (dBm per tone)", "50 MHz (dBV)", "60 MHz (dBV)",
                       "IM3 at 40 MHz (dBV)", "IM3 at 70 MHz (dBV)", "IIP3 from the point (dBm)",
                       "in the mean", "transient (s)"], rows))

    text += ["", "Rise of each product per dB of input power, between neighbouring points:", ""]
    rows = []
    for start, stop in zip(labels, labels[1:]):
        step = f"{start}_{stop}"
        inside = label_power(start) >= lowest and label_power(stop) <= highest
        rows.append([f"{label_power(start)} to {label_power(stop)}",
                     number(figures, f"slope_low_{step}"), number(figures, f"slope_high_{step}"),
                     "yes" if inside else "no"])
    text.append(table(["step (dBm)", "IM3 at 40 MHz", "IM3 at 70 MHz", "in the mean"], rows))
    return text


def failure(run):
    ended = f" with exit status {run.status}" if run.status is not None else ""
    text = [f"The run failed{ended}." + (f" It printed: {run.error}" if run.error else "")]
    if not run.figures:
        text += ["", "No IIP3 was measured at this corner."]
    return text


def summary_row(name, corner, run):
    if run.failed:
        reason = run.error or f"exit status {run.status}"
        return [name, corner_words(corner), "failed", "", "", str(run.wall), f"failed: {reason}"]
    figures = run.figures
    _, used = fit_points(figures)
    slopes = fit_slopes(figures)
    return [name, corner_words(corner), f"{figures['iip3_dbm']:.2f}",
            ", ".join(str(label_power(label)) for label in used),
            f"{slopes[0]:.2f} to {slopes[1]:.2f}" if slopes else "one point",
            str(run.wall), "measured"]


def record(runs, config, logs, wall_seconds):
    # taken before the record is written, so the old record never counts
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corners = configured_corners(config)
    left_out = [name for name in corners if name not in runs]

    text = [
        "Generated by two_tone/record.py from the printouts of `make two-tone`. Do not edit.",
        "",
        "# Two-tone intercept on transistors",
        "",
        "The whole mixer runs at maximum control (vctrl = vdd) with the drawn core taken from its "
        "capacitance-only extraction and the other cells simulated from their schematics. Two "
        "equal tones at 2.44 and 2.45 GHz come from the 100 ohm differential source, the LO runs "
        "at 2.39 GHz and -6 dBm per side, and the IF load is that of every bench. The tones fall "
        "at 50 and 60 MHz at the IF and the third-order products at 40 and 70 MHz. Each input "
        "power is one transient of 430 ns (10 ps maximum step, reltol 1e-4), read over its last "
        "100 ns (benches/two_tone.sp). The 330 ns before the window let the CMFB bring the IF "
        "common mode back after the tones' second-order products have pulled it down.",
        "",
        f"IIP3 is given in dBm of available power per tone. At each point it is the input power "
        f"plus half the distance in dB from a tone down to the product next to it (50 MHz to "
        f"40 MHz, 60 MHz to 70 MHz), on the side that gives the lower figure. The corner's IIP3 "
        f"is the mean of those figures over the longest run of steps in which both products rise "
        f"by {CUBIC_SLOPE:g} dB per dB within {SLOPE_TOLERANCE:g}, which is where a line of slope 1 "
        f"through the tones and a line of slope {CUBIC_SLOPE:g} through the products meet.",
        "",
        f"The runs were made by `make two-tone` on commit {commit}"
        + (" with uncommitted changes in the tree" if dirty else " with a clean tree")
        + f", finished {when}. Each corner is one `signoff sim {config} two_tone --corner CORNER` "
        f"with its own output folder, two corners at a time, and the runs took {wall_seconds} s "
        "of wall time in all. "
        + (f"The corners {', '.join(left_out)} of {config} were not run. " if left_out else "")
        + f"Every figure is copied from the output of the bench's post script, which is kept "
        f"in {logs} with the printouts.",
        "",
        table(["corner", "conditions", "IIP3 (dBm)", "points in the mean (dBm)",
               "slopes in the mean", "wall time (s)", "result"],
              [summary_row(name, corners.get(name, {"process": "?", "vdd": "?", "temp": "?"}), run)
               for name, run in runs.items()]),
        "",
    ]

    for name, run in runs.items():
        text += [f"## {name}", "", f"`{run.command or 'not recorded'}`, {run.wall} s of wall time.", ""]
        if run.figures and not run.error:
            text += results(run)
            text.append("")
        if run.failed:
            text += failure(run)
            text.append("")
    return "\n".join(text)


def read_run(logs, corner):
    """The printout, exit status, wall time and post output that make two-tone left for a corner."""
    def path(suffix):
        return Path(logs) / f"two_tone.{corner}.{suffix}"

    status_path, wall_path = path("rc"), path("wall")
    status = int(status_path.read_text()) if status_path.exists() else None
    run = Run(path("log"), status, path("post.log"))
    if status is None:
        # a run that never finished has no exit status, whatever it printed
        run.error = run.error or f"no exit status in {status_path}"
        run.figures = {}
    run.wall = wall_path.read_text().strip() if wall_path.exists() else "not recorded"
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--logs", required=True, help="folder of the printouts of make two-tone")
    parser.add_argument("--corners", required=True, nargs="+")
    parser.add_argument("--wall", required=True, type=int, help="wall time of all runs in seconds")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    runs = {corner: read_run(arguments.logs, corner) for corner in arguments.corners}
    Path(arguments.out).write_text(record(runs, arguments.config, arguments.logs, arguments.wall))
    print(f"wrote {arguments.out}")
    failed = [name for name, run in runs.items() if run.failed]
    for name in failed:
        run = runs[name]
        print(f"two-tone run at {name} failed: {run.error or f'exit status {run.status}'}",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
