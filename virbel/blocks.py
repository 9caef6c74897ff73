"""The model bench: block simulations at one corner, then the model: python3 -m virbel.blocks."""

import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .bandwidth import BANK_CODES, BANK_IF_HZ
from .model import (COMPRESSION_DB, SOURCE_OHMS, Blocks, Model, TwoTone, emf_peak,
                    input_match_db, polynomial)
from .post import (IF_HZ, RF_HZ, RIPPLE_HZ, format_figure, mixer_trace, one_line, power_label,
                   if_products, steady_gain_db, two_tone_point)
from .waveform import read_wrdata

LO_HZ = 2.39e9
IMAGE_HZ = 2 * LO_HZ - RF_HZ

# bench LO: 0.3169 V peak emf per side, as in benches/fixtures.spice
LO_EMF_PEAK_V = 2 * 0.3169

# DC sweeps
GATE_SINGLE_V = 0.1
GATE_STEP_V = 0.02
LO_SWEEP_MARGIN_V = 0.2
IF_SWEEP_V = 1.1
DIFFERENTIAL_DEGREE = 7
SINGLE_DEGREE = 5
SWING_DROP = 0.9
LOAD_SWEEP_STEPS = 50

# two-tone blocks, dBm available per tone, as in benches/model/*_two_tone.sp
TWO_TONE_POWERS_DBM = (-30, -25)

# load imbalance for the model's supply rejection
IMBALANCE = 0.01

# LO phases held for the quad's noise, peak to peak
LO_PHASE_STEPS = 24

DECKS = Path("benches/model")
GAIN_DECK = Path("benches/gain.sp")
LIBRARY = ("spice/inductors.spice", "spice/wire_loads.spice", "spice/virbel.spice",
           "benches/fixtures.spice")
INCLUDE = re.compile(r"^\s*\.include\b", re.IGNORECASE)
PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


# decks

def library(directory, netlist):
    """The cells signoff supplies, then the project's own levels without their includes."""
    lines = [f"* cells of the model bench", f".include {netlist}"]
    for name in LIBRARY:
        lines.append(f"* {name}")
        lines.extend(line for line in Path(name).read_text().splitlines()
                     if not INCLUDE.match(line))
    path = directory / "blocks.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def compose(template, header, cells, values):
    lines = Path(template).read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not INCLUDE.match(line))

    def value(match):
        if match.group(1) not in values:
            raise MeasurementError(f"{template}: no value for @{match.group(1)}@")
        value = values[match.group(1)]
        return value if isinstance(value, str) else f"{value:.6g}"

    body = PLACEHOLDER.sub(value, body)
    return f"{lines[0]}\n.include {header}\n.include {cells}\n{body}\n"


