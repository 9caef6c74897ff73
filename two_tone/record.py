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

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SETTING = rf"[A-Za-z_][A-Za-z0-9_]*={NUMBER}"
FIGURES = re.compile(rf"^(?P<bench>\S+) (?P<corner>\S+)(?P<settings>(?: {SETTING})*): (?P<rest>.*)$")
PAIR = re.compile(rf"^[A-Za-z_][A-Za-z0-9_]*={NUMBER}$")
SHORTENED = re.compile(r" and \d+ more$")
FIGURE_LINE = re.compile(rf"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>{NUMBER})$")
LEVEL = re.compile(r"^if1_(?P<label>[mp]\d+)_dbv$")
POINT_FIGURES = ["if1", "if2", "im3_low", "im3_high"]
REQUIRED = ["iip3_dbm", "fit_lowest_dbm", "fit_highest_dbm"]

# benches/two_tone.sp holds code 00 unless the run sets bw1 and bw0, and signoff prints only
# the settings given with --at
BENCH_SETTINGS = {"bw1": 0.0, "bw0": 0.0}


def code_settings(code):
    if not re.fullmatch(r"[01]{2}", code):
        raise ValueError(f"bank code {code!r} is not two bits")
    return {"bw1": float(code[0]), "bw0": float(code[1])}


class Run:
    def __init__(self, log, status, post_log, corner, code):
        log, post_log = Path(log), Path(post_log)
        self.corner, self.code = corner, code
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
            self.check_settings(found)
            if self.error:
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

    def check_settings(self, found):
        """The printout must name this run's corner and, with the bench's own settings filled
        in, exactly this run's bank code."""
        printed = dict(pair.split("=", 1) for pair in found["settings"].split())
        settings = dict(BENCH_SETTINGS, **{name: float(value) for name, value in printed.items()})
        if found["corner"] != self.corner:
            self.error = f"the printout is of corner {found['corner']}, not {self.corner}"
        elif settings != code_settings(self.code):
            shown = ", ".join(f"{name}={value:g}" for name, value in settings.items())
            self.error = f"the printout is at {shown}, not code {self.code}"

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
        text += ["", "No IIP3 was measured in this run."]
    return text


def failure_reason(run):
    return run.error or f"exit status {run.status}"


def at_arguments(code):
    settings = code_settings(code)
    if settings == BENCH_SETTINGS:
        return ""
    return " ".join(f"--at {name}={value:g}" for name, value in settings.items())


def corner_row(name, corner, runs, codes):
    measured = [runs[name, code] for code in codes]
    row = [name, corner_words(corner)]
    row += ["failed" if run.failed else f"{run.figures['iip3_dbm']:.2f}" for run in measured]
    first = measured[0]
    for run in measured[1:]:
        both = not (first.failed or run.failed)
        row.append(f"{run.figures['iip3_dbm'] - first.figures['iip3_dbm']:+.2f}" if both else "")
    return row


def run_row(name, code, run):
    if run.failed:
        return [name, code, "", "", str(run.wall), f"failed: {failure_reason(run)}"]
    _, used = fit_points(run.figures)
    slopes = fit_slopes(run.figures)
    return [name, code, ", ".join(str(label_power(label)) for label in used),
            f"{slopes[0]:.2f} to {slopes[1]:.2f}" if slopes else "one point",
            str(run.wall), "measured"]


