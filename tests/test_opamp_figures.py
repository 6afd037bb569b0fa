import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import opamp_cm_loops as loops  # noqa: E402
from spice_cases import parameters  # noqa: E402
import opamp_figures as figures  # noqa: E402

# test equipment of both benches; the load is the one the case header gives
LOAD_OHMS = 36e3
LOAD_FARADS = 0.44e-12 + 0.5e-12
FEEDBACK_HENRIES = 1e6
DRIVE_FARADS = 1e-3


def environment(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder)}


def response(magnitude, phase_deg):
    return numpy.asarray(magnitude) * numpy.exp(1j * numpy.radians(phase_deg))


def unwrapped_phase_at(function, frequency):
    sweep = numpy.logspace(1, math.log10(frequency), 4000)
    return float(numpy.degrees(numpy.unwrap(numpy.angle(function(sweep))))[-1])


def hand_figures(function):
    crossing = 10 ** brentq(lambda exponent: abs(function(10**exponent)) - 1.0, 3, 10, xtol=1e-12)
    return {
        "gain_db": 20 * math.log10(abs(function(1e3))),
        "ugf_mhz": crossing / 1e6,
        "pm_deg": 180.0 + unwrapped_phase_at(function, crossing),
    }


def assert_figures(measured, hand):
    # 1 % in magnitude is 0.086 dB
    assert measured["gain_db"] == pytest.approx(hand["gain_db"], abs=0.086)
    assert measured["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=0.01)
    assert measured["pm_deg"] == pytest.approx(hand["pm_deg"], rel=0.01)


# open-loop bench on a behavioural amplifier

def run_open_loop(folder, appended=""):
    """The open-loop bench on the two-pole amplifier, with lines appended after it as signoff appends its parameters."""
    bench = (ROOT / "benches" / "opamp_open_loop.sp").read_text().split("\n", 1)[1]
    body, end = bench.rsplit(".end", 1)
    deck = folder / "deck.sp"
    deck.write_text(f"known-answer open-loop run\n.include {CASES / 'header.spice'}\n"
                    f".include {CASES / 'two_pole_amplifier.spice'}\n{body}{appended}.end{end}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment(folder),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not loops.SPICE_ERROR.search(done.stdout + done.stderr)
    return folder


@pytest.fixture(scope="module")
def open_loop_run(tmp_path_factory):
    return run_open_loop(tmp_path_factory.mktemp("open_loop"))


def test_open_loop_figures_match_the_pole_formulas(open_loop_run):
    values = parameters(CASES / "two_pole_amplifier.spice")
    output = 1 / (1 / values["rout"] + 1 / LOAD_OHMS)
    gain = values["gain1"] * values["gmout"] * output
    first, second = values["pole1"], 1 / (2 * math.pi * output * (values["cout"] + LOAD_FARADS))

    # |A| = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    hand = {
        "gain_db": 20 * math.log10(gain) - 10 * math.log10((1 + (1e3 / first) ** 2) * (1 + (1e3 / second) ** 2)),
        "ugf_mhz": crossing / 1e6,
        "pm_deg": 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)),
    }
    measured = figures.open_loop_figures(open_loop_run)
    assert_figures({"gain_db": measured["dc_gain_db"], "ugf_mhz": measured["ugf_mhz"], "pm_deg": measured["pm_deg"]}, hand)


def test_open_loop_supply_counts_the_bias_current(open_loop_run):
    values = parameters(CASES / "two_pole_amplifier.spice")
    expected = (1.8 / values["rsupply"] + 20e-6) * 1e3
    assert figures.open_loop_figures(open_loop_run)["supply_ma"] == pytest.approx(expected, rel=1e-6)


def test_open_loop_bias_current_follows_a_parameter_set_after_the_deck(tmp_path):
    # signoff appends an at point's .param after the deck's own default, and the last one wins
    values = parameters(CASES / "two_pole_amplifier.spice")
    folder = run_open_loop(tmp_path, ".param ibias_ua=19\n")
    expected = (1.8 / values["rsupply"] + 19e-6) * 1e3
    assert figures.open_loop_figures(folder)["supply_ma"] == pytest.approx(expected, rel=1e-6)


