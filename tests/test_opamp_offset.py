import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))

import opamp_offset as offset  # noqa: E402
from opamp_figures import FigureError  # noqa: E402


def run_bench(folder, gain, planted):
    """The offset bench on the behavioural op-amp, with its gain and planted offset set after its own defaults."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    bench = (ROOT / "benches" / "opamp_offset.sp").read_text().split("\n", 1)[1]
    deck = folder / "deck.sp"
    deck.write_text(f"known-answer offset run\n.include {CASES / 'header.spice'}\n"
                    f".include {CASES / 'offset_amplifier.spice'}\n.param gain={gain} planted={planted}\n{bench}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*error|warning", done.stdout + done.stderr)
    return folder


# known answers on the behavioural op-amp

@pytest.mark.parametrize("planted, expected", [("2m", -2.0), ("-2m", 2.0)])
def test_a_planted_offset_comes_back(tmp_path, planted, expected):
    # the planted source raises the inner positive input, so the outer input must fall by as much
    measured = offset.offset_mv(run_bench(tmp_path, "1e4", planted) / offset.OFFSET_FILE)
    assert measured == pytest.approx(expected, rel=0.01)


def test_a_low_gain_is_corrected(tmp_path):
    # at a loop gain of about 20 the input of the first operating point alone is about 5 % short
    folder = run_bench(tmp_path, "20", "2m")
    table = offset.read_columns(folder / offset.OFFSET_FILE, [None, *offset.COLUMNS])
    assert table[0, 2] * 1e3 == pytest.approx(-2.0 * 20 / 21, rel=0.01)
    assert offset.offset_mv(folder / offset.OFFSET_FILE) == pytest.approx(-2.0, rel=1e-3)


def test_no_planted_offset_reads_zero(tmp_path):
    assert abs(offset.offset_mv(run_bench(tmp_path, "1e4", "0") / offset.OFFSET_FILE)) < 1e-6


def test_the_post_prints_the_figure(tmp_path, capsys, monkeypatch):
    folder = run_bench(tmp_path, "1e4", "2m")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert offset.main([]) == 0
    printed = re.fullmatch(r"offset_mv = (\S+)\n", capsys.readouterr().out)
    assert printed and float(printed[1]) == pytest.approx(-2.0, rel=0.01)


def test_the_post_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main([]) == 2
    assert capsys.readouterr().out == ""


# the gain between the operating points

def test_a_gain_just_above_the_minimum_passes():
    assert offset.offset_mv(CASES / "offset_gain_above_minimum.txt") == pytest.approx(1.0, rel=1e-6)


def test_a_gain_just_below_the_minimum_fails():
    with pytest.raises(FigureError, match="DC gain of 9.9"):
        offset.offset_mv(CASES / "offset_gain_below_minimum.txt")


def test_a_synthetic_line_gives_its_offset():
    assert offset.offset_mv(CASES / "offset.txt") == pytest.approx(1.0, rel=1e-6)


# bad files

@pytest.mark.parametrize("name, words", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty"),
    ("offset_header_only.txt", "no data rows"),
    ("offset_columns.txt", "columns"),
    ("garbled_header.txt", "columns"),
    ("offset_garbled_number.txt", "not a number"),
    ("offset_garbled_fields.txt", "4 fields"),
    ("offset_two_rows.txt", "2 rows"),
    ("offset_same_input.txt", "same input"),
])
def test_a_bad_file_fails(tmp_path, capsys, name, words):
    with pytest.raises(FigureError, match=words):
        offset.offset_mv(CASES / name)
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / offset.OFFSET_FILE)
    assert offset.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and words in captured.err
