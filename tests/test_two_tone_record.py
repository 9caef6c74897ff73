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


def write_run(logs, corner, code, figures, status=0, wall=97, printed=None):
    at = " --at bw1=1 --at bw0=1" if code == "11" else ""
    settings = " bw0=1.0 bw1=1.0" if code == "11" else ""
    command = f"signoff sim two_tone/virbel.toml two_tone --corner {corner}{at} --out {logs}/{corner}.{code}"
    pairs = [f"{name}={format_figure(value)}" for name, value in list(figures.items())[:6]]
    line = printed or f"two_tone {corner}{settings}: {', '.join(pairs)} and {len(figures) - 6} more"
    prefix = logs / f"two_tone.{corner}.{code}"
    Path(f"{prefix}.log").write_text(f"{command}\n{line}\nNot a sign-off.\n")
    Path(f"{prefix}.post.log").write_text(
        "".join(f"{name} = {format_figure(value)}\n" for name, value in figures.items()))
    if status is not None:
        Path(f"{prefix}.rc").write_text(f"{status}\n")
    Path(f"{prefix}.wall").write_text(f"{wall}\n")


def run_record(tmp_path, monkeypatch, corners, codes=("00", "11")):
    monkeypatch.setattr(record, "git", lambda *arguments: "" if "status" in arguments else "abc1234")
    out = tmp_path / "two_tone.md"
    code = record.main(["--config", str(CONFIG), "--logs", str(tmp_path), "--corners", *corners,
                        "--codes", *codes, "--wall", "205", "--out", str(out)])
    return code, out.read_text()


def row(text, *cells):
    start = "| " + " | ".join(cells) + " |"
    return next(line for line in text.splitlines() if line.startswith(start))


def lowered(figures, decibels):
    """The same sweep with every IIP3 figure lower by decibels."""
    return {name: value - decibels if name.startswith("iip3_") else value
            for name, value in figures.items()}


def test_every_corner_is_recorded_at_both_codes(tmp_path, monkeypatch, figures):
    corners = ["tt", "ss_cold", "ss_hot", "ff_hot"]
    for corner in corners:
        write_run(tmp_path, corner, "00", figures)
        write_run(tmp_path, corner, "11", lowered(figures, 0.5), wall=101)
    code, text = run_record(tmp_path, monkeypatch, corners)
    assert code == 0
    assert "commit abc1234 with a clean tree" in text
    assert "with `--at bw1=1 --at bw0=1` for code 11," in text
    iip3 = figures["iip3_dbm"]
    assert row(text, "ss_hot", "ss devices, 1.7 V, 85 C, res and cap high") == (
        f"| ss_hot | ss devices, 1.7 V, 85 C, res and cap high | {iip3:.2f} | {iip3 - 0.5:.2f} "
        "| -0.50 |")
    assert row(text, "ss_hot", "11") == "| ss_hot | 11 | -40, -35, -30, -25, -20 | 3.00 to 3.00 | 101 | measured |"
    headings = [f"## {corner}, code {code}" for corner in corners for code in ("00", "11")]
    assert [text.index(heading) for heading in headings] == sorted(text.index(heading) for heading in headings)
    assert "--corner ff_hot --at bw1=1 --at bw0=1 --out" in text
    assert "were not run" not in text


def test_failed_run_is_written_and_fails_the_target(tmp_path, monkeypatch, figures, capsys):
    write_run(tmp_path, "tt", "00", figures)
    write_run(tmp_path, "tt", "11", figures)
    write_run(tmp_path, "ss_hot", "00", figures)
    write_run(tmp_path, "ss_hot", "11", figures, status=1,
              printed="two_tone ss_hot bw0=1.0 bw1=1.0: the post of bench two_tone exited with 1: "
                      "no step has both IM3 slopes")
    code, text = run_record(tmp_path, monkeypatch, ["tt", "ss_hot"])
    assert code == 1
    assert "measured" in row(text, "tt", "11")
    assert row(text, "ss_hot", "ss devices, 1.7 V, 85 C, res and cap high").endswith(" | failed |  |")
    assert "no step has both IM3 slopes" in row(text, "ss_hot", "11")
    assert "No IIP3 was measured in this run." in text
    assert "The corners ss_cold, ff_hot of" in text
    assert "two-tone run at ss_hot, code 11 failed" in capsys.readouterr().err