def simulate(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text().splitlines()
              if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise MeasurementError(f"{deck.name}: {reason} (see {log.name})")


def row_at(wave, frequency, path):
    index = int(np.argmin(np.abs(wave.scale - frequency)))
    if abs(wave.scale[index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"{path}: no row at {frequency:.6g} Hz")
    return index


def complex_at(path, frequency, *names):
    wave = read_wrdata(path)
    if wave.scale_name != "frequency":
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'frequency'")
    index = row_at(wave, frequency, path)
    return [complex(column[index]) for column in wave.require(*names)]


def sweep(path, scale, *names):
    wave = read_wrdata(path)
    if wave.scale_name != scale:
        raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected {scale!r}")
    columns = wave.require(*names)
    if any(np.iscomplexobj(column) for column in columns):
        raise MeasurementError(f"{path}: a DC sweep is real")
    return wave.scale, columns


# block records

def operating_point(directory, supply):
    path = directory / "operating_op.dat"
    controls, (if_p, if_n, gate, lo, _) = sweep(
        path, "v-sweep", "v(ifp)", "v(ifn)", "v(xdut.vb_gm)", "v(xdut.xmixer.vb_lo)", "i(vdd)")
    if abs(controls[-1] - supply) > 1e-6:
        raise MeasurementError(f"{path}: last control {controls[-1]} V, not the supply")
    return {"if_level": (if_p[-1] + if_n[-1]) / 2, "gate_level": gate[-1], "lo_level": lo[-1]}


def lo_amplitude(directory):
    gate_p, gate_n = complex_at(directory / "operating_lo.dat", LO_HZ,
                                "v(xdut.xmixer.qcp)", "v(xdut.xmixer.qcn)")
    return abs(gate_p - gate_n) * LO_EMF_PEAK_V


def swing_limit(volts, currents):
    """Differential output where the DC transfer falls 1 dB below its slope at zero."""
    centre = int(np.argmin(np.abs(currents)))
    slope = np.gradient(volts, currents)[centre]
    linear = slope * currents
    # the sweep's centre is zero only to rounding
    away = np.abs(currents) > 1e-3 * np.max(np.abs(currents))
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(away, volts / linear, 1.0)
    compressed = np.nonzero(ratio < 10 ** (-COMPRESSION_DB / 20))[0]
    if compressed.size == 0:
        # no compression before the quad current runs out on one side
        return float(min(abs(volts[0]), abs(volts[-1])))
    nearest = compressed[np.argmin(np.abs(currents[compressed]))]
    return float(abs(volts[nearest]))


def load_records(directory, quad_swing):
    if_p, if_n = complex_at(directory / "load_if.dat", IF_HZ, "v(ifp)", "v(ifn)")
    balanced_p, balanced_n = complex_at(directory / "operating_if.dat", IF_HZ, "v(ifp)", "v(ifn)")
    supply_p, supply_n = complex_at(directory / "load_supply.dat", RIPPLE_HZ, "v(ifp)", "v(ifn)")
    output, _ = complex_at(directory / "load_noise.dat", IF_HZ,
                           "onoise_spectrum", "inoise_spectrum")
    currents, (swing_p, swing_n) = sweep(directory / "load_swing.dat", "v-sweep",
                                         "v(ifp)", "v(ifn)")
    return {
        "load_ohms": if_p - if_n,
        "balanced_ohms": balanced_p - balanced_n,
        "supply_common_gain": (supply_p + supply_n) / 2,
        "load_noise": abs(output / (if_p - if_n)) ** 2,
        "swing_volts": min(swing_limit(swing_p - swing_n, currents), quad_swing),
    }


def bank_records(directory):
    """Differential IF impedance of the load and bank at each code, and of the whole circuit with
    the quad balanced at code 00, at each IF of the bandwidth figure."""
    load = {}
    for code in BANK_CODES:
        path = directory / f"load_bank_{code}.dat"
        load[code] = np.array([complex_at(path, frequency, "v(ifp)", "v(ifn)")
                               for frequency in BANK_IF_HZ]) @ np.array([1, -1])
    balanced = np.array([complex_at(directory / "operating_bank.dat", frequency, "v(ifp)", "v(ifn)")
                         for frequency in BANK_IF_HZ]) @ np.array([1, -1])
    return {"bank_ohms": load, "bank_balanced_ohms": balanced}


def gate_source(gate_p, gate_n, source_p, source_n):
    return (gate_p - source_p) - (gate_n - source_n)


def frontend_ac_records(directory, supply):
    pattern = re.compile(r"frontend_ac_(\d{4})\.dat")
    found = sorted((int(match.group(1)), path) for path in directory.iterdir()
                   if (match := pattern.fullmatch(path.name)))
    codes = [code for code, _ in found]
    expected = list(range(0, int(round(supply * 1000)) + 1, 100))
    if codes != expected:
        raise MeasurementError(f"{directory}: control steps {codes}, expected {expected}")

    controls, input_gain, core_gain = [], [], []
    for code, path in found:
        rf_p, rf_n, gate_p, gate_n, source_p, source_n, if_p, if_n = complex_at(
            path, RF_HZ, "v(rfp)", "v(rfn)", "v(gate_p)", "v(gate_n)", "v(sp)", "v(sn)",
            "i(vifp)", "i(vifn)")
        drive = gate_source(gate_p, gate_n, source_p, source_n)
        controls.append(code / 1000)
        input_gain.append(drive / (rf_p - rf_n))
        # the quad draws its current out of the holding sources
        core_gain.append(-(if_p - if_n) / 2 / drive)
        emf_gate_gain = drive / 2          # the balun gives 1 V of differential emf
        pins = rf_p - rf_n

    output, referred = complex_at(directory / "frontend_noise.dat", RF_HZ,
                                  "onoise_spectrum", "inoise_spectrum")
    image_output, image_referred = complex_at(directory / "frontend_noise.dat", IMAGE_HZ,
                                              "onoise_spectrum", "inoise_spectrum")
    outputs = np.abs([image_output, output])
    referreds = np.abs([image_referred, referred])
    # differential input impedance from 1 V of emf behind 100 Ohm
    input_ohms = SOURCE_OHMS * pins / (1 - pins)
    return {
        "input_ohms": input_ohms,
        "controls": np.array(controls),
        "input_gain": np.array(input_gain),
        "core_gain": np.array(core_gain),
        "emf_gate_gain": emf_gate_gain,
        # outp - outn is twice the differential-mode current
        "band_noise": (outputs / 2) ** 2,
        "band_source_gain": outputs / referreds / 2,
    }


def phase_noise_records(directory, steps=LO_PHASE_STEPS):
    """IF current noise of the core at the IF and at RF, LO gates held at each phase, first peak
    first."""
    pattern = re.compile(r"frontend_phase_(\d{2})\.dat")
    found = sorted((int(match.group(1)), path) for path in directory.iterdir()
                   if (match := pattern.fullmatch(path.name)))
    phases = [phase for phase, _ in found]
    if phases != list(range(steps + 1)):
        raise MeasurementError(f"{directory}: LO phases {phases}, expected 0 to {steps}")

    noise, white = [], []
    for _, path in found:
        # outp - outn is twice the differential-mode current
        output, _ = complex_at(path, IF_HZ, "onoise_spectrum", "inoise_spectrum")
        noise.append(abs(output / 2) ** 2)
        output, _ = complex_at(path, RF_HZ, "onoise_spectrum", "inoise_spectrum")
        white.append(abs(output / 2) ** 2)
    return {"phase_noise": np.array(noise), "phase_white_noise": np.array(white)}


def frontend_dc_records(directory, levels):
    path = directory / "frontend_dc_differential.dat"
    _, (gate_p, gate_n, source_p, source_n, drain_p, drain_n) = sweep(
        path, "v-sweep", "v(gate_p)", "v(gate_n)", "v(sp)", "v(sn)", "i(vsrcp)", "i(vsrcn)")
    drive = gate_source(gate_p, gate_n, source_p, source_n)
    coefficients = polynomial(drive, (drain_p - drain_n) / 2, DIFFERENTIAL_DEGREE)
    # differential-mode current (ip - in)/2 = g1 v/2 for v across both gates
    g1 = 2 * coefficients[1]

    path = directory / "frontend_dc_single.dat"
    _, (gate, source, drain) = sweep(path, "v-sweep", "v(gate_p)", "v(sp)", "i(vsrcp)")
    drive = gate - source
    centre = np.interp(levels["gate_level"], gate, drive)
    g2 = polynomial(drive - centre, drain, SINGLE_DEGREE)[2]

    lo_volts, (plus_p, plus_n) = sweep(directory / "frontend_dc_quad_plus.dat", "v-sweep",
                                       "i(vifp)", "i(vifn)")
    lo_minus, (minus_p, minus_n) = sweep(directory / "frontend_dc_quad_minus.dat", "v-sweep",
                                         "i(vifp)", "i(vifn)")
    if lo_minus.shape != lo_volts.shape or np.any(np.abs(lo_minus - lo_volts) > 1e-9):
        raise MeasurementError("the two quad sweeps differ in their LO steps")
    steering = -((plus_p - plus_n) - (minus_p - minus_n)) / 2

    path = directory / "frontend_dc_swing.dat"
    if_volts, (current, _) = sweep(path, "v-sweep", "i(vifp)", "i(vifn)")
    drawn = -current
    below = np.nonzero(drawn < SWING_DROP * drawn[-1])[0]
    if below.size == 0:
        raise MeasurementError(f"{path}: the IF current never falls to {SWING_DROP} of its level")
    knee = if_volts[below[-1]]
    # the two sides swing in opposite directions, so the differential limit is twice one side's
    return {"g1": g1, "g2": g2, "lo_volts": lo_volts, "steering": steering,
            "quad_swing": 2 * (levels["if_level"] - knee), "quad_current": drawn[-1]}


# two-tone blocks

TONE_TOLERANCE = 1e-3


def common_step(g2, emf_gate_gain, share, power_dbm):
    """DC current that two tones of power_dbm each add to the quad, both IF pins together.

    Each M1 side takes g2 v^2 more, v being its gate-source amplitude per tone, and the steering
    pair keeps share of it.
    """
    gate = abs(emf_gate_gain) * emf_peak(power_dbm)
    return float(2 * g2 * gate**2 * share)


def conversion_block(directory):
    points = [two_tone_point(directory / f"conversion_two_tone_{power_label(power)}.dat", power,
                             outputs=("i(visp)", "i(visn)"))
              for power in TWO_TONE_POWERS_DBM]
    return TwoTone(np.array(TWO_TONE_POWERS_DBM, dtype=float), *np.array(points).T)


def tone_currents(conversion):
    """Differential-mode current per tone that the quad delivers at each input power."""
    return (np.abs(conversion.first) + np.abs(conversion.second)) / 4


def load_block(directory, conversion):
    """The load's tones, after checking that each run drove the current of its input power."""
    points = []
    for power, current in zip(TWO_TONE_POWERS_DBM, tone_currents(conversion)):
        path = directory / f"load_two_tone_{power_label(power)}.dat"
        wave = read_wrdata(path)
        if wave.scale_name != "time":
            raise MeasurementError(f"{path}: scale is {wave.scale_name!r}, expected 'time'")
        drive, if_p, if_n = wave.require("v(tone)", "v(ifp)", "v(ifn)")
        driven = abs(if_products(wave.scale, drive, np.zeros_like(drive))[0])
        if abs(driven - current) > TONE_TOLERANCE * current:
            raise MeasurementError(
                f"{path}: tones of {driven:.4g} A, but the conversion delivers {current:.4g} A"
                f" at {power} dBm")
        points.append(if_products(wave.scale, if_p, if_n))
    return TwoTone(np.array(TWO_TONE_POWERS_DBM, dtype=float), *np.array(points).T)


def transistor_gain_db(directory):
    return steady_gain_db(*mixer_trace(directory / "gain.dat"))


# the bench

def simulate_blocks(directory, header, netlist, supply):
    """Every block deck in turn; each takes its held levels from the records before it."""
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    cells = library(directory, netlist)

    def deck(name, template, **values):
        simulate(directory, name, compose(template, header, cells, values))

    deck("operating", DECKS / "operating.sp", SUPPLY=supply, CONTROL_BELOW=supply - 0.1)
    levels = operating_point(directory, supply)
    swing = lo_amplitude(directory)

    sweep_edge = swing + LO_SWEEP_MARGIN_V
    deck("frontend_dc", DECKS / "frontend_dc.sp",
         GATE_LEVEL=levels["gate_level"], GATE_LOW=levels["gate_level"] - GATE_SINGLE_V,
         GATE_HIGH=levels["gate_level"] + GATE_SINGLE_V, GATE_STEP=GATE_STEP_V,
         LO_LEVEL=levels["lo_level"], LO_SWING=swing, LO_SWEEP_LOW=-sweep_edge,
         LO_SWEEP_HIGH=sweep_edge, IF_LEVEL=levels["if_level"],
         IF_LOW=levels["if_level"] - IF_SWEEP_V)
    quad_current = frontend_dc_records(directory, levels)["quad_current"]

    deck("load", DECKS / "load.sp", SUPPLY=supply, QUAD_CURRENT=quad_current,
         CURRENT_STEP=quad_current / LOAD_SWEEP_STEPS)
    deck("frontend_ac", DECKS / "frontend_ac.sp", SUPPLY=supply,
         LO_HIGH=levels["lo_level"] + swing / 2, LO_LOW=levels["lo_level"] - swing / 2,
         LO_LEVEL=levels["lo_level"], LO_SWING=swing, IF_LEVEL=levels["if_level"],
         PHASE_STEPS=LO_PHASE_STEPS,
         PHASES=" ".join(f"{phase:02d}" for phase in range(LO_PHASE_STEPS + 1)))

    # the conversion's tones, then the same currents into the load alone
    transfer = frontend_dc_records(directory, levels)
    front = frontend_ac_records(directory, supply)
    share = abs(front["core_gain"][-1]) / (transfer["g1"] / 2)
    values = {}
    for power in TWO_TONE_POWERS_DBM:
        label = power_label(power).upper()
        values[f"TONE_{label}"] = float(emf_peak(power)) / 2
        values[f"STEP_{label}"] = common_step(transfer["g2"], front["emf_gate_gain"], share, power)
    deck("conversion_two_tone", DECKS / "conversion_two_tone.sp", **values)
    currents = tone_currents(conversion_block(directory))
    deck("load_two_tone", DECKS / "load_two_tone.sp", QUAD_CURRENT=quad_current,
         **{f"CURRENT_{power_label(power).upper()}": current
            for power, current in zip(TWO_TONE_POWERS_DBM, currents)})
    deck("gain", GAIN_DECK)


def read_blocks(directory, supply, temperature_c):
    """The model's parameters from the block records in directory."""
    levels = operating_point(directory, supply)
    transfer = frontend_dc_records(directory, levels)
    for name in ("quad_current", "g2"):
        transfer.pop(name)
    quad_swing = transfer.pop("quad_swing")
    conversion = conversion_block(directory)
    blocks = Blocks(**load_records(directory, quad_swing), **bank_records(directory),
                    **frontend_ac_records(directory, supply), **transfer, conversion=conversion,
                    load_tones=load_block(directory, conversion), lo_amplitude=lo_amplitude(directory),
                    **phase_noise_records(directory), temperature_k=temperature_c + 273.15)
    return Model(blocks), levels


def figures(model, transistor_db):
    gains = model.gain_db()
    return {
        "gain_error_db": abs(gains[-1] - transistor_db),
        "s11_db": input_match_db(model.blocks.input_ohms),
        "transistor_gain_db": transistor_db,
        "model_gain_max_db": gains[-1],
        "model_gain_min_db": gains.min(),
        "model_range_db": model.range_db(),
        "model_swing_limit_dbm": model.swing_limited_dbm(),
        "model_nf_dsb_db": model.nf_dsb_db(),
        "model_nf_rf_stage_db": model.nf_rf_stage_db(),
        "model_quad_noise_share": model.quad_noise_share(),
        "model_supply_rejection_1pct_db": model.supply_rejection_db(IMBALANCE),
        "model_supply_common_db": model.supply_common_db(),
        "model_commutation": model.commutation,
        "model_overlap": model.overlap,
        "model_load_ohms": abs(model.load_ohms),
        "model_share_max": model.share[-1],
        "model_share_min": model.share.min(),
        **{f"model_bw_{code}_mhz": pole / 1e6 for code, pole in model.bandwidths_hz().items()},
    }


def intercept_figures(model):
    intercept = model.intercept()
    return {
        "iip3_dbm": intercept.iip3_dbm,
        "model_iip3_conversion_dbm": model.iip3_conversion_dbm(),
        "model_iip3_load_dbm": model.iip3_load_dbm(),
        **{f"model_iip3_{power_label(int(power))}_dbm": point
           for power, point in zip(intercept.powers_dbm, intercept.point_dbm)},
        "model_p1db_dbm": model.p1db_dbm(),
    }


def write_records(directory, model, levels):
    b = model.blocks
    with (directory / "model_gain.csv").open("w") as stream:
        stream.write("vctrl_v,gain_db\n")
        for control, value in zip(b.controls, model.gain_db()):
            stream.write(f"{control:.3f},{value:.4f}\n")

    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if dataclasses.is_dataclass(value):
            return {name: plain(item) for name, item in vars(value).items()}
        if isinstance(value, np.ndarray):
            return [plain(item) for item in value]
        if isinstance(value, (complex, np.complexfloating)):
            return {"re": float(value.real), "im": float(value.imag)}
        return float(value)

    record = {name: plain(value) for name, value in vars(b).items()}
    record.update({name: float(value) for name, value in levels.items()})
    record["transconductance"] = float(model.transconductance)
    (directory / "model_blocks.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        simulate_blocks(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                        supply)
        model, levels = read_blocks(directory, supply, temperature)
        transistor_db = transistor_gain_db(directory)
        values = figures(model, transistor_db)

        # A circuit too broken for the two-tone blocks to show their products leaves the
        # intercept rows without a value, so they fail, while the gain rows still get theirs.
        try:
            values.update(intercept_figures(model))
        except MeasurementError as error:
            print(f"virbel.blocks: no intercept figures: {one_line(error)}", file=sys.stderr)

        bad = [name for name, value in values.items() if not np.isfinite(value)]
        if bad:
            raise MeasurementError(f"{bad[0]} is {values[bad[0]]}")
        write_records(directory, model, levels)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"virbel.blocks: {type(error).__name__}: {one_line(error)}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
