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
CASES = ROOT / "tests" / "cases" / "filter"
HEADER = ROOT / "tests" / "cases" / "benches" / "header.spice"
STAND_IN = CASES / "residue_filter.spice"
PARAMETERS = CASES / "benches.spice"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import filter_figures as figures  # noqa: E402
from spice_cases import (BOLTZMANN, DAMAGE, KELVIN, SPICE_INIT, biquad_noise_density, biquad_stand_in,  # noqa: E402
                         damage, hand_f3db, parameters, run_ngspice, second_order, write_wrdata)

BENCHES = ["filter_ac", "filter_noise", "filter_thd", "filter_offset"]
SWEEP = numpy.logspace(3, 9, 601)


def bench_text(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def run_bench(folder, bench, includes=(PARAMETERS, STAND_IN)):
    """A bench on the stand-in, with the parameter file before it as signoff includes it."""
    title, body = bench_text(bench).split("\n", 1)
    lines = "".join(f".include {path}\n" for path in (HEADER, *includes))
    run_ngspice(folder, f"{title}\n{lines}{body}")
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {bench: run_bench(tmp_path_factory.mktemp(bench), bench) for bench in BENCHES}


def stand_in():
    return biquad_stand_in(STAND_IN, PARAMETERS)


def hand_peaking_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) if q > 1 / math.sqrt(2) else 0.0


def q_for_peaking(decibels):
    return brentq(lambda q: hand_peaking_db(q) - decibels, 0.7072, 5.0, xtol=1e-14)


# decks

@pytest.mark.parametrize("bench", BENCHES)
def test_a_deck_starts_with_a_title_and_defines_no_bench_parameter(bench):
    # signoff includes the parameter file before the deck, and a deck's own
    # definition would win because ngspice takes the last one
    text = bench_text(bench)
    title = text.split("\n", 1)[0]
    assert title.strip() and title[0] not in "*.+"
    assert not re.search(r"(?im)^\s*\.param", text)
    used = set(re.findall(r"{(\w+)", text))
    assert used <= set(parameters(PARAMETERS)) | {"vdd"}
    assert "vdd" in used


def test_a_deck_without_the_parameter_file_fails(tmp_path):
    title, body = bench_text("filter_offset").split("\n", 1)
    (tmp_path / ".spiceinit").write_text(SPICE_INIT)
    (tmp_path / "deck.sp").write_text(f"{title}\n.include {HEADER}\n.include {STAND_IN}\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert "Undefined parameter [dac_unit_ohm]" in done.stdout + done.stderr
    assert not (tmp_path / "filter_offset.txt").exists()


# benches on the stand-in

def test_stand_in_gain_and_bandwidth_match_the_hand_calculation(runs):
    values, series, f0, q = stand_in()
    measured = figures.ac_figures(runs["filter_ac"])
    assert measured["dc_gain"] == pytest.approx(values["rfeedback"] / series, rel=0.01)
    hand = hand_f3db(lambda frequency: second_order(frequency, 1.0, f0, q))
    assert measured["f3db_mhz"] == pytest.approx(10**hand / 1e6, rel=0.01)
    assert measured["peaking_db"] == pytest.approx(hand_peaking_db(q), abs=0.01)


def test_stand_in_response_follows_the_biquad(runs):
    values, series, f0, q = stand_in()
    frequency, (gain,) = figures.read_response(runs["filter_ac"] / "filter_ac.txt", ["gain"])
    hand = second_order(frequency, values["rfeedback"] / series, f0, q)
    band = frequency <= 100e6
    assert numpy.abs(gain[band] / hand[band] - 1).max() < 0.01


def test_stand_in_cancels_the_input_at_code_8(runs):
    # R_u is 32 times the series arm, so the DAC at code 8 takes away +LSB/2 exactly
    assert abs(figures.offset_mv(runs["filter_offset"] / "filter_offset.txt")) < 1e-6


def test_stand_in_noise_at_1_khz_is_that_of_its_resistors(runs):
    values, series, f0, q = stand_in()
    table = figures.read_columns(runs["filter_noise"] / "filter_noise.txt", ["frequency", "inoise_spectrum"])
    assert table[0, 1] == pytest.approx(biquad_noise_density(values, series), rel=0.01)


def test_stand_in_distortion_is_the_floor_of_the_method(runs):
    assert figures.thd_dbc(runs["filter_thd"] / "filter_thd.txt") < -120


@pytest.mark.parametrize("bench, names", [
    ("filter_ac", ["dc_gain", "f3db_mhz", "peaking_db"]),
    ("filter_noise", ["input_uvrms"]),
    ("filter_thd", ["thd_dbc"]),
    ("filter_offset", ["offset_mv"]),
])
def test_the_post_prints_each_figure(runs, capsys, monkeypatch, bench, names):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs[bench]))
    assert figures.main([bench]) == 0
    printed = re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)
    assert [name for name, _ in printed] == names
    assert all(math.isfinite(float(value)) for _, value in printed)


