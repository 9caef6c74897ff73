"""Writes doc/records.md from the printouts and run folders that make records leaves in build/records."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^[A-Za-z_][A-Za-z0-9_]*={NUMBER}$")
SHORTENED = re.compile(r" and \d+ more$")
FIGURE_LINE = re.compile(rf"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>{NUMBER})$")
SETTING = re.compile(rf"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>{NUMBER})$")

# make records runs these commands in this order; each leaves NAME.log (the command, then its
# printout), NAME.rc (exit status) and NAME.wall (seconds)
SIMULATIONS = ("band", "wake", "if_response", "pd_entry")
PLOT = "plot"
CODES = ("00", "01", "10", "11")
WAKE_CODE = "11"
PD_ENTRY_CODE = "11"
PD_ENTRY_CORNER = "ff_hot"
BAND_MHZ = (2400, 2440, 2480)
IF_MHZ = (20, 50, 100, 150, 200, 250, 300)
LIMITS = Path("signoff/virbel.limits.toml")
EXPECTED = {
    "band": [f"{kind}_{megahertz}_db" for kind in ("gain", "s11", "s11_tran")
             for megahertz in BAND_MHZ],
    "wake": ["wake_ns", "gain_db"],
    "if_response": ["bw1", "bw0"] + [f"gain_{megahertz:04d}_db" for megahertz in IF_MHZ],
    "pd_entry": ["dnwell_peak_ua", "dnwell_charge_pc", "substrate_peak_ua", "substrate_charge_pc",
                 "well_min_v", "well_end_v", "well_rise_mv_per_us"],
}


class Command:
    """One command of make records: its line, exit status, wall time and printout."""

    def __init__(self, logs, name):
        self.name = name
        log = Path(logs) / f"{name}.log"
        lines = log.read_text().splitlines() if log.exists() else []
        self.line = lines[0] if lines else ""
        # paths in messages are relative to the project, wherever it was run
        root = str(Path.cwd()) + "/"
        self.printout = [line.replace(root, "") for line in lines[1:]]
        self.status = read_number(Path(logs) / f"{name}.rc")
        self.wall = read_number(Path(logs) / f"{name}.wall")
        self.error = None
        if not lines:
            self.error = f"no printout in {log}"
        elif self.status is None:
            self.error = f"no exit status in {Path(logs) / name}.rc"


def read_number(path):
    try:
        return int(Path(path).read_text().strip())
    except (FileNotFoundError, ValueError):
        return None


class Run:
    """One bench at one corner and setting, from its printed line and its post's own output."""

    def __init__(self, bench, label, rest, spec):
        self.bench = bench
        self.label = label
        words = label.split()
        self.corner = words[0]
        self.settings = {}
        self.error = None
        self.figures = {}
        self.wall = None
        for word in words[1:]:
            found = SETTING.match(word)
            if not found:
                self.error = f"unparsed setting {word!r} in {label!r}"
                return
            self.settings[found["name"]] = float(found["value"])

        pairs = SHORTENED.sub("", rest).split(", ")
        if not all(PAIR.match(pair) for pair in pairs):
            self.error = rest
            return
        printed = {name: float(value) for name, value in (pair.split("=", 1) for pair in pairs)}

        # signoff shortens a long line of figures, so they are taken from the post's output
        folder = Path(spec) / bench / label.replace(" ", "_").replace("=", "_")
        self.figures = self.read_post(folder / "post.log")
        for name, value in printed.items():
            if self.error:
                break
            if name not in self.figures:
                self.error = f"{name} is printed but not in {folder}/post.log"
            elif abs(self.figures[name] - value) > 1e-4 * max(abs(value), 1.0):
                self.error = f"{name} is {value} in the printout and {self.figures[name]} in {folder}/post.log"
        if self.error:
            self.figures = {}
            return
        self.wall = wall_seconds(folder)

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
    def code(self):
        """The bandwidth code that signoff set, 00 when it set none."""
        bits = [self.settings.get(name, 0.0) for name in ("bw1", "bw0")]
        if any(bit not in (0.0, 1.0) for bit in bits):
            return None
        return "".join(str(int(bit)) for bit in bits)


def wall_seconds(folder):
    """Seconds from the run's command file to its post output, or None when either is missing."""
    try:
        start = (folder / "run.log.cmd").stat().st_mtime
        stop = (folder / "post.log").stat().st_mtime
    except FileNotFoundError:
        return None
    return stop - start