def test_open_loop_post_prints_every_figure(open_loop_run, capsys):
    assert figures.main([str(open_loop_run)]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert sorted(printed) == ["dc_gain_db", "pm_deg", "supply_ma", "ugf_mhz"]
    assert all(math.isfinite(float(value)) for value in printed.values())


def test_open_loop_post_reads_signoff_dir(open_loop_run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(open_loop_run))
    assert figures.main([]) == 0
    assert "ugf_mhz = " in capsys.readouterr().out


def test_open_loop_post_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main([]) != 0
    assert capsys.readouterr().out == ""


# common-mode loop bench on a behavioural netlist

def run_loops(folder, netlist, bias=None):
    env = {key: value for key, value in environment(folder).items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(CASES / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    if bias is not None:
        env["SIGNOFF_IBIAS_UA"] = bias
    return subprocess.run([sys.executable, str(ROOT / "benches" / "opamp_cm_loops.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def loops_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loops")
    done = run_loops(folder, CASES / "known_loops.spice")
    assert done.returncode == 0, done.stderr
    return folder, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def first_loop(frequency):
    values = parameters(CASES / "known_loops.spice")
    s = 2j * math.pi * numpy.asarray(frequency)
    sense, divider, drain = 1 / values["rsense1"], 1 / values["rdivider"], 1 / values["rx"]
    # each load drives its own output node, and the sense node carries both load gates
    return values["gmload"] / ((divider + 2 * s * values["cgload"] + 2 * sense)
                               * (drain + s * values["cx"] + sense) / (2 * sense) - sense)


def output_loop(frequency):
    values = parameters(CASES / "known_loops.spice")
    s = 2j * math.pi * numpy.asarray(frequency)
    sense = 1 / values["rsense2"]
    feedback = 1 / (s * FEEDBACK_HENRIES + 1 / (s * DRIVE_FARADS))
    output = 1 / LOAD_OHMS + s * LOAD_FARADS + feedback
    common = values["gmsink"] / ((s * values["csense2"] + 2 * sense) * (output + sense) / (2 * sense) - sense)
    return values["gmerror"] * common / (values["gmdiode"] + s * (values["cddiode"] + 2 * values["cgsink"]))


@pytest.mark.parametrize("name, function", [("first", first_loop), ("output", output_loop)])
def test_loop_figures_match_the_hand_calculation(loops_run, name, function):
    printed = loops_run[1]
    measured = {key: printed[f"cm_{name}_{key}"] for key in ("gain_db", "ugf_mhz", "pm_deg")}
    assert_figures(measured, hand_figures(function))


@pytest.mark.parametrize("name, function", [("first", first_loop), ("output", output_loop)])
def test_loop_gain_matches_the_hand_calculation_over_the_sweep(loops_run, name, function):
    frequency, gain = loops.loop_gains(loops_run[0])[name]
    hand = function(frequency)
    useful = numpy.abs(hand) > 1e-3
    assert numpy.abs(gain[useful] / hand[useful] - 1).max() < 0.01


def test_loop_bench_prints_six_figures(loops_run):
    assert sorted(loops_run[1]) == sorted(f"cm_{loop}_{key}" for loop in ("first", "output")
                                          for key in ("gain_db", "ugf_mhz", "pm_deg"))


def test_loop_bench_fails_when_a_loop_never_reaches_unity(tmp_path):
    netlist = tmp_path / "weak.spice"
    netlist.write_text((CASES / "known_loops.spice").read_text().replace("gmsink=0.4m", "gmsink=1u"))
    done = run_loops(tmp_path, netlist)
    assert done.returncode != 0
    assert "unity" in done.stderr and done.stdout == ""


def test_loop_bench_fails_when_ngspice_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text((CASES / "known_loops.spice").read_text().replace(".subckt behavioural_nfet_reversed", ".subckt unused"))
    done = run_loops(tmp_path, netlist)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr and done.stdout == ""


def test_loop_bench_fails_without_a_netlist(tmp_path):
    done = run_loops(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0 and "no such file" in done.stderr and done.stdout == ""


def bias_sources(folder):
    return re.findall(r"(?m)^ibias_\w+ vdd ibias_\w+ (\S+)$", (folder / "cm_loops.sp").read_text())


def test_loop_bench_takes_the_default_bias_current(loops_run):
    assert bias_sources(loops_run[0]) == ["2e-05", "2e-05"]


def test_loop_bench_takes_the_bias_current_of_an_at_point(tmp_path):
    done = run_loops(tmp_path, CASES / "known_loops.spice", bias="19.0")
    assert done.returncode == 0, done.stderr
    assert bias_sources(tmp_path) == ["1.9e-05", "1.9e-05"]


def test_loop_bench_fails_on_a_garbled_bias_current(tmp_path):
    done = run_loops(tmp_path, CASES / "known_loops.spice", bias="19uA")
    assert done.returncode == 1 and "SIGNOFF_IBIAS_UA is '19uA'" in done.stderr and done.stdout == ""
    assert not (tmp_path / "cm_loops.sp").exists()


@pytest.mark.parametrize("text, expected", [("19.0", 19.0), ("19", 19.0), ("1.9e1", 19.0), (".5", 0.5)])
def test_bias_current_is_read_as_a_decimal(text, expected):
    assert loops.bias_current_ua({"SIGNOFF_IBIAS_UA": text}) == expected


def test_bias_current_without_a_value_is_the_default():
    assert loops.bias_current_ua({"SIGNOFF_VDD": "1.8"}) == 20.0


@pytest.mark.parametrize("text", ["", " 19", "19uA", "abc", "-19", "+19", "0", "0.0", "nan", "inf", "1e999", "0x13", "19,5"])
def test_a_garbled_bias_current_fails(text):
    with pytest.raises(loops.BenchError, match="SIGNOFF_IBIAS_UA"):
        loops.bias_current_ua({"SIGNOFF_IBIAS_UA": text})


def test_loop_bench_fails_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "opamp_cm_loops.py")], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


# the double-injection formula

def injection_runs(y11, y12, y21, y22):
    """V = v(a) and I = current from a to b through Vi, for the two runs, from a two-port at the break."""
    def run(vi, ii):
        # unknowns v(a), v(b), I; the two-port takes y11 v(a) + y12 v(b) at a and y21 v(a) + y22 v(b) at b
        matrix = numpy.array([[y11, y12, 1], [y21, y22, -1], [-1, 1, 0]])
        va, _, current = numpy.linalg.solve(matrix, numpy.array([0, ii, vi], dtype=complex))
        return va, current
    return (*run(1, 0), *run(0, 1))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_return_ratio_of_a_general_two_port(seed):
    generator = numpy.random.default_rng(seed)
    y11, y12, y21, y22 = generator.normal(size=4) + 1j * generator.normal(size=4)
    assert figures.return_ratio(*injection_runs(y11, y12, y21, y22)) == pytest.approx(y12 / (y11 + y21 + y22), rel=1e-9)


def test_return_ratio_of_a_unilateral_break_is_the_loop_gain():
    # a driver of output admittance y11 and a gate of admittance y22 that does not drive back
    y11, y12, y22 = 2e-5 + 1e-6j, 1e-3, 3e-6j
    assert figures.return_ratio(*injection_runs(y11, y12, 0, y22)) == pytest.approx(y12 / (y11 + y22), rel=1e-9)


# break insertion

def body_of(text):
    return loops.split_cell(text, "opamp")[2]


def moved(lines, probe):
    return sorted(line.split()[0] for line in lines if probe in line.split())


def test_break_moves_the_loads_and_the_sinks_only():
    body = body_of((CASES / "known_loops.spice").read_text())
    first, probe = loops.insert_break(body, "cmfb1", "vdd", ("x1p", "x1n"))
    assert probe == "cmfb1_probe" and moved(first, probe) == ["xm3", "xm4"]
    output, probe = loops.insert_break(body, "cmfb2", "vss", ("outp", "outn"))
    assert moved(output, probe) == ["xm7a", "xm7b", "xm8a", "xm8b"]
    assert next(line for line in output if line.startswith("xm14")).split()[1:5] == ["cmfb2", "cmfb2", "vss", "vss"]


def test_break_keeps_parameters_and_reads_m_lines():
    body = ["M3 x1p cmfb1 vdd vdd pfet_model w=2 l=1", "M4 vdd cmfb1__n7 x1n vdd pfet_model w = 2 l=1"]
    lines, probe = loops.insert_break(body, "cmfb1", "vdd", ("x1p", "x1n"))
    assert lines == ["M3 x1p cmfb1_probe vdd vdd pfet_model w=2 l=1", "M4 vdd cmfb1_probe x1n vdd pfet_model w = 2 l=1"]


def test_broken_netlist_adds_the_break_ports():
    text, ports = loops.broken_netlist((CASES / "known_loops.spice").read_text())
    assert ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]
    assert ".subckt opamp_first vdd vss inp inn outp outn vcm ibias cmfb1 cmfb1_probe" in text
    assert ".subckt opamp_output vdd vss inp inn outp outn vcm ibias cmfb2 cmfb2_probe" in text


@pytest.mark.parametrize("body, words", [
    (["xm3 x1p nb vdd vdd pfet", "xm4 x1n nb vdd vdd pfet", "r1 x1p cmfb1 1k"], "0 devices"),
    (["xm3 x1p cmfb1 vdd vdd pfet", "xm4 x1n cmfb1 vdd vdd pfet", "xm5 x1p cmfb1 vdd vdd pfet"], "2 devices on x1p"),
    (["xm3 x1p cmfb1 vdd vdd pfet", "xm4 x1n cmfb1 vdd vdd pfet", "xm5 x1n cmfb1 vdd vdd pfet"], "2 devices on x1n"),
    (["xm3 x1p cmfb1 vdd vdd pfet", "xm4 x1n cmfb1 vdd vdd pfet", "xm9 e1 cmfb1 vdd vdd pfet"], "channel between e1"),
    (["xm3 x1p cmfb1 vss vss nfet", "xm4 x1n cmfb1 vdd vdd pfet"], "channel between x1p and vss"),
    (["xm3 x1p cmfb1 vdd pfet", "xm4 x1n cmfb1 vdd vdd pfet"], "3 nodes"),
    (["xm3 x1p cmfb1 vdd vdd pfet", "xm4 x1n cmfb1_probe vdd vdd pfet"], "already has a node cmfb1_probe"),
])
def test_break_fails_on_an_unexpected_netlist(body, words):
    with pytest.raises(loops.BenchError, match=re.escape(words)):
        loops.insert_break(body, "cmfb1", "vdd", ("x1p", "x1n"))


@pytest.mark.parametrize("text, words", [
    (".subckt other a b\nr1 a b 1\n.ends\n", "no .subckt opamp"),
    (".subckt opamp vdd vss inp inn outp outn vcm ibias\nxm3 x1p cmfb1 vdd vdd pfet\n", "no .ends"),
    (".subckt opamp vdd vss inp inn outp outn vcm ibias\nxm3 x1p cmfb1 vdd vdd pfet\nxm4 x1n cmfb1 vdd vdd pfet\n.ends\n",
     "no net cmfb2"),
])
def test_netlist_fails_without_the_cell_or_its_nets(text, words):
    with pytest.raises(loops.BenchError, match=re.escape(words)):
        loops.broken_netlist(text)


def test_deck_refuses_other_ports():
    with pytest.raises(loops.BenchError, match="ports"):
        loops.deck("header.spice", "cells.spice", ["vdd", "vss", "inn", "inp", "outp", "outn", "vcm", "ibias"], 20.0)


def test_continuation_lines_are_joined():
    assert loops.logical_lines("x1 a b\n+ c d model\n+ w=1\nr1 a b 1") == ["x1 a b c d model w=1", "r1 a b 1"]


# figure logic

FREQUENCY = numpy.logspace(2, 10, 401)


def test_a_gain_just_above_unity_at_the_end_never_crosses():
    magnitude = numpy.logspace(3, math.log10(1.0001), len(FREQUENCY))
    with pytest.raises(figures.FigureError, match="never falls below unity"):
        figures.unity_crossing(FREQUENCY, response(magnitude, -45.0 * numpy.ones(len(FREQUENCY))))


def test_a_gain_just_below_unity_at_the_end_crosses_there():
    magnitude = numpy.logspace(3, math.log10(0.9999), len(FREQUENCY))
    crossing, margin = figures.unity_crossing(FREQUENCY, response(magnitude, -45.0 * numpy.ones(len(FREQUENCY))))
    assert FREQUENCY[-2] < crossing <= FREQUENCY[-1] and margin == pytest.approx(135.0)


def test_a_phase_risen_past_zero_at_the_crossing_has_no_margin():
    # a resonance swung the phase up by 251 degrees, as one extracted output
    # common-mode loop did; just below 0 degrees it still reads as a margin
    magnitude = numpy.logspace(3, -3, len(FREQUENCY))
    with pytest.raises(figures.FigureError, match="has risen to 71.0 degrees"):
        figures.unity_crossing(FREQUENCY, response(magnitude, numpy.linspace(0.0, 142.0, len(FREQUENCY))))
    crossing, margin = figures.unity_crossing(FREQUENCY, response(magnitude, numpy.linspace(0.0, -0.2, len(FREQUENCY))))
    assert margin == pytest.approx(179.9)


def test_a_gain_below_unity_at_the_start_fails():
    magnitude = numpy.logspace(math.log10(0.9999), -3, len(FREQUENCY))
    with pytest.raises(figures.FigureError, match="below unity already"):
        figures.unity_crossing(FREQUENCY, response(magnitude, numpy.zeros(len(FREQUENCY))))


def test_a_zero_magnitude_fails():
    magnitude = numpy.logspace(3, -3, len(FREQUENCY))
    magnitude[5] = 0.0
    with pytest.raises(figures.FigureError, match="zero"):
        figures.unity_crossing(FREQUENCY, response(magnitude, numpy.zeros(len(FREQUENCY))))


def test_a_phase_that_wraps_gives_a_negative_margin():
    # three coincident poles at 1 MHz with a gain of 100 cross unity at 4.6 MHz, past -180 degrees
    def three_poles(frequency):
        return 100.0 / (1 + 1j * numpy.asarray(frequency) / 1e6) ** 3

    raw = numpy.degrees(numpy.angle(three_poles(FREQUENCY)))
    assert raw.max() > 90 and raw.min() < -90
    crossing, margin = figures.unity_crossing(FREQUENCY, three_poles(FREQUENCY))
    hand = 1e6 * math.sqrt(100.0 ** (2 / 3) - 1)
    assert crossing == pytest.approx(hand, rel=0.01)
    assert margin == pytest.approx(180.0 - 3 * math.degrees(math.atan(hand / 1e6)), abs=0.5)
    assert margin < 0


def notched(first_margin, second_margin):
    """A gain that falls through unity at 1 MHz, rises above it again and falls through at 100 MHz."""
    exponent = numpy.log10(FREQUENCY)
    magnitude = numpy.interp(exponent, [2, 6, 7, 7.5, 8, 10], [1e3, 1, 0.5, 2, 1, 1e-2])
    phase = numpy.interp(exponent, [2, 6, 7.2, 8, 10], [0, first_margin - 180, -150, second_margin - 180, -200])
    return response(magnitude, phase)


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_the_first_of_two_crossings_is_taken(first, second):
    crossing, margin = figures.unity_crossing(FREQUENCY, notched(first, second))
    assert crossing == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(first, abs=0.01)


@pytest.mark.parametrize("start, fails", [(89.0, False), (91.0, True), (-89.0, False), (-91.0, True), (359.0, False)])
def test_the_phase_must_start_near_zero(start, fails):
    magnitude = numpy.logspace(3, -3, len(FREQUENCY))
    phase = numpy.linspace(start, start - 200.0, len(FREQUENCY))
    if fails:
        with pytest.raises(figures.FigureError, match="lowest frequency"):
            figures.unity_crossing(FREQUENCY, response(magnitude, phase))
    else:
        figures.unity_crossing(FREQUENCY, response(magnitude, phase))


@pytest.mark.parametrize("lowest, fails", [(999.0, False), (1001.0, True)])
def test_the_sweep_must_hold_1_khz(lowest, fails):
    frequency = numpy.logspace(math.log10(lowest), 9, 200)
    gain = response(numpy.logspace(3, -3, 200), numpy.zeros(200))
    if fails:
        with pytest.raises(figures.FigureError, match="does not hold"):
            figures.magnitude_db(frequency, gain, 1e3)
    else:
        assert figures.magnitude_db(frequency, gain, 1e3) == pytest.approx(60.0, abs=0.1)


# data files

@pytest.mark.parametrize("name, words", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty"),
    ("garbled_header.txt", "columns"),
    ("garbled_text.txt", "not a number"),
    ("garbled_digits.txt", "not a number"),
    ("garbled_nan.txt", "not a number"),
    ("garbled_overflow.txt", "not finite"),
    ("garbled_fields.txt", "2 fields"),
    ("garbled_order.txt", "rising sweep"),
])
def test_a_bad_response_file_fails(tmp_path, capsys, name, words):
    with pytest.raises(figures.FigureError, match=words):
        figures.read_response(CASES / name, ["gain"])
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / figures.GAIN_FILE)
    shutil.copy(CASES / "supply.txt", tmp_path / figures.SUPPLY_FILE)
    assert figures.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and words in captured.err


@pytest.mark.parametrize("name, words", [
    ("absent.txt", "no such file"),
    ("supply_two_rows.txt", "2 rows"),
    ("supply_header_only.txt", "no data rows"),
    ("garbled_header.txt", "columns"),
])
def test_a_bad_supply_file_fails(open_loop_run, tmp_path, capsys, name, words):
    with pytest.raises(figures.FigureError, match=words):
        figures.supply_ma(CASES / name)
    shutil.copy(open_loop_run / figures.GAIN_FILE, tmp_path / figures.GAIN_FILE)
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / figures.SUPPLY_FILE)
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_a_good_supply_file_gives_milliamps():
    assert figures.supply_ma(CASES / "supply.txt") == pytest.approx(0.52)


def test_loop_files_from_different_sweeps_fail(loops_run, tmp_path):
    for run in (1, 2):
        shutil.copy(loops_run[0] / f"cm_loops_run{run}.txt", tmp_path)
    lines = (tmp_path / "cm_loops_run2.txt").read_text().splitlines()
    (tmp_path / "cm_loops_run2.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(figures.FigureError, match="different frequencies"):
        loops.loop_gains(tmp_path)
