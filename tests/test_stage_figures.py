import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stage"
HEADER = ROOT / "tests" / "cases" / "benches" / "header.spice"
FILTER = ROOT / "tests" / "cases" / "filter" / "residue_filter.spice"
LATTICE = CASES / "delay_lattice.spice"
STAND_IN = CASES / "stage1.spice"
PARAMETERS = CASES / "benches.spice"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import stage_figures as figures  # noqa: E402
from opamp_figures import read_columns  # noqa: E402
from spice_cases import (DAMAGE, SPICE_INIT, biquad_noise_density, biquad_stand_in, damage, hand_f3db,  # noqa: E402
                         parameters, run_ngspice, second_order, write_wrdata)

STAGE_BENCHES = ["ac", "noise", "thd"]
BENCHES = STAGE_BENCHES + ["lattice_delay"]
INCLUDES = {bench: (FILTER, LATTICE, STAND_IN) for bench in STAGE_BENCHES} | {"lattice_delay": (LATTICE,)}
FILES = {
    "ac": ["operating_point.txt", "delay_target.txt", "ac.txt", "delay_dc.txt", "delay.txt", "input_delay.txt",
           "unit_delay.txt"],
    "noise": ["operating_point.txt", "noise.txt"],
    "thd": ["operating_point.txt", "thd.txt"],
    "lattice_delay": ["predicted.txt", "delay_dc.txt", "delay.txt"],
}
FIGURES = {
    "ac": ["code_ok", "dc_gain", "f3db_mhz", "dc_output_mv", "lattice_delay_dc_ns", "lattice_delay_ns",
           "input_delay_ns", "unit_delay_ns", "delay_error_ns"],
    "noise": ["code_ok", "input_uvrms"],
    "thd": ["code_ok", "thd_dbc"],
    "lattice_delay": ["dc_gain", "delay_dc_ns", "delay_ns", "delay_error_ns"],
}
CODE_8 = "high " * 8 + "low " * 7 + "low " * 8 + "high " * 7


