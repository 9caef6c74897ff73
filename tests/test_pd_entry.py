import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import figures, uneven_grid, write_wrdata
from virbel import MeasurementError
from virbel import post

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.9
EDGE_S = 20e-9
STOP_S = 1e-6

# wells fall from 40 mV to their lowest, then creep up
WELL_START_V = 0.04
WELL_LOWEST_V = (-1.10, -1.10, -1.09, -1.09, -1.095, -1.095)
WELL_RISE_V_PER_S = 300.0

# a 4 ns pulse of 120 uA summed over the six junctions, from the deep n-well into the wells,
# with 100 ps edges
PULSE_S = (21e-9, 21.1e-9, 25e-9, 25.1e-9)
PULSE_A = -120e-6
DECODER_LEAK_A = -5e-12
FORWARD_S = (30e-9, 30.1e-9, 32e-9, 32.1e-9)


def trapezoid(times, corners, height):
    return np.interp(times, corners, [0.0, height, height, 0.0])


def pd_entry_columns(times, ripple=0.0, ripple_hz=3e9, forward=0.0):
    """Columns of pd_entry.dat in the deck's order. ripple adds a tone to the summed well
    current, and forward adds a 2 ns forward pulse at 30 ns to one decoder junction."""
    ramp = np.clip((times - (EDGE_S - 100e-12)) / 200e-12, 0.0, 1.0)
    columns = {"v(vdd)": np.full(times.size, SUPPLY), "v(pd)": SUPPLY * ramp,
               "v(ifp)": 1.3 * (1 - ramp), "v(ifn)": 1.3 * (1 - ramp)}

    after = np.clip(times - EDGE_S, 0.0, None)
    for name, lowest in zip(post.WELL_COLUMNS, WELL_LOWEST_V):
        settling = (WELL_START_V - lowest) * np.exp(-after / 3e-9)
        columns[name] = np.where(times < EDGE_S, WELL_START_V,
                                 lowest + settling + WELL_RISE_V_PER_S * after)

    summed = trapezoid(times, PULSE_S, PULSE_A) + ripple * np.sin(2 * np.pi * ripple_hz * times)
    for name in post.JUNCTION_COLUMNS:
        columns[name] = summed / len(post.JUNCTION_COLUMNS)

    for name in post.SUBSTRATE_COLUMNS:
        columns[name] = np.full(times.size, DECODER_LEAK_A)
    columns[post.SUBSTRATE_COLUMNS[4]] += trapezoid(times, FORWARD_S, forward)
    return columns


def pulse_grid(seed, stop=STOP_S):
    """An uneven grid that holds every corner of the traces, as ngspice's breakpoints would."""
    corners = [EDGE_S - 100e-12, EDGE_S + 100e-12, *PULSE_S, *FORWARD_S]
    return np.union1d(uneven_grid(stop, 10e-12, seed=seed), corners)


def write_pd_entry(folder, times, columns, leave_out=()):
    names = [name for name in columns if name not in leave_out]
    write_wrdata(folder / "pd_entry.dat", ["time"] + names,
                 [times] + [columns[name] for name in names])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "virbel.post", "pd_entry"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_known_pulse_gives_its_peak_and_charge(tmp_path):
    times = pulse_grid(seed=300)
    write_pd_entry(tmp_path, times, pd_entry_columns(times, forward=2e-6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    leak = len(post.SUBSTRATE_COLUMNS) * DECODER_LEAK_A * (STOP_S - EDGE_S)
    assert values["dnwell_peak_ua"] == pytest.approx(120.0, rel=1e-3)
    assert values["dnwell_charge_pc"] == pytest.approx(-0.48, rel=1e-3)
    assert values["substrate_peak_ua"] == pytest.approx(2.0, rel=1e-3)
    assert values["substrate_charge_pc"] == pytest.approx(1e12 * (4e-15 + leak), rel=1e-3)
    assert values["well_min_v"] == pytest.approx(-1.10, abs=1e-4)
    assert values["well_end_v"] == pytest.approx(-1.10 + WELL_RISE_V_PER_S * (STOP_S - EDGE_S),
                                                 abs=1e-5)
    assert values["well_rise_mv_per_us"] == pytest.approx(0.3, rel=1e-3)


def test_ripple_that_averages_out_leaves_the_peak(tmp_path):
    times = pulse_grid(seed=301)
    write_pd_entry(tmp_path, times, pd_entry_columns(times, ripple=160e-6))
    values = post.pd_entry(tmp_path)
    assert values["dnwell_peak_ua"] == pytest.approx(120.0, rel=0.02)


def test_current_before_the_edge_does_not_count(tmp_path):
    times = pulse_grid(seed=302)
    columns = pd_entry_columns(times)
    early = (times > 5e-9) & (times < 10e-9)
    for name in post.JUNCTION_COLUMNS:
        columns[name] = columns[name] + np.where(early, 1e-3, 0.0)
    write_pd_entry(tmp_path, times, columns)
    values = post.pd_entry(tmp_path)
    assert values["dnwell_peak_ua"] == pytest.approx(120.0, rel=1e-3)
    assert values["dnwell_charge_pc"] == pytest.approx(-0.48, rel=1e-3)


@pytest.mark.parametrize("column", [post.WELL_COLUMNS[3], post.JUNCTION_COLUMNS[5],
                                    post.SUBSTRATE_COLUMNS[-1], "v(pd)"])
def test_missing_vector_fails(tmp_path, column):
    times = pulse_grid(seed=303)
    write_pd_entry(tmp_path, times, pd_entry_columns(times), leave_out=[column])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing column" in result.stderr
    assert column in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pd_entry.dat: no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    times = pulse_grid(seed=304)
    write_pd_entry(tmp_path, times, pd_entry_columns(times))
    path = tmp_path / "pd_entry.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pd_entry.dat:501: unparsed line" in result.stderr


def test_pd_that_never_rises_fails(tmp_path):
    times = pulse_grid(seed=305)
    columns = pd_entry_columns(times)
    columns["v(pd)"] = np.zeros(times.size)
    write_pd_entry(tmp_path, times, columns)
    with pytest.raises(MeasurementError, match="pd: the signal never rises"):
        post.pd_entry(tmp_path)


def test_pd_high_from_the_start_fails(tmp_path):
    times = pulse_grid(seed=306)
    columns = pd_entry_columns(times)
    columns["v(pd)"] = np.full(times.size, SUPPLY)
    write_pd_entry(tmp_path, times, columns)
    with pytest.raises(MeasurementError, match="pd: the signal is already high"):
        post.pd_entry(tmp_path)


def test_record_too_short_for_the_recovery_fails(tmp_path):
    times = pulse_grid(seed=307, stop=550e-9)
    write_pd_entry(tmp_path, times, pd_entry_columns(times))
    with pytest.raises(MeasurementError, match="ends 530 ns after pd rises, needs 600 ns"):
        post.pd_entry(tmp_path)


def test_edge_is_interpolated_at_half_supply():
    times = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.5, 1.5, 1.9])
    assert post.rising_edge(times, values, np.full(4, 1.9) / 2) == pytest.approx(1.45e-9)
