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

import bias_figures as figures  # noqa: E402


def environment(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder)}


def printed(text):
    return [float(value) for value in re.findall(r"(?m)^current_ua = (\S+)$", text)]


# the bench deck on stand-ins with known currents

@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_current")
    bench = (ROOT / "benches" / "bias_current.sp").read_text().split("\n", 1)[1]
    deck = folder / "deck.sp"
    deck.write_text(f"known-answer bias run\n.include {CASES / 'header.spice'}\n"
                    f".include {CASES / 'known_bias.spice'}\n{bench}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment(folder),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^error", done.stdout + done.stderr)
    return folder


def test_each_output_gives_its_own_current_in_microamps(known_run):
    # The stand-in outputs are 1.02 and 0.97 times the 20 uA that the bench
    # drives into ibias, so the figures are 20.4 uA and 19.4 uA in that order.
    assert figures.currents_ua(known_run) == pytest.approx([20.4, 19.4], rel=1e-6)


def test_the_post_prints_one_figure_per_output(known_run, capsys):
    assert figures.main([str(known_run)]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx([20.4, 19.4], rel=1e-6)


def test_the_post_reads_signoff_dir(known_run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(known_run))
    assert figures.main([]) == 0
    assert len(printed(capsys.readouterr().out)) == 2


def test_the_post_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main([]) != 0
    assert capsys.readouterr().out == ""


# data files

@pytest.mark.parametrize("name, expected", [
    ("bias_current.txt", [20.4, 19.4]),
    ("bias_current_rising.txt", [19.4, 20.4]),
])
def test_unequal_currents_are_printed_in_output_order(tmp_path, capsys, name, expected):
    shutil.copy(CASES / name, tmp_path / figures.CURRENT_FILE)
    assert figures.main([str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name, words", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty"),
    ("bias_header_only.txt", "no data rows"),
    ("bias_two_rows.txt", "2 rows"),
    ("bias_swapped_columns.txt", "columns"),
    ("bias_one_output.txt", "columns"),
    ("bias_three_outputs.txt", "columns"),
    ("garbled_header.txt", "columns"),
    ("bias_missing_field.txt", "2 fields"),
    ("bias_letter.txt", "not a number"),
    ("bias_nan.txt", "not a number"),
    ("bias_overflow.txt", "not finite"),
])
def test_a_bad_current_file_fails(tmp_path, capsys, name, words):
    with pytest.raises(figures.FigureError, match=words):
        figures.read_currents(CASES / name)
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / figures.CURRENT_FILE)
    assert figures.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and words in captured.err
