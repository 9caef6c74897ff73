import importlib.util
from pathlib import Path

import pytest

from synthetic import uneven_grid, write_two_tone
from virbel import post
from virbel.post import format_figure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "two_tone" / "virbel.toml"

spec = importlib.util.spec_from_file_location("two_tone_record", ROOT / "two_tone" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Post figures of a cubic sweep, IIP3 near 1.74 dBm."""
    folder = tmp_path_factory.mktemp("sweep")
    for index, power in enumerate(post.TWO_TONE_POWERS_DBM):
        name = f"two_tone_{post.power_label(power)}"
        write_two_tone(folder / f"{name}.dat", uneven_grid(130e-9, 10e-12, seed=40 + index),
                       power, 1.5, 4.0, -2.0)
        (folder / f"{name}.clock").write_text("100.0\n112.5\n")
    return post.two_tone(folder)


def write_corner(logs, corner, figures, status=0, wall=97, printed=None):
    command = f"signoff sim two_tone/virbel.toml two_tone --corner {corner} --out {logs}/{corner}"
    pairs = [f"{name}={format_figure(value)}" for name, value in list(figures.items())[:6]]
    line = printed or f"two_tone {corner}: {', '.join(pairs)} and {len(figures) - 6} more"
    (logs / f"two_tone.{corner}.log").write_text(f"{command}\n{line}\nNot a sign-off.\n")
    (logs / f"two_tone.{corner}.post.log").write_text(
        "".join(f"{name} = {format_figure(value)}\n" for name, value in figures.items()))
    if status is not None:
        (logs / f"two_tone.{corner}.rc").write_text(f"{status}\n")
    (logs / f"two_tone.{corner}.wall").write_text(f"{wall}\n")


def run_record(tmp_path, monkeypatch, corners):
    monkeypatch.setattr(record, "git", lambda *arguments: "" if "status" in arguments else "abc1234")
    out = tmp_path / "two_tone.md"
    code = record.main(["--config", str(CONFIG), "--logs", str(tmp_path), "--corners", *corners,
                        "--wall", "205", "--out", str(out)])
    return code, out.read_text()


def summary(text, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {corner} |"))


def test_every_corner_is_recorded(tmp_path, monkeypatch, figures):
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        write_corner(tmp_path, corner, figures)
    code, text = run_record(tmp_path, monkeypatch, ["tt", "ss_cold", "ss_hot", "ff_hot"])
    assert code == 0
    assert "commit abc1234 with a clean tree" in text
    iip3 = f"{figures['iip3_dbm']:.2f}"
    assert summary(text, "ss_hot") == (
        f"| ss_hot | ss devices, 1.7 V, 85 C, res and cap high | {iip3} | -40, -35, -30, -25, -20 "
        "| 3.00 to 3.00 | 97 | measured |")
    assert text.index("## tt") < text.index("## ss_cold") < text.index("## ss_hot") < text.index("## ff_hot")
    assert "were not run" not in text


def test_failed_corner_is_written_and_fails_the_target(tmp_path, monkeypatch, figures, capsys):
    write_corner(tmp_path, "tt", figures)
    write_corner(tmp_path, "ss_hot", figures, status=1,
                 printed="two_tone ss_hot: the post of bench two_tone exited with 1: no step has both IM3 slopes")
    code, text = run_record(tmp_path, monkeypatch, ["tt", "ss_hot"])
    assert code == 1
    assert "measured" in summary(text, "tt")
    assert "| failed |" in summary(text, "ss_hot")
    assert "no step has both IM3 slopes" in summary(text, "ss_hot")
    assert "No IIP3 was measured at this corner." in text
    assert "The corners ss_cold, ff_hot of" in text
    assert "two-tone run at ss_hot failed" in capsys.readouterr().err


def test_run_without_exit_status_fails(tmp_path, monkeypatch, figures):
    write_corner(tmp_path, "tt", figures, status=None)
    code, text = run_record(tmp_path, monkeypatch, ["tt"])
    assert code == 1
    assert "no exit status in" in summary(text, "tt")


def test_missing_printout_fails(tmp_path, monkeypatch):
    code, text = run_record(tmp_path, monkeypatch, ["ff_hot"])
    assert code == 1
    assert "no printout in" in summary(text, "ff_hot")


def test_garbled_post_output_fails(tmp_path, monkeypatch, figures):
    write_corner(tmp_path, "tt", figures)
    path = tmp_path / "two_tone.tt.post.log"
    path.write_text(path.read_text().replace("iip3_dbm = ", "iip3_dbm: ", 1))
    code, text = run_record(tmp_path, monkeypatch, ["tt"])
    assert code == 1
    assert "unparsed line 'iip3_dbm: " in summary(text, "tt")


def test_printout_that_differs_from_the_post_fails(tmp_path, monkeypatch, figures):
    write_corner(tmp_path, "tt", figures)
    first = next(iter(figures))
    write_corner(tmp_path, "tt", figures, printed=f"two_tone tt: {first}={figures[first] + 1:.6g}")
    code, text = run_record(tmp_path, monkeypatch, ["tt"])
    assert code == 1
    assert f"{first} is" in summary(text, "tt")


def test_slopes_in_the_mean_take_both_products(figures):
    shifted = dict(figures, slope_low_m35_m30=2.8, slope_high_m30_m25=3.25)
    assert record.fit_slopes(shifted) == (2.8, 3.25)
    shifted = dict(figures, slope_low_m35_m30=3.25, slope_high_m30_m25=2.8)
    assert record.fit_slopes(shifted) == (2.8, 3.25)