@pytest.mark.parametrize("arguments", [[], ["filter_residue"], ["filter_ac", "a", "b"]])
def test_the_post_refuses_a_wrong_call(capsys, arguments):
    assert figures.main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "usage" in captured.err


def test_the_post_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["filter_ac"]) == 2
    assert capsys.readouterr().out == ""


# response of a known second-order low-pass

@pytest.mark.parametrize("q", [0.5, 1 / math.sqrt(2), 1.0, 2.0, q_for_peaking(0.49), q_for_peaking(0.51)])
def test_second_order_figures(q):
    function = lambda frequency: second_order(frequency, 8.0, 10e6, q)  # noqa: E731
    measured = figures.response_figures(SWEEP, function(SWEEP))
    assert measured["dc_gain"] == pytest.approx(8.0, rel=1e-6)
    assert measured["f3db_mhz"] == pytest.approx(10 ** hand_f3db(function) / 1e6, rel=1e-3)
    assert measured["peaking_db"] == pytest.approx(hand_peaking_db(q), abs=2e-3)


@pytest.mark.parametrize("decibels, above", [(0.49, False), (0.51, True)])
def test_peaking_either_side_of_half_a_decibel(decibels, above):
    response = second_order(SWEEP, 8.0, 10e6, q_for_peaking(decibels))
    assert (figures.response_figures(SWEEP, response)["peaking_db"] > 0.5) == above


def test_a_flat_response_has_no_peaking():
    assert figures.response_figures(SWEEP, second_order(SWEEP, 8.0, 10e6, 0.5))["peaking_db"] == 0.0


def test_an_inverted_output_reads_a_negative_gain():
    assert figures.response_figures(SWEEP, -second_order(SWEEP, 8.0, 10e6, 0.7))["dc_gain"] == pytest.approx(-8.0)


def shaped(first_db, second_db):
    """A response with a peak at 3.16 MHz, a fall through -3 dB near 7 MHz and a second peak at 31.6 MHz."""
    decibels = numpy.interp(numpy.log10(SWEEP), [3, 6.5, 7, 7.5, 8, 9], [0, first_db, -6, second_db, -20, -60])
    return 8.0 * 10 ** (decibels / 20)


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_the_largest_peak_and_the_first_fall_are_taken(first, second):
    measured = figures.response_figures(SWEEP, shaped(first, second))
    assert measured["peaking_db"] == pytest.approx(max(first, second), abs=1e-9)
    limit = -10 * math.log10(2)
    assert measured["f3db_mhz"] == pytest.approx(10 ** (6.5 + 0.5 * (first - limit) / (first + 6)) / 1e6, rel=1e-9)


def test_a_response_that_never_falls_3_db_fails():
    with pytest.raises(figures.FigureError, match="never falls"):
        figures.response_figures(SWEEP, second_order(SWEEP, 8.0, 10e9, 0.7))


def test_a_zero_magnitude_fails():
    response = second_order(SWEEP, 8.0, 10e6, 0.7)
    response[300] = 0
    with pytest.raises(figures.FigureError, match="zero"):
        figures.response_figures(SWEEP, response)