def record(runs, corner_names, codes, config, logs, wall_seconds):
    # taken before the record is written, so the old record never counts
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corners = configured_corners(config)
    left_out = [name for name in corners if name not in corner_names]
    unknown = {"process": "?", "vdd": "?", "temp": "?"}
    code_words = " and ".join(codes)
    settings = [f"`{at_arguments(code)}` for code {code}" for code in codes if at_arguments(code)]

    text = [
        "Generated by two_tone/record.py from the printouts of `make two-tone`. Do not edit.",
        "",
        "# Two-tone intercept on transistors",
        "",
        "The whole mixer runs at maximum control (vctrl = vdd) with every cell taken from its own "
        "capacitance-only extraction and the wires between them from the drawn macro. Two "
        "equal tones at 2.44 and 2.45 GHz come from the 100 ohm differential source, the LO runs "
        "at 2.39 GHz and -6 dBm per side, and the IF load is that of every bench. The tones fall "
        "at 50 and 60 MHz at the IF and the third-order products at 40 and 70 MHz. Each input "
        "power is one transient of 430 ns (10 ps maximum step, reltol 1e-4), read over its last "
        "100 ns (benches/two_tone.sp). The 330 ns before the window let the CMFB bring the IF "
        "common mode back after the tones' second-order products have pulled it down.",
        "",
        f"Every corner is run at bandwidth code{'s' if len(codes) > 1 else ''} {code_words}. "
        "Code 00 leaves the bank's units open and code 11 switches all three across the IF, "
        "so a bank capacitance that moves with the IF swing shows up as a lower IIP3 at code 11 "
        "than at code 00. Note that the IF pole of code 11, near 100 MHz, takes less off the "
        "40 MHz product than off the 50 MHz tone and more off the 70 MHz product than off the "
        "60 MHz tone. The two sides' figures part by a few tenths of a dB there, and the lower "
        "one, which is the one recorded, errs on the safe side.",
        "",
        f"IIP3 is given in dBm of available power per tone. At each point it is the input power "
        f"plus half the distance in dB from a tone down to the product next to it (50 MHz to "
        f"40 MHz, 60 MHz to 70 MHz), on the side that gives the lower figure. The run's IIP3 "
        f"is the mean of those figures over the longest run of steps in which both products rise "
        f"by {CUBIC_SLOPE:g} dB per dB within {SLOPE_TOLERANCE:g}, which is where a line of slope 1 "
        f"through the tones and a line of slope {CUBIC_SLOPE:g} through the products meet.",
        "",
        f"The runs were made by `make two-tone` on commit {commit}"
        + (" with uncommitted changes in the tree" if dirty else " with a clean tree")
        + f", finished {when}. Each corner at each code is one "
        f"`signoff sim {config} two_tone --corner CORNER`"
        + (f", with {', '.join(settings)}," if settings else "")
        + f" in its own output folder, two runs at a time, and the runs took {wall_seconds} s "
        "of wall time in all. "
        + (f"The corners {', '.join(left_out)} of {config} were not run. " if left_out else "")
        + f"Every figure is copied from the output of the bench's post script, which is kept "
        f"in {logs} with the printouts.",
        "",
        table(["corner", "conditions", *(f"IIP3, code {code} (dBm)" for code in codes),
               *(f"code {code} less code {codes[0]} (dB)" for code in codes[1:])],
              [corner_row(name, corners.get(name, unknown), runs, codes) for name in corner_names]),
        "",
        table(["corner", "code", "points in the mean (dBm)", "slopes in the mean",
               "wall time (s)", "result"],
              [run_row(name, code, runs[name, code]) for name in corner_names for code in codes]),
        "",
    ]

    for (name, code), run in runs.items():
        text += [f"## {name}, code {code}", "",
                 f"`{run.command or 'not recorded'}`, {run.wall} s of wall time.", ""]
        if run.figures and not run.error:
            text += results(run)
            text.append("")
        if run.failed:
            text += failure(run)
            text.append("")
    return "\n".join(text)


def read_run(logs, corner, code):
    """The printout, exit status, wall time and post output that make two-tone left for a run."""
    def path(suffix):
        return Path(logs) / f"two_tone.{corner}.{code}.{suffix}"

    status_path, wall_path = path("rc"), path("wall")
    status = int(status_path.read_text()) if status_path.exists() else None
    run = Run(path("log"), status, path("post.log"), corner, code)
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
    parser.add_argument("--codes", required=True, nargs="+", help="bank codes, bw1 then bw0")
    parser.add_argument("--wall", required=True, type=int, help="wall time of all runs in seconds")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    for code in arguments.codes:
        try:
            code_settings(code)
        except ValueError as error:
            parser.error(str(error))

    runs = {(corner, code): read_run(arguments.logs, corner, code)
            for corner in arguments.corners for code in arguments.codes}
    Path(arguments.out).write_text(record(runs, arguments.corners, arguments.codes,
                                          arguments.config, arguments.logs, arguments.wall))
    print(f"wrote {arguments.out}")
    for (corner, code), run in runs.items():
        if run.failed:
            print(f"two-tone run at {corner}, code {code} failed: {failure_reason(run)}",
                  file=sys.stderr)
    return 1 if any(run.failed for run in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