def bench_text(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def drives(text):
    """The DAC drive nets of the stage instance in a deck, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = re.search(r"(?m)^xdut (.*)$", joined)[1].split()
    assert ports[-1] == "stage1" and len(ports) == 10 + 30 + 1
    return " ".join(ports[10:-1]) + " "


def run_bench(folder, bench, parameter_file=PARAMETERS, text=None):
    """A bench on the stand-ins, with the parameter file before it as signoff includes it."""
    title, body = (text or bench_text(bench)).split("\n", 1)
    lines = "".join(f".include {path}\n" for path in (HEADER, parameter_file, *INCLUDES[bench]))
    run_ngspice(folder, f"{title}\n{lines}{body}")
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {bench: run_bench(tmp_path_factory.mktemp(bench), bench) for bench in BENCHES}


def printed(text):
    return re.findall(r"(?m)^(\w+) = (\S+)$", text)


def post(capsys, bench, folder):
    code = figures.main([bench, str(folder)])
    captured = capsys.readouterr()
    return code, printed(captured.out), captured.err


def lattice_response(frequency, series_ohm, cross_f, source_ohm, input_ohm):
    """Differential output of a first-order lattice over the source voltage, each output into R_in to ground."""
    s = 2j * math.pi * numpy.asarray(frequency)
    constant = 1 + (series_ohm + source_ohm) / input_ohm
    slope = cross_f * (series_ohm + 4 * source_ohm + series_ohm * source_ohm / input_ohm)
    return (1 - s * series_ohm * cross_f) / (constant + s * slope)


def lattice_delay_ns(frequency, series_ohm, cross_f, source_ohm, input_ohm):
    """Group delay of lattice_response, the zero's share and the pole's share."""
    omega = 2 * math.pi * frequency
    constant = 1 + (series_ohm + source_ohm) / input_ohm
    pole = cross_f * (series_ohm + 4 * source_ohm + series_ohm * source_ohm / input_ohm) / constant
    zero = series_ohm * cross_f
    return (zero / (1 + (omega * zero) ** 2) + pole / (1 + (omega * pole) ** 2)) * 1e9


def lattice_values(parameter_file=PARAMETERS):
    values = parameters(LATTICE) | parameters(parameter_file)
    return values["lattice_ohm"], values["lattice_f"], values["source_ohm"], values["input_ohm"]


# decks

@pytest.mark.parametrize("bench", BENCHES)
def test_a_deck_starts_with_a_title_and_defines_no_bench_parameter(bench):
    # signoff includes the parameter file before the deck, and a deck's own
    # definition would win because ngspice takes the last one
    text = bench_text(bench)
    title = text.split("\n", 1)[0]
    assert title.strip() and title[0] not in "*.+"
    assert not re.search(r"(?im)^\s*\.param", text)
    known = set(parameters(PARAMETERS))
    assert set(re.findall(r"{(\w+)", text)) <= known | {"vdd"}
    assert not set(re.findall(r"(?im)^\.csparam (\w+)", text)) & known
    assert ("{vdd}" in text) == (bench in STAGE_BENCHES)


def test_the_stage_benches_hold_the_dac_at_code_8():
    for bench in STAGE_BENCHES:
        assert drives(bench_text(bench)) == CODE_8


def test_the_stage_benches_share_the_state_and_its_check():
    # the noise bench saves every vector, so only the others share .save
    def part(text, start):
        return re.search(rf"(?m)^{re.escape(start)}.*\n(\+.*\n|  .*\n|end\n)*", text)[0]
    texts = [bench_text(bench) for bench in STAGE_BENCHES]
    for start in ["xdut", ".nodeset", "op", "foreach", "wrdata operating_point.txt"]:
        assert len({part(text, start) for text in texts}) == 1
    assert part(texts[0], ".save") == part(texts[2], ".save")


def test_a_deck_without_the_lattice_parameters_fails(tmp_path):
    partial = tmp_path / "benches.spice"
    partial.write_text(PARAMETERS.read_text().replace("input_ohm=4000 ", ""))
    title, body = bench_text("lattice_delay").split("\n", 1)
    (tmp_path / ".spiceinit").write_text(SPICE_INIT)
    (tmp_path / "deck.sp").write_text(f"{title}\n.include {HEADER}\n.include {partial}\n.include {LATTICE}\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert "Undefined parameter [input_ohm]" in done.stdout + done.stderr
    assert not (tmp_path / "delay.txt").exists()


# benches on the stand-ins

def test_stand_in_response_is_the_lattice_times_the_biquad(runs):
    values, series, f0, q = biquad_stand_in(FILTER, PARAMETERS)
    series_ohm, cross_f, source_ohm, _ = lattice_values()

    def hand(frequency):
        lattice = lattice_response(frequency, series_ohm, cross_f, source_ohm, values["rinput"])
        return lattice * values["rfeedback"] / values["rinput"] * second_order(frequency, 1.0, f0, q)

    frequency, (gain,) = figures.read_response(runs["ac"] / "ac.txt", ["gain"])
    band = frequency <= 100e6
    assert numpy.abs(gain[band] / hand(frequency[band]) - 1).max() < 1e-3
    measured = dict((name, float(value)) for name, value in figures.ac_figures(runs["ac"]))
    assert measured["code_ok"] == 1
    assert measured["dc_gain"] == pytest.approx(values["rfeedback"] / series, rel=1e-4)
    assert measured["f3db_mhz"] == pytest.approx(10 ** hand_f3db(hand) / 1e6, rel=1e-3)


def test_stand_in_lattice_delay_inside_the_stage(runs):
    measured = dict(figures.ac_figures(runs["ac"]))
    residue_hz = parameters(PARAMETERS)["residue_mhz"] * 1e6
    assert measured["lattice_delay_dc_ns"] == pytest.approx(lattice_delay_ns(1e3, *lattice_values()), rel=1e-4)
    assert measured["lattice_delay_ns"] == pytest.approx(lattice_delay_ns(residue_hz, *lattice_values()), rel=1e-4)
    target_ns = parameters(PARAMETERS)["delay_target_ns"]
    lead_ns = measured["input_delay_ns"] - measured["unit_delay_ns"]
    assert measured["delay_error_ns"] == pytest.approx(lead_ns - target_ns, abs=1e-9)
    # the stand-in's R_in and R_u are plain resistors, so the filter's delay
    # cancels and the lead is the lattice's own delay into R_in
    assert lead_ns == pytest.approx(lattice_delay_ns(residue_hz, *lattice_values()), rel=1e-3)


def test_stand_in_cancels_the_input_at_code_8(runs):
    # R_u is 32 times the series arm. KLU leaves about 26 uV at the output of
    # the stand-in's ideal op-amps, which sparse solves to zero.
    assert abs(dict(figures.ac_figures(runs["ac"]))["dc_output_mv"]) < 0.1


def test_stand_in_noise_at_1_khz_is_that_of_its_resistors(runs):
    values, series, f0, q = biquad_stand_in(FILTER, PARAMETERS)
    table = read_columns(runs["noise"] / "noise.txt", ["frequency", "inoise_spectrum"])
    assert table[0, 1] == pytest.approx(biquad_noise_density(values, series), rel=0.01)


def test_stand_in_distortion_is_the_floor_of_the_method(runs):
    assert dict(figures.thd_figures(runs["thd"]))["thd_dbc"] < -120


def test_lattice_gain_and_delay_match_the_hand_formula(runs):
    series_ohm, cross_f, source_ohm, input_ohm = lattice_values()
    values = parameters(PARAMETERS)
    measured = dict(figures.lattice_figures(runs["lattice_delay"]))
    assert measured["dc_gain"] == pytest.approx(input_ohm / (source_ohm + series_ohm + input_ohm), rel=1e-6)
    assert measured["delay_dc_ns"] == pytest.approx(lattice_delay_ns(1e3, *lattice_values()), rel=1e-4)
    hand = lattice_delay_ns(values["residue_mhz"] * 1e6, *lattice_values())
    assert measured["delay_ns"] == pytest.approx(hand, rel=1e-4)
    assert measured["delay_error_ns"] == pytest.approx(measured["delay_ns"] - values["lattice_alone_ns"], abs=1e-9)


def test_lattice_without_a_source_resistance_has_the_delay_of_the_architecture(tmp_path):
    shorted = tmp_path / "benches.spice"
    shorted.write_text(PARAMETERS.read_text().replace("source_ohm=50", "source_ohm=0"))
    run_bench(tmp_path / "run", "lattice_delay", shorted)
    series_ohm, cross_f, _, input_ohm = lattice_values()
    measured = dict(figures.lattice_figures(tmp_path / "run"))
    assert measured["dc_gain"] == pytest.approx(1 / (1 + series_ohm / input_ohm), rel=1e-6)
    hand = series_ohm * cross_f * (1 + 1 / (1 + series_ohm / input_ohm)) * 1e9
    assert measured["delay_dc_ns"] == pytest.approx(hand, rel=1e-4)


@pytest.mark.parametrize("residue_mhz", [2.3, 43.3, 200])
def test_group_delay_of_a_known_all_pass(tmp_path, residue_mhz):
    # An unloaded lattice from an ideal source is (1 - sRC) / (1 + sRC), whose
    # group delay is 2 RC / (1 + (wRC)^2). RC = 3.675 ns puts 43.3 MHz at wRC = 1.
    resistance, capacitance = 1e3, 3.675e-12
    text = bench_text("lattice_delay")
    csparams = "".join(re.findall(r"(?m)^\.csparam .*\n", text))
    control = text[text.index(".control"):text.index(".endc")]
    run_ngspice(tmp_path, f"""first-order all-pass lattice
.param residue_mhz={residue_mhz} delay_target_ns=7.35 lattice_alone_ns=9.6
vsource differential 0 dc 0 ac 1
esourcep inp 0 differential 0 0.5
esourcen inn 0 differential 0 -0.5
rseriesp inp outp {resistance}
rseriesn inn outn {resistance}
ccrossp inp outn {capacitance}
ccrossn inn outp {capacitance}
{csparams}{control}.endc
.end
""")
    product = resistance * capacitance
    omega = 2 * math.pi * residue_mhz * 1e6
    measured = dict(figures.lattice_figures(tmp_path))
    assert measured["dc_gain"] == pytest.approx(1.0, rel=1e-9)
    assert measured["delay_dc_ns"] == pytest.approx(2 * product * 1e9, rel=1e-6)
    assert measured["delay_ns"] == pytest.approx(2 * product / (1 + (omega * product) ** 2) * 1e9, rel=2e-4)


# the post

@pytest.mark.parametrize("bench", BENCHES)
def test_the_post_prints_each_figure(runs, capsys, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs[bench]))
    assert figures.main([bench]) == 0
    captured = capsys.readouterr()
    found = printed(captured.out)
    assert [name for name, _ in found] == FIGURES[bench]
    assert all(math.isfinite(float(value)) for _, value in found)
    assert captured.err == ""


@pytest.mark.parametrize("arguments", [[], ["stage"], ["filter_ac"], ["ac", "a", "b"]])
def test_the_post_refuses_a_wrong_call(capsys, arguments):
    assert figures.main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "usage" in captured.err


def test_the_post_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["ac"]) == 2
    assert capsys.readouterr().out == ""


# code 8 at the operating point

def point_values(code=8, references=(1.4, 0.4)):
    high, low = references
    values = {"output": 1e-4, "referencep": high, "referencen": low}
    for k in range(1, figures.UNITS + 1):
        values[f"up{k}"] = high if k <= code else low
        values[f"un{k}"] = low if k <= code else high
    return values


def write_point(folder, values):
    names = figures.POINT_NAMES
    write_wrdata(folder / "operating_point.txt", ["v(vdd)", *names], [[1.8]] + [[values[name]] for name in names])


def figures_with_point(runs, capsys, tmp_path, bench, values):
    for name in FILES[bench][1:]:
        shutil.copy(runs[bench] / name, tmp_path)
    write_point(tmp_path, values)
    return post(capsys, bench, tmp_path)


@pytest.mark.parametrize("bench", STAGE_BENCHES)
def test_every_unit_at_its_reference_gives_every_figure(runs, capsys, tmp_path, bench):
    code, found, error = figures_with_point(runs, capsys, tmp_path, bench, point_values())
    assert code == 0 and error == ""
    assert [name for name, _ in found] == FIGURES[bench] and found[0] == ("code_ok", "1")


def test_units_that_follow_moved_references_hold_the_code(runs, capsys, tmp_path):
    code, found, _ = figures_with_point(runs, capsys, tmp_path, "ac", point_values(references=(1.31, 0.47)))
    assert code == 0 and found[0] == ("code_ok", "1")


@pytest.mark.parametrize("bench", STAGE_BENCHES)
@pytest.mark.parametrize("unit, shift", [("up3", 0.025), ("up12", -0.025), ("un8", -0.025), ("un9", 0.025)])
def test_one_unit_25_mv_off_gives_code_ok_0_alone(capsys, tmp_path, bench, unit, shift):
    values = point_values()
    values[unit] += shift
    write_point(tmp_path, values)
    code, found, error = post(capsys, bench, tmp_path)
    assert code == 0 and found == [("code_ok", "0")]
    assert f"{unit} is at" in error and f"{1e3 * shift:+.1f} mV" in error


@pytest.mark.parametrize("values", [
    point_values(code=7),
    point_values(code=9),
    point_values(code=0),
    point_values(code=15),
    {name: 0.9 for name in point_values()} | {"referencep": 1.4, "referencen": 0.4},
    point_values() | {f"un{k}": 1.4 for k in range(1, 16)},
], ids=["code_7", "code_9", "code_0", "code_15", "metastable", "un_all_high"])
def test_units_at_another_code_give_code_ok_0_alone(capsys, tmp_path, values):
    write_point(tmp_path, values)
    code, found, error = post(capsys, "ac", tmp_path)
    assert code == 0 and found == [("code_ok", "0")] and "code 8 not held" in error


@pytest.mark.parametrize("unit", ["up1", "up8", "up9", "up15", "un1", "un8", "un9", "un15"])
@pytest.mark.parametrize("shift, held", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_a_unit_either_side_of_20_mv(unit, shift, held):
    values = point_values()
    values[unit] += shift
    assert (figures.unit_faults(values) == []) == held


def test_a_stand_in_at_code_9_gives_code_ok_0(tmp_path, capsys):
    nine = "high " * 9 + "low " * 6 + "low " * 9 + "high " * 6
    text = re.sub(r"(?m)^(xdut .*)\n\+ .*\n\+ .*\n", lambda _: "xdut vdd vss inp inn vrefp vrefn vcm ibias outp outn\n+ "
                  + nine.strip() + "\n", bench_text("ac"))
    assert drives(text) == nine
    run_bench(tmp_path, "ac", text=text)
    code, found, error = post(capsys, "ac", tmp_path)
    assert code == 0 and found == [("code_ok", "0")]
    assert "up9 is at 1.4000 V, +1000.0 mV from vrefn" in error and "un9 is at 0.4000 V" in error


# group delay of a three-point sweep

def write_sweep(path, frequency, response):
    response = numpy.asarray(response)
    return write_wrdata(path, ["frequency", "lattice", "lattice"], [frequency, response.real, response.imag])


def sweep(centre, half_width=0.01):
    return centre * numpy.array([1 - half_width, 1, 1 + half_width])


@pytest.mark.parametrize("delay, sign", [(7.35e-9, 1), (1e-6, 1), (7.35e-9, -1)])
def test_a_pure_delay_reads_exactly(tmp_path, delay, sign):
    frequency = sweep(2.3e6)
    path = write_sweep(tmp_path / "delay.txt", frequency, sign * 0.9 * numpy.exp(-2j * math.pi * frequency * delay))
    assert figures.group_delay_ns(path) == pytest.approx(delay * 1e9, rel=1e-7)


def test_a_phase_advance_reads_a_negative_delay(tmp_path):
    frequency = sweep(2.3e6)
    path = write_sweep(tmp_path / "delay.txt", frequency, numpy.exp(2j * math.pi * frequency * 5e-9))
    assert figures.group_delay_ns(path) == pytest.approx(-5.0, rel=1e-7)


@pytest.mark.parametrize("frequency, words", [
    (sweep(2e3), "centred on"),
    (sweep(1e3) * [1, 1, 1.001], "not an even sweep"),
    (sweep(1e3, 0.06), "not an even sweep"),
    (sweep(1e3)[:2], "a sweep of three"),
    (numpy.linspace(990, 1010, 5), "a sweep of three"),
])
def test_a_wrong_delay_sweep_fails(tmp_path, frequency, words):
    path = write_sweep(tmp_path / "delay_dc.txt", frequency, numpy.exp(-2j * math.pi * frequency * 7e-9))
    with pytest.raises(figures.FigureError, match=words):
        figures.group_delay_ns(path, figures.DC_FREQUENCY)


def test_a_phase_that_turns_too_far_between_points_fails(tmp_path):
    frequency = sweep(2.3e6)
    path = write_sweep(tmp_path / "delay.txt", frequency, numpy.exp(-2j * math.pi * frequency * 20e-6))
    with pytest.raises(figures.FigureError, match="too far"):
        figures.group_delay_ns(path)


def test_a_zero_response_fails(tmp_path):
    path = write_sweep(tmp_path / "delay.txt", sweep(2.3e6), [1, 0, 1])
    with pytest.raises(figures.FigureError, match="zero"):
        figures.group_delay_ns(path)


# damaged bench output

@pytest.mark.parametrize("bench, name", [(bench, name) for bench in BENCHES for name in FILES[bench]])
@pytest.mark.parametrize("kind", DAMAGE)
def test_damaged_output_fails(runs, tmp_path, capsys, bench, name, kind):
    for other in FILES[bench]:
        if other != name:
            shutil.copy(runs[bench] / other, tmp_path)
    if kind != "missing":
        (tmp_path / name).write_text(damage((runs[bench] / name).read_text(), kind))
    assert figures.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and f"stage_figures {bench}: " in captured.err


@pytest.mark.parametrize("bench", BENCHES)
def test_undamaged_output_passes(runs, tmp_path, capsys, bench):
    for name in FILES[bench]:
        shutil.copy(runs[bench] / name, tmp_path)
    assert figures.main([bench, str(tmp_path)]) == 0
    assert capsys.readouterr().err == ""
