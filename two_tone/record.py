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
CORNER = re.compile(r"--corner (?P<name>\S+)")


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
        return bool(self.error or self.status)


def label_power(label):
    return -int(label[1:]) if label[0] == "m" else int(label[1:])


def corners_run(command, config):
    """The corner that the command ran, in words, and the configuration's corners it left out."""
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    found = CORNER.search(command)
    name = found["name"] if found else None
    ran = [corner for corner in corners if corner["name"] == name]
    if not ran:
        return f"an unknown corner ({name})", [corner["name"] for corner in corners]
    corner = ran[0]
    words = f"{name} ({corner['process']} devices, {corner['vdd']} V, {corner['temp']} C)"
    return words, [other["name"] for other in corners if other["name"] != name]


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def number(figures, name, digits=2):
    return f"{figures[name]:.{digits}f}" if name in figures else "not printed"


def results(run):
    figures = run.figures
    labels = [LEVEL.match(name)["label"] for name in figures if LEVEL.match(name)]
    lowest, highest = figures["fit_lowest_dbm"], figures["fit_highest_dbm"]
    used = [label for label in labels if lowest <= label_power(label) <= highest]
    points = ", ".join(f"{label_power(label)}" for label in used)

    text = [
        "## Result",
        "",
        f"IIP3 is {figures['iip3_dbm']:.2f} dBm of available power per tone. It is the mean of "
        f"the figures of the {len(used)} points at {points} dBm, which are joined by the longest "
        f"run of steps in which both IM3 products rise by {CUBIC_SLOPE:g} dB per dB within "
        f"{SLOPE_TOLERANCE:g}. That mean is where a line of slope 1 through the tones and a line "
        f"of slope {CUBIC_SLOPE:g} through the products meet.",
        "",
        "Each point's figure is its input power plus half the distance in dB from a tone down to "
        "the product next to it (50 MHz to 40 MHz, 60 MHz to 70 MHz), on the side that gives "
        "the lower figure.",
        "",
        "## Levels",
        "",
        "Levels are the peak amplitude of ifp - ifn in dBV (-32 dBV is 25 mV). The last "
        "column is the wall time of the point's transient.",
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

    text += ["", "## Slopes", "",
             "Rise of each product per dB of input power, between neighbouring points.", ""]
    rows = []
    for start, stop in zip(labels, labels[1:]):
        step = f"{start}_{stop}"
        inside = label_power(start) >= lowest and label_power(stop) <= highest
        rows.append([f"{label_power(start)} to {label_power(stop)}",
                     number(figures, f"slope_low_{step}"), number(figures, f"slope_high_{step}"),
                     "yes" if inside else "no"])
    text.append(table(["step (dBm)", "IM3 at 40 MHz", "IM3 at 70 MHz", "in the mean"], rows))
    return text


def record(run, config, wall_seconds):
    # taken before the record is written, so the old record never counts
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corner, left_out = corners_run(run.command, config)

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
        "power is one "
        "transient of 130 ns (10 ps maximum step, reltol 1e-4), read over its last 100 ns "
        "(benches/two_tone.sp).",
        "",
        f"The run was `{run.command or 'not recorded'}` on commit {commit}"
        + (" with uncommitted changes in the tree" if dirty else " with a clean tree")
        + f", finished {when}. It ran at {corner}, and the other corners of {config} "
        f"({', '.join(left_out) or 'none'}) were not run. It took {wall_seconds} s of "
        "wall time. Every figure is copied from the output of the bench's post script, which is "
        "kept in build/two_tone with the printout.",
        "",
    ]

    if run.figures and not run.error:
        text += results(run)
        text.append("")

    if run.failed:
        text += ["## Failure", "",
                 f"The run exited with status {run.status}."
                 + (f" It printed: {run.error}" if run.error else "")]
        if not run.figures:
            text += ["", "No IIP3 was measured in this run."]
        text.append("")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--log", required=True, help="printout of signoff sim")
    parser.add_argument("--post", required=True, help="output of the bench's post script")
    parser.add_argument("--status", required=True, type=int, help="exit status of signoff sim")
    parser.add_argument("--wall", required=True, type=int, help="wall time of the run in seconds")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    run = Run(arguments.log, arguments.status, arguments.post)
    Path(arguments.out).write_text(record(run, arguments.config, arguments.wall))
    print(f"wrote {arguments.out}")
    if run.failed:
        print(f"two-tone run failed: {run.error or f'exit status {run.status}'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
