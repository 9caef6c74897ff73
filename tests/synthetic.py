"""Synthetic traces and wrdata files for the tests."""

import numpy as np

RF_HZ = 2.44e9
LO_HZ = 2.39e9
IF_HZ = 50e6


def uneven_grid(stop, mean_step, seed, start=0.0):
    """Time grid from start to stop with steps drawn from 0.5 to 1.5 of mean_step."""
    rng = np.random.default_rng(seed)
    count = int(np.ceil((stop - start) / mean_step * 1.2)) + 2
    steps = mean_step * (0.5 + rng.random(count))
    times = start + np.concatenate([[0.0], np.cumsum(steps)])
    times = times[times < stop]
    return np.append(times, stop)


def stepped_grid(stop, max_step, seed):
    """Time grid in runs of equal steps, as ngspice gives when it cuts and regrows its step."""
    rng = np.random.default_rng(seed)
    pieces = [np.zeros(1)]
    now = 0.0
    while now < stop:
        step = max_step / rng.choice([1, 2, 4])
        count = int(rng.integers(50, 500))
        run = now + step * np.arange(1, count + 1)
        pieces.append(run)
        now = run[-1]
    times = np.concatenate(pieces)
    times = times[times < stop]
    return np.append(times, stop)


def cosine(times, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * times + np.radians(phase_deg))


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = "".join(f" {name:<15}" for name in names)
    lines = [header]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def mixer_columns(times, rf_amplitude, if_amplitude, common=0.9, leak=0.02, offset=0.0,
                  if_hz=IF_HZ):
    """v(rfp) v(rfn) v(ifp) v(ifn) of a mixer with RF and LO leaking to the IF outputs."""
    rf = cosine(times, rf_amplitude, RF_HZ, 30.0)
    if_half = cosine(times, if_amplitude / 2, if_hz, -70.0)
    lo = cosine(times, leak, RF_HZ - if_hz, 10.0)
    return [
        0.5 + rf / 2,
        0.5 - rf / 2,
        common + offset / 2 + if_half + lo + leak * rf,
        common - offset / 2 - if_half + lo - leak * rf,
    ]


def write_mixer(path, times, rf_amplitude, if_amplitude, offset=0.0, if_hz=IF_HZ):
    names = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"]
    columns = mixer_columns(times, rf_amplitude, if_amplitude, offset=offset, if_hz=if_hz)
    write_wrdata(path, names, [times] + columns)


SECOND_RF_HZ = 2.45e9


def emf_amplitude(power_dbm):
    """Peak emf per side of one tone of the 100 ohm differential source."""
    return np.sqrt(0.2 * 10 ** (power_dbm / 10))


def cubic_two_tone_columns(times, power_dbm, gain, a1, a3, spurs=()):
    """Source emf and IF outputs of y = a1 x + a3 x^3, x being gain times the differential emf
    of each tone moved down to 50 and 60 MHz. spurs adds (amplitude, frequency) tones to y."""
    emf = emf_amplitude(power_dbm)
    source = cosine(times, emf, RF_HZ, 20.0) + cosine(times, emf, SECOND_RF_HZ, -35.0)
    x = gain * 2 * emf * (cosine(times, 1.0, RF_HZ - LO_HZ, 60.0)
                          + cosine(times, 1.0, SECOND_RF_HZ - LO_HZ, -15.0))
    y = a1 * x + a3 * x**3
    for amplitude, frequency in spurs:
        y = y + cosine(times, amplitude, frequency, 45.0)
    lo = cosine(times, 0.02, LO_HZ, 10.0)
    return [source, -source, 1.2 + y / 2 + lo, 1.2 - y / 2 + lo]


def write_two_tone(path, times, power_dbm, gain, a1, a3, spurs=()):
    names = ["time", "v(xrf.sp)", "v(xrf.sn)", "v(ifp)", "v(ifn)"]
    columns = cubic_two_tone_columns(times, power_dbm, gain, a1, a3, spurs)
    write_wrdata(path, names, [times] + columns)


# band and IF response: a mixer of known gain and input impedance behind the 100 ohm source

BAND_EMF = 4.472e-3
BAND_LO_EMF = 0.3169
BAND_SUPPLY = 1.8
BAND_NAMES = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)",
              "v(xrf.sp)", "v(xrf.sn)", "v(xlo.sp)", "v(xlo.sn)"]


def band_columns(times, rf_hz, lo_hz, gain_db, ohms):
    pins = 2 * BAND_EMF * ohms / (ohms + 100)
    rf = abs(pins) * np.cos(2 * np.pi * rf_hz * times + 0.35 + np.angle(pins))
    if_half = cosine(times, abs(pins) * 10 ** (gain_db / 20) / 2, rf_hz - lo_hz, -70.0)
    leak = cosine(times, 0.02, lo_hz, 10.0)
    emf = BAND_EMF * np.cos(2 * np.pi * rf_hz * times + 0.35)
    lo = cosine(times, BAND_LO_EMF, lo_hz, 25.0)
    return [0.5 + rf / 2, 0.5 - rf / 2,
            1.2 + if_half + leak + 0.01 * rf, 1.2 - if_half + leak - 0.01 * rf,
            emf, -emf, lo, -lo]


def write_band_point(path, rf_hz, lo_hz, gain_db, ohms, seed, code=None, step=10e-12):
    """One transient of the band or IF response bench; code adds the supply and bw pins."""
    times = uneven_grid(130e-9, step, seed=seed)
    names = list(BAND_NAMES)
    columns = [times] + band_columns(times, rf_hz, lo_hz, gain_db, ohms)
    if code is not None:
        names += ["v(vdd)", "v(bw1)", "v(bw0)"]
        columns += [np.full_like(times, BAND_SUPPLY)]
        columns += [np.full_like(times, BAND_SUPPLY * int(bit)) for bit in code]
    write_wrdata(path, names, columns)


def write_if_response(folder, code, gain, megahertz, seed=300, step=10e-12):
    """if_response_MMMM.dat at each IF in megahertz, gain(IF in Hz) in dB, RF at 2.44 GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    for index, value in enumerate(megahertz):
        write_band_point(folder / f"if_response_{value:04d}.dat", RF_HZ, RF_HZ - value * 1e6,
                         gain(value * 1e6), 100.0, seed + index, code=code, step=step)


def figures(stdout):
    """The "name = value" lines that a post script prints."""
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
