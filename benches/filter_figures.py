import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from opamp_figures import FigureError, magnitude_db, post, read_columns, read_response  # noqa: E402

DC_FREQUENCY = 1e3
AC_SWEEP = (1e3, 1e9)
NOISE_BAND = (1e3, 10e6)
THD_FREQUENCY = 1e6
THD_HARMONICS = 9
THD_PERIODS = 3
SMALLEST_FUNDAMENTAL = 1e-6
HALF_POWER = 1.0 / math.sqrt(2.0)
# relative tolerance on the ends of a sweep and on the steps of a time grid, far
# above the rounding of ten printed digits and far below one step
TOLERANCE = 1e-4


def check_whole(path):
    """Fail on a file whose last line has no end, because a cut inside a number can still leave a number."""
    if not Path(path).read_bytes().endswith(b"\n"):
        raise FigureError(f"{path}: the last line has no end, so the file was cut short")


def check_sweep(path, frequency, band):
    """Fail unless the sweep runs from band[0] to band[1], so that a run cut short never gives a figure."""
    low, high = band
    if abs(frequency[0] / low - 1.0) > TOLERANCE or abs(frequency[-1] / high - 1.0) > TOLERANCE:
        raise FigureError(f"{path}: the sweep runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz,"
                          f" expected {low:g} Hz to {high:g} Hz")


def response_figures(frequency, response):
    """DC gain, -3 dB frequency in MHz and peaking in dB of a low-pass response, relative to its value at 1 kHz.

    The DC gain takes the sign of the real part at 1 kHz, so an inverted output reads as a
    negative gain. The -3 dB point is the first fall of the magnitude through 1/sqrt(2) of the
    1 kHz value, interpolated in dB against log frequency. The peaking is the largest
    magnitude of the sweep over the 1 kHz value in dB, and 0 where none is larger.
    """
    magnitude = numpy.abs(response)
    if not numpy.all(magnitude > 0):
        raise FigureError("the magnitude is zero at some frequency")
    reference_db = magnitude_db(frequency, response, DC_FREQUENCY)
    reference = 10.0 ** (reference_db / 20.0)
    real = float(numpy.interp(math.log10(DC_FREQUENCY), numpy.log10(frequency), response.real))
    decibels = 20.0 * numpy.log10(magnitude) - reference_db
    limit = 20.0 * math.log10(HALF_POWER)
    above = frequency > DC_FREQUENCY
    falls = numpy.nonzero(above[1:] & (decibels[:-1] >= limit) & (decibels[1:] < limit))[0]
    if not len(falls):
        raise FigureError(f"the magnitude never falls 3 dB below its 1 kHz value up to {frequency[-1]:g} Hz")
    k = falls[0]
    logs = numpy.log10(frequency[k:k + 2])
    share = (decibels[k] - limit) / (decibels[k] - decibels[k + 1])
    corner = 10.0 ** (logs[0] + share * (logs[1] - logs[0]))
    return {
        "dc_gain": math.copysign(reference, real),
        "f3db_mhz": float(corner) / 1e6,
        "peaking_db": max(0.0, float(decibels.max())),
    }


def low_pass_figures(path):
    """The figures of response_figures from a file of the differential gain over the whole AC sweep."""
    frequency, (gain,) = read_response(path, ["gain"])
    check_whole(path)
    check_sweep(path, frequency, AC_SWEEP)
    return response_figures(frequency, gain)


def ac_figures(folder):
    return low_pass_figures(Path(folder) / "filter_ac.txt")


def input_uvrms(path):
    """Input-referred noise in uVrms, the input noise density squared and integrated over the band."""
    table = read_columns(path, ["frequency", "inoise_spectrum"])
    check_whole(path)
    frequency, density = table[:, 0], table[:, 1]
    if len(frequency) < 2 or not numpy.all(numpy.diff(frequency) > 0):
        raise FigureError(f"{path}: the frequencies are not a rising sweep")
    check_sweep(path, frequency, NOISE_BAND)
    if numpy.any(density < 0):
        raise FigureError(f"{path}: a negative noise density")
    power = density ** 2
    return math.sqrt(float(numpy.sum(numpy.diff(frequency) * (power[1:] + power[:-1]) / 2.0))) * 1e6


def thd_dbc(path, fundamental=THD_FREQUENCY, harmonics=THD_HARMONICS, periods=THD_PERIODS):
    """Total harmonic distortion of harmonics 2 to harmonics in dBc, from a DFT of the last whole periods.

    The file holds the differential output on an even time grid. The DFT takes every whole
    period of the fundamental that the grid holds, at least periods of them, so each harmonic
    falls exactly on a bin and no window is needed.
    """
    table = read_columns(path, ["time", "output"])
    check_whole(path)
    time, output = table[:, 0], table[:, 1]
    if len(time) < 2:
        raise FigureError(f"{path}: {len(time)} time point")
    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or numpy.abs(steps - step).max() > TOLERANCE * step:
        raise FigureError(f"{path}: the time points are not an even rising grid")
    held = math.floor((time[-1] - time[0]) * fundamental + TOLERANCE)
    if held < periods:
        raise FigureError(f"{path}: {(time[-1] - time[0]) * fundamental:.4g} periods of {fundamental:g} Hz,"
                          f" expected at least {periods}")
    samples = held / (fundamental * step)
    if abs(samples - round(samples)) > TOLERANCE * samples:
        raise FigureError(f"{path}: a time step of {step:g} s does not divide the period of {fundamental:g} Hz")
    samples = round(samples)
    if samples <= 2 * harmonics * held:
        raise FigureError(f"{path}: {samples // held} points a period are too few for {harmonics} harmonics")
    spectrum = numpy.abs(numpy.fft.rfft(output[-samples:])) * 2.0 / samples
    amplitudes = spectrum[held * numpy.arange(1, harmonics + 1)]
    if not amplitudes[0] >= SMALLEST_FUNDAMENTAL:
        raise FigureError(f"{path}: no fundamental at {fundamental:g} Hz ({amplitudes[0]:.3g} V)")
    distortion = math.sqrt(float(numpy.sum(amplitudes[1:] ** 2))) / amplitudes[0]
    if not distortion > 0:
        raise FigureError(f"{path}: no harmonic at all, which no simulated output gives")
    return 20.0 * math.log10(distortion)


def operating_point(path, names):
    """The named values of a file written at the operating point, whose one row follows the scale."""
    table = read_columns(path, [None, *names])
    check_whole(path)
    if len(table) != 1:
        raise FigureError(f"{path}: {len(table)} rows, expected the operating point alone")
    return {name: float(value) for name, value in zip(names, table[0, 1:])}


def offset_mv(path):
    """The differential output at the operating point in mV."""
    return operating_point(path, ["output"])["output"] * 1e3


BENCHES = {
    "filter_ac": lambda folder: ac_figures(folder).items(),
    "filter_noise": lambda folder: [("input_uvrms", input_uvrms(Path(folder) / "filter_noise.txt"))],
    "filter_thd": lambda folder: [("thd_dbc", thd_dbc(Path(folder) / "filter_thd.txt"))],
    "filter_offset": lambda folder: [("offset_mv", offset_mv(Path(folder) / "filter_offset.txt"))],
}


def main(arguments):
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(f"usage: filter_figures.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    return post(f"filter_figures {arguments[0]}", arguments[1:], BENCHES[arguments[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