def test_a_sweep_that_stops_early_fails(tmp_path):
    response = second_order(SWEEP, 8.0, 10e6, 0.7)[:400]
    write_wrdata(tmp_path / "filter_ac.txt", ["frequency", "gain", "gain"], [SWEEP[:400], response.real, response.imag])
    with pytest.raises(figures.FigureError, match="sweep runs from"):
        figures.ac_figures(tmp_path)


# distortion of a known waveform

def tone(amplitudes, start=1e-6, stop=4e-6, step=2e-9):
    """Time and output on an even grid from start to stop, both included as linearize gives them."""
    time = start + step * numpy.arange(round((stop - start) / step) + 1)
    output = 31.25e-3 + sum(amplitude * numpy.sin(2 * math.pi * harmonic * 1e6 * time + 0.3 * harmonic)
                            for harmonic, amplitude in amplitudes.items())
    return time, output


def thd_of(tmp_path, amplitudes, **grid):
    return figures.thd_dbc(write_wrdata(tmp_path / "filter_thd.txt", ["time", "output"], tone(amplitudes, **grid)))


@pytest.mark.parametrize("second, third", [(1e-3, 3e-5), (3e-5, 1e-3)])
def test_two_harmonics_in_either_order(tmp_path, second, third):
    expected = 20 * math.log10(math.hypot(second, third) / 0.5)
    assert thd_of(tmp_path, {1: 0.5, 2: second, 3: third}) == pytest.approx(expected, abs=1e-4)


def test_the_ninth_harmonic_counts_and_the_tenth_does_not(tmp_path):
    assert thd_of(tmp_path, {1: 0.5, 9: 1e-3, 10: 1e-2}) == pytest.approx(20 * math.log10(2e-3), abs=1e-4)


def test_a_longer_record_takes_its_last_whole_periods(tmp_path):
    assert thd_of(tmp_path, {1: 0.5, 2: 1e-3}, start=0.7e-6) == pytest.approx(20 * math.log10(2e-3), abs=1e-4)


@pytest.mark.parametrize("grid, words", [
    ({"start": 1.2e-6}, "expected at least 3"),
    ({"step": 7e-9}, "does not divide"),
    ({"step": 62.5e-9}, "too few"),
])
def test_a_short_or_coarse_record_fails(tmp_path, grid, words):
    with pytest.raises(figures.FigureError, match=words):
        thd_of(tmp_path, {1: 0.5, 2: 1e-3}, **grid)


def test_an_uneven_grid_fails(tmp_path):
    time, output = tone({1: 0.5, 2: 1e-3})
    time[700] += 0.5e-9
    with pytest.raises(figures.FigureError, match="even rising grid"):
        figures.thd_dbc(write_wrdata(tmp_path / "filter_thd.txt", ["time", "output"], [time, output]))


def test_a_waveform_without_a_fundamental_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no fundamental"):
        thd_of(tmp_path, {2: 1e-3})


@pytest.mark.parametrize("second, third", [(0.02, 0.004), (0.001, 0.08)])
def test_distortion_of_a_polynomial_agrees_with_ngspice_fourier(tmp_path, second, third):
    # x + a2 x^2 + a3 x^3 of x = X sin gives X + 3/4 a3 X^3, a2 X^2 / 2 and a3 X^3 / 4
    amplitude = 0.5
    harmonics = [amplitude + 0.75 * third * amplitude**3, second * amplitude**2 / 2, third * amplitude**3 / 4]
    expected = 20 * math.log10(math.hypot(*harmonics[1:]) / harmonics[0])
    transient = re.search(r"(?m)^tran .*$", bench_text("filter_thd"))[0]
    printed = run_ngspice(tmp_path, f"""polynomial distortion of a 1 MHz sine
vinput x 0 dc 0 sin(0 {amplitude} 1meg)
bpolynomial y 0 v = v(x) + {second} * v(x) * v(x) + {third} * v(x) * v(x) * v(x)
rload y 0 1k
.control
set wr_singlescale
set wr_vecnames
{transient}
fourier 1meg v(y)
print thd11
linearize
let output = v(y)
wrdata filter_thd.txt output
.endc
.end
""")
    fourier = 20 * math.log10(float(re.search(r"(?m)^thd11 = (\S+)", printed)[1]) / 100)
    assert figures.thd_dbc(tmp_path / "filter_thd.txt") == pytest.approx(expected, abs=0.01)
    assert fourier == pytest.approx(expected, abs=0.05)