def runs_of(command, logs):
    """Runs of a signoff sim command, by label, from the lines that begin with its bench."""
    spec = Path(logs) / command.name / "spec"
    runs = {}
    line = re.compile(rf"^{re.escape(command.name)} (?P<label>[^:]+): (?P<rest>.*)$")
    for text in command.printout:
        found = line.match(text)
        if found and found["label"] not in runs:
            runs[found["label"]] = Run(command.name, found["label"], found["rest"], spec)
    return runs


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def limit_rows(path=LIMITS):
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def limit_words(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return " and ".join(words) + (f" {row['unit']}" if "unit" in row else "")


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def cell(run, name, digits, row=None, style="f"):
    if run is None:
        return "not run"
    if run.error:
        return "**failed**"
    if name not in run.figures:
        return "**not printed**"
    value = run.figures[name]
    text = f"{value:.{digits}{style}}"
    return f"**{text}, missed**" if row and misses(row, value) else text


def seconds(value):
    return "unknown" if value is None else f"{value:.0f}"


class Record:
    def __init__(self, config, logs):
        self.config = config
        self.logs = Path(logs)
        self.corners = tomllib.loads(Path(config).read_text()).get("corner", [])
        self.names = [corner["name"] for corner in self.corners]
        self.commands = {name: Command(logs, name) for name in SIMULATIONS + (PLOT,)}
        self.runs = {name: runs_of(self.commands[name], logs) for name in SIMULATIONS}
        self.failures = []

        for name, command in self.commands.items():
            if command.error:
                self.failures.append(f"`{command.line or name}`: {command.error}")
            elif command.status:
                self.failures.append(f"`{command.line}` exited with status {command.status}")
        for bench, runs in self.runs.items():
            for run in runs.values():
                if run.error:
                    self.failures.append(f"{run.bench} at {run.label}: {run.error}")
                    continue
                missing = [name for name in EXPECTED[bench] if name not in run.figures]
                if missing:
                    self.failures.append(f"{run.bench} at {run.label} printed no {missing[0]}")

        self.band = self.by_corner("band", "00")
        self.wake = self.by_corner("wake", WAKE_CODE)
        self.response = self.by_code()
        self.entry = self.by_corner("pd_entry", PD_ENTRY_CODE, [PD_ENTRY_CORNER])

    def by_corner(self, bench, code, corners=None):
        """{corner: run} of a bench that runs once at each of corners (all of them by default),
        at one code."""
        corners = self.names if corners is None else corners
        found = {}
        for run in self.runs[bench].values():
            if run.code != code:
                self.failures.append(f"{bench} at {run.label} is not at code {code}")
            elif run.corner not in corners:
                self.failures.append(f"{bench} ran at {run.corner}, not at {' or '.join(corners)}")
            elif run.corner in found:
                self.failures.append(f"{bench} ran twice at {run.corner}")
            else:
                found[run.corner] = run
        for corner in corners:
            if corner not in found:
                self.failures.append(f"{bench} did not run at {corner}")
        return found

    def by_code(self):
        """{code: run} of the IF response at tt; the code the pins held must be the code set."""
        found = {}
        for run in self.runs["if_response"].values():
            code = run.code
            if run.corner != "tt" or code is None:
                self.failures.append(f"if_response at {run.label} is not at tt and one code")
                continue
            if run.figures:
                held = f"{run.figures.get('bw1', -1):g}{run.figures.get('bw0', -1):g}"
                if held != code:
                    self.failures.append(f"if_response at {run.label}: the pins held code {held}")
                    run.error = f"pins at code {held}"
            if code in found:
                self.failures.append(f"if_response ran twice at code {code}")
            else:
                found[code] = run
        for code in CODES:
            if code not in found:
                self.failures.append(f"if_response did not run at code {code}")
        return found

    @property
    def failed(self):
        return bool(self.failures)

    def text(self):
        # taken before the record is written, so the old record never counts; the plot is
        # drawn by the same make records before this, so it doesn't count either
        commit = git("rev-parse", "--short", "HEAD")
        dirty = bool(git("status", "--porcelain", "--untracked-files=no", "--", ".",
                         ":!doc/virbel_if_response.png"))
        when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        limits = limit_rows()

        text = [
            "Generated by records/record.py from the printouts and run folders of `make records`. "
            "Do not edit.",
            "",
            "# Band, IF response, wake-up and power-down entry",
            "",
            "These are the datasheet's records that CI does not run. The whole mixer runs at "
            "maximum control (vctrl = vdd) with every cell taken from its own capacitance-only "
            "extraction and the wires between them from the drawn macro, except the power-down "
            "entry, which runs on the schematics because it reads the bank's decoder devices by "
            "name. Sources, IF load, settling and the 100 ns window are those of the "
            "conversion bench, and every tone lies on the 10 MHz grid.",
            "",
            f"The runs were on commit {commit}"
            + (" with uncommitted changes in the tree" if dirty else " with a clean tree")
            + f", finished {when}. Every figure is copied from the output of its bench's post "
            f"script, kept with its run in {self.logs}. A run's wall time is taken from its "
            "folder, from the command file to the post output, and signoff runs two at a "
            "time.",
            "",
            table(["command", "wall time (s)", "exit status"],
                  [[f"`{command.line or name}`", seconds(command.wall),
                    "none" if command.status is None else str(command.status)]
                   for name, command in self.commands.items()]),
            "",
            table(["corner", "process", "vdd (V)", "temp (C)", "res and cap"],
                  [[corner["name"], corner["process"], str(corner["vdd"]), str(corner["temp"]),
                    corner.get("res", "typical")] for corner in self.corners]),
            "",
        ]
        text += self.band_text(limits) + self.response_text() + self.wake_text(limits)
        text += self.entry_text()

        if self.missed:
            text += ["## Missed limits", ""]
            text += [f"- {miss}" for miss in self.missed]
            text.append("")
        if self.failures:
            text += ["## Failed runs", ""]
            text += [f"- {failure}" for failure in self.failures]
            text.append("")
        return "\n".join(text)

    @property
    def missed(self):
        limits = limit_rows()
        found = []
        checks = [(self.band, f"gain_{megahertz}_db", "gain_max",
                   f"gain at {megahertz / 1000:.2f} GHz") for megahertz in BAND_MHZ]
        checks += [(self.wake, "wake_ns", "wakeup", f"wake-up at code {WAKE_CODE}"),
                   (self.wake, "gain_db", "function_corners",
                    f"gain after wake-up at code {WAKE_CODE}")]
        for runs, figure, name, words in checks:
            row = limits.get(name)
            for corner in self.names:
                run = runs.get(corner)
                if row and run and figure in run.figures and misses(row, run.figures[figure]):
                    found.append(f"{words} at {corner} is {run.figures[figure]:g}"
                                 f" against {limit_words(row)} (row {name})")
        return found

    def band_text(self, limits):
        gain_row = limits.get("gain_max")
        rows = []
        for megahertz in BAND_MHZ:
            rows.append([f"gain at {megahertz / 1000:.2f} GHz (dB)",
                         limit_words(gain_row) if gain_row else "",
                         *(cell(self.band.get(corner), f"gain_{megahertz}_db", 2, gain_row)
                           for corner in self.names)])
        for megahertz in BAND_MHZ:
            rows.append([f"S11 at {megahertz / 1000:.2f} GHz (dB)", "",
                         *(cell(self.band.get(corner), f"s11_{megahertz}_db", 1)
                           for corner in self.names)])
        for megahertz in BAND_MHZ:
            rows.append([f"S11 at {megahertz / 1000:.2f} GHz, LO running (dB)", "",
                         *(cell(self.band.get(corner), f"s11_tran_{megahertz}_db", 1)
                           for corner in self.names)])
        rows.append(["wall time of the run (s)", "",
                     *(seconds(self.band[corner].wall) if corner in self.band else "not run"
                       for corner in self.names)])
        return [
            "## Gain and input match across the band",
            "",
            "The RF runs at 2.40, 2.44 and 2.48 GHz with the LO 50 MHz below, at bandwidth code "
            "00 (benches/band.sp). The gain is the differential IF at 50 MHz over the "
            "differential RF at the pins. S11 is |(Zin - 100)/(Zin + 100)| of the differential "
            "input impedance, from an AC run with the LO sources at rest, so the quad sits at "
            "its balanced point. The rows with the LO running take Zin from the same transients "
            "as the gain, as a check on that. The limit shown is the one that the "
            f"gain_max row of {LIMITS} sets at 2.44 GHz.",
            "",
            table(["figure", "limit", *self.names], rows),
            "",
        ]

    def response_text(self):
        rows = []
        for megahertz in IF_MHZ:
            rows.append([f"{megahertz}", f"{2440 - megahertz}",
                         *(cell(self.response.get(code), f"gain_{megahertz:04d}_db", 2)
                           for code in CODES)])
        rows.append(["wall time of the run (s)", "",
                     *(seconds(self.response[code].wall) if code in self.response else "not run"
                       for code in CODES)])
        return [
            "## IF response",
            "",
            "The RF is held at 2.44 GHz and the LO moved, at tt, once for each bandwidth code "
            "(benches/if_response.sp). The code is read back from the bw1 and bw0 pins in every "
            "transient and must be the one that the run set.",
            "",
            table(["IF (MHz)", "LO (MHz)", *(f"code {code} (dB)" for code in CODES)], rows),
            "",
            "![Gain against IF](virbel_if_response.png)",
            "",
        ]

    def wake_text(self, limits):
        wake_row = limits.get("wakeup")
        gain_row = limits.get("function_corners")
        rows = [
            ["wake-up to within 1 dB (ns)", limit_words(wake_row) if wake_row else "",
             *(cell(self.wake.get(corner), "wake_ns", 0, wake_row) for corner in self.names)],
            ["gain after wake-up (dB)", limit_words(gain_row) if gain_row else "",
             *(cell(self.wake.get(corner), "gain_db", 2, gain_row) for corner in self.names)],
            ["wall time of the run (s)", "",
             *(seconds(self.wake[corner].wall) if corner in self.wake else "not run"
               for corner in self.names)],
        ]
        return [
            f"## Wake-up at code {WAKE_CODE}",
            "",
            "The wake-up bench of CI (benches/wake.sp) runs with bw1 and bw0 high, the "
            "narrowest IF bandwidth. pd falls at t = 0 with RF and LO running, and the wake-up "
            "is the last entry of the IF envelope into 1 dB of its steady amplitude, the worst "
            "of vctrl at 1.0 V, 1.2 V and vdd. The limits shown are those of the wakeup and "
            f"function_corners rows of {LIMITS}, which CI judges at code 00.",
            "",
            table(["figure", "limit", *self.names], rows),
            "",
        ]

    def entry_text(self):
        run = self.entry.get(PD_ENTRY_CORNER)
        figures = [
            ("peak well-junction current, 1 ns mean (uA)", "dnwell_peak_ua", 1, "f"),
            ("charge through the well junctions (pC)", "dnwell_charge_pc", 3, "f"),
            ("peak substrate junction current, 1 ns mean (uA)", "substrate_peak_ua", 3, "g"),
            ("charge through the substrate junctions (pC)", "substrate_charge_pc", 3, "g"),
            ("lowest inner node (V)", "well_min_v", 3, "f"),
            ("lowest inner node at 1 us (V)", "well_end_v", 3, "f"),
            ("rise of the inner nodes over the last 500 ns (mV/us)", "well_rise_mv_per_us", 3, "g"),
        ]
        rows = [[words, cell(run, name, digits, style=style)]
                for words, name, digits, style in figures]
        rows.append(["wall time of the run (s)", seconds(run.wall) if run else "not run"])
        return [
            f"## Power-down entry at code {PD_ENTRY_CODE}",
            "",
            f"pd rises at 20 ns with RF and LO running, at {PD_ENTRY_CORNER} and code "
            f"{PD_ENTRY_CODE}, where every unit of the bandwidth bank is switched in "
            "(benches/pd_entry.sp). The load's clamps pull the IF outputs to vss within about "
            "10 ns, which kicks the bank's inner nodes below vss until the pd clamps pull them "
            "back. Each inner node is an isolated p-well in a deep n-well at vdd, so the current "
            "of the edge should close through the well junctions and none should reach the "
            "substrate.",
            "",
            "The well-junction current is the sum over the six junctions, including their charging "
            "current. The substrate current is the sum of the junction currents of the decoder's "
            "eight NMOS, whose bodies are on vss. Both are taken in the junctions' forward "
            "direction, so a negative charge is reverse current, and their peaks are of a mean "
            "over 1 ns to smooth out the displacement current at RF rates. The run ends at 1 us, "
            "and the rise is that of the inner nodes' mean over its last 500 ns.",
            "",
            table(["figure", PD_ENTRY_CORNER], rows),
            "",
        ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--logs", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    record = Record(arguments.config, arguments.logs)
    Path(arguments.out).write_text(record.text())
    print(f"wrote {arguments.out}")
    if record.failed:
        for failure in record.failures:
            print(f"records: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