def test_run_without_exit_status_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "00", figures, status=None)
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["00"])
    assert code == 1
    assert "no exit status in" in row(text, "tt", "00")


def test_missing_printout_fails(tmp_path, monkeypatch):
    code, text = run_record(tmp_path, monkeypatch, ["ff_hot"], codes=["00"])
    assert code == 1
    assert "no printout in" in row(text, "ff_hot", "00")


def test_missing_code_11_printout_fails(tmp_path, monkeypatch, figures, capsys):
    write_run(tmp_path, "tt", "00", figures)
    code, text = run_record(tmp_path, monkeypatch, ["tt"])
    assert code == 1
    assert "measured" in row(text, "tt", "00")
    assert "no printout in" in row(text, "tt", "11")
    assert row(text, "tt", "tt devices, 1.8 V, 27 C").endswith(" | failed |  |")
    assert "two-tone run at tt, code 11 failed" in capsys.readouterr().err


def test_garbled_code_11_printout_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "00", figures)
    write_run(tmp_path, "tt", "11", figures)
    path = tmp_path / "two_tone.tt.11.log"
    path.write_text(path.read_text().replace("iip3_m40_dbm=", "iip3_m40_dbm:", 1))
    code, text = run_record(tmp_path, monkeypatch, ["tt"])
    assert code == 1
    assert "failed: if1_m40_dbv=" in row(text, "tt", "11")


def test_code_11_printout_cut_short_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "11", figures)
    path = tmp_path / "two_tone.tt.11.log"
    path.write_text(path.read_text().split(": if1_m40_dbv=")[0] + "\n")
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["11"])
    assert code == 1
    assert "no figures printed" in row(text, "tt", "11")


def test_code_11_run_at_the_bench_code_fails(tmp_path, monkeypatch, figures):
    # --at left off: signoff prints no settings and the bench holds code 00
    write_run(tmp_path, "tt", "11", figures)
    path = tmp_path / "two_tone.tt.11.log"
    path.write_text(path.read_text().replace(" bw0=1.0 bw1=1.0:", ":"))
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["11"])
    assert code == 1
    assert "the printout is at bw1=0, bw0=0, not code 11" in row(text, "tt", "11")


def test_code_11_run_at_half_the_code_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "11", figures)
    path = tmp_path / "two_tone.tt.11.log"
    path.write_text(path.read_text().replace(" bw0=1.0 bw1=1.0:", " bw1=1.0:"))
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["11"])
    assert code == 1
    assert "the printout is at bw1=1, bw0=0, not code 11" in row(text, "tt", "11")


def test_printout_of_another_corner_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "00", figures)
    path = tmp_path / "two_tone.tt.00.log"
    path.write_text(path.read_text().replace("two_tone tt:", "two_tone ss_hot:"))
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["00"])
    assert code == 1
    assert "the printout is of corner ss_hot, not tt" in row(text, "tt", "00")


def test_code_11_post_output_missing_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "11", figures)
    (tmp_path / "two_tone.tt.11.post.log").unlink()
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["11"])
    assert code == 1
    assert "no post output in" in row(text, "tt", "11")


def test_garbled_post_output_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "11", figures)
    path = tmp_path / "two_tone.tt.11.post.log"
    path.write_text(path.read_text().replace("iip3_dbm = ", "iip3_dbm: ", 1))
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["11"])
    assert code == 1
    assert "unparsed line 'iip3_dbm: " in row(text, "tt", "11")


def test_printout_that_differs_from_the_post_fails(tmp_path, monkeypatch, figures):
    write_run(tmp_path, "tt", "00", figures)
    first = next(iter(figures))
    write_run(tmp_path, "tt", "00", figures, printed=f"two_tone tt: {first}={figures[first] + 1:.6g}")
    code, text = run_record(tmp_path, monkeypatch, ["tt"], codes=["00"])
    assert code == 1
    assert f"{first} is" in row(text, "tt", "00")


def test_code_that_is_not_two_bits_is_refused(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        run_record(tmp_path, monkeypatch, ["tt"], codes=["3"])


def test_slopes_in_the_mean_take_both_products(figures):
    shifted = dict(figures, slope_low_m35_m30=2.8, slope_high_m30_m25=3.25)
    assert record.fit_slopes(shifted) == (2.8, 3.25)
    shifted = dict(figures, slope_low_m35_m30=3.25, slope_high_m30_m25=2.8)
    assert record.fit_slopes(shifted) == (2.8, 3.25)