# noise of a plain resistor

def test_a_white_density_integrates_to_4ktr(tmp_path):
    frequency = numpy.logspace(3, 7, 401)
    density = numpy.full(len(frequency), math.sqrt(4 * BOLTZMANN * KELVIN * 4e3))
    path = write_wrdata(tmp_path / "filter_noise.txt", ["frequency", "inoise_spectrum"], [frequency, density])
    assert figures.input_uvrms(path) == pytest.approx(math.sqrt(4 * BOLTZMANN * KELVIN * 4e3 * (1e7 - 1e3)) * 1e6, rel=1e-9)


def test_a_resistor_divider_gives_its_hand_noise(tmp_path):
    # a noiseless 50 ohm source, 4 kohm on top and 4 kohm below, referred to the source
    sweep = re.search(r"(?m)^noise .* vsource (.*)$", bench_text("filter_noise"))[1]
    source, top, bottom = 50.0, 4e3, 4e3
    printed = run_ngspice(tmp_path, f"""resistor divider noise
vsource input 0 dc 0 ac 1
rsource input middle {source} noisy=0
rtop middle output {top}
rbottom output 0 {bottom}
.options sparse
.control
set wr_singlescale
set wr_vecnames
noise v(output) vsource {sweep}
setplot noise1
wrdata filter_noise.txt inoise_spectrum
setplot noise2
print inoise_total
.endc
.end
""")
    density = 4 * BOLTZMANN * KELVIN * (top + (source + top) ** 2 / bottom)
    hand = math.sqrt(density * (1e7 - 1e3)) * 1e6
    measured = figures.input_uvrms(tmp_path / "filter_noise.txt")
    assert measured == pytest.approx(hand, rel=1e-3)
    assert measured == pytest.approx(float(re.search(r"(?m)^inoise_total = (\S+)", printed)[1]) * 1e6, rel=1e-3)


def test_a_negative_density_fails(tmp_path):
    frequency = numpy.logspace(3, 7, 401)
    density = numpy.full(len(frequency), 1e-8)
    density[10] = -1e-8
    path = write_wrdata(tmp_path / "filter_noise.txt", ["frequency", "inoise_spectrum"], [frequency, density])
    with pytest.raises(figures.FigureError, match="negative"):
        figures.input_uvrms(path)


def test_a_noise_sweep_that_stops_early_fails(tmp_path):
    frequency = numpy.logspace(3, 6, 301)
    path = write_wrdata(tmp_path / "filter_noise.txt", ["frequency", "inoise_spectrum"], [frequency, 1e-8 + 0 * frequency])
    with pytest.raises(figures.FigureError, match="sweep runs from"):
        figures.input_uvrms(path)


# offset

def test_an_offset_is_read_in_millivolts(tmp_path):
    path = write_wrdata(tmp_path / "filter_offset.txt", ["v(vdd)", "output"], [[1.8], [-2.5e-3]])
    assert figures.offset_mv(path) == pytest.approx(-2.5)


def test_an_offset_of_two_rows_fails(tmp_path):
    path = write_wrdata(tmp_path / "filter_offset.txt", ["v(vdd)", "output"], [[1.8, 1.8], [1e-3, 2e-3]])
    with pytest.raises(figures.FigureError, match="2 rows"):
        figures.offset_mv(path)


# damaged bench output

@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("kind", DAMAGE)
def test_damaged_output_fails(runs, tmp_path, capsys, bench, kind):
    name = f"{bench}.txt"
    if kind != "missing":
        (tmp_path / name).write_text(damage((runs[bench] / name).read_text(), kind))
    assert figures.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and f"filter_figures {bench}: " in captured.err


@pytest.mark.parametrize("bench", BENCHES)
def test_undamaged_output_passes(runs, tmp_path, capsys, bench):
    shutil.copy(runs[bench] / f"{bench}.txt", tmp_path)
    assert figures.main([bench, str(tmp_path)]) == 0
    assert capsys.readouterr().err == ""
