import math
import os
import re
import sys
from pathlib import Path

import numpy

GAIN_FILE = "opamp_open_loop.txt"
SUPPLY_FILE = "opamp_supply.txt"
DC_FREQUENCY = 1e3
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class FigureError(Exception):
    """A response from which no figure can be taken."""


def read_columns(path, names):
    """The columns of a wrdata file written with wr_vecnames, as floats.

    The first column is the plot's scale, whose name is checked only where names[0] is
    given. A complex vector takes two columns under one name (real, then imaginary part).
    """
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    expected = [name or header[0] for name in names]
    if [word.lower() for word in header] != [name.lower() for name in expected]:
        raise FigureError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    if not rows:
        raise FigureError(f"{path}: no data rows")
    table = numpy.empty((len(rows), len(names)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise FigureError(f"{path}, line {number}: {len(row)} fields, expected {len(names)}")
        if not all(NUMBER.fullmatch(word) for word in row):
            raise FigureError(f"{path}, line {number}: not a number in '{' '.join(row)}'")
        table[number - 2] = [float(word) for word in row]
    if not numpy.all(numpy.isfinite(table)):
        raise FigureError(f"{path}: a value is not finite")
    return table


def read_response(path, names):
    """Frequencies and one complex array per name, from a file of frequency and complex columns."""
    columns = ["frequency"] + [name for name in names for _ in range(2)]
    table = read_columns(path, columns)
    frequency = table[:, 0]
    if len(frequency) < 2 or frequency[0] <= 0 or not numpy.all(numpy.diff(frequency) > 0):
        raise FigureError(f"{path}: the frequencies are not a rising sweep above 0 Hz")
    values = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(names))]
    return frequency, values


def phase_deg(response):
    """Unwrapped phase in degrees, taken as 0 rather than 360 or -360 at the lowest frequency.

    A response that starts nearer 180 degrees than 0 feeds back with the wrong sign, so
    a phase margin taken from it would mean nothing.
    """
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    phase -= 360.0 * round(phase[0] / 360.0)
    if abs(phase[0]) >= 90.0:
        raise FigureError(f"the phase is {phase[0]:.1f} degrees at the lowest frequency, not near 0")
    return phase


def magnitude_db(frequency, response, at):
    """The magnitude in dB at one frequency, interpolated in log frequency inside the sweep."""
    if not frequency[0] <= at <= frequency[-1]:
        raise FigureError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    decibels = 20.0 * numpy.log10(numpy.abs(response))
    return float(numpy.interp(math.log10(at), numpy.log10(frequency), decibels))


def unity_crossing(frequency, response):
    """Frequency and phase margin at the first fall of |response| through 1, both interpolated in log frequency."""
    magnitude = numpy.abs(response)
    if not numpy.all(magnitude > 0):
        raise FigureError("the magnitude is zero at some frequency")
    if magnitude[0] < 1.0:
        raise FigureError(f"the gain is below unity already at {frequency[0]:g} Hz")
    falls = numpy.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if not len(falls):
        raise FigureError(f"the gain never falls below unity up to {frequency[-1]:g} Hz")
    k = falls[0]
    decibels = 20.0 * numpy.log10(magnitude[k:k + 2])
    logs = numpy.log10(frequency[k:k + 2])
    share = decibels[0] / (decibels[0] - decibels[1])
    phase = phase_deg(response)[k:k + 2]
    crossing = 10.0 ** (logs[0] + share * (logs[1] - logs[0]))
    margin = 180.0 + phase[0] + share * (phase[1] - phase[0])
    # A phase that has risen above its low-frequency value by the crossing
    # means a resonance swung it the other way round, or right-half-plane
    # poles in the broken loop; no phase margin can be read off it.
    if margin > 180.0:
        raise FigureError(f"the phase has risen to {margin - 180.0:.1f} degrees at the unity-gain crossing"
                          f" ({crossing:g} Hz), so the loop has no phase margin to read")
    return float(crossing), float(margin)


def loop_figures(frequency, response):
    """DC gain in dB at 1 kHz, unity-gain frequency in MHz and phase margin in degrees."""
    crossing, margin = unity_crossing(frequency, response)
    return {"gain_db": magnitude_db(frequency, response, DC_FREQUENCY), "ugf_mhz": crossing / 1e6, "pm_deg": margin}


def return_ratio(v1, i1, v2, i2):
    """Return ratio from two injections at one break between the driving side a and the gate side b.

    Run 1 drives the break with a series voltage (v(b) - v(a) = 1) and run 2 with a current
    into b. V is v(a) and I the current from a to b through the voltage source. With y the
    admittance matrix of the rest of the circuit at a and b, the result is exactly
    y_ab / (y_aa + y_ba + y_bb), which is the loop gain where the gates do not drive back
    (y_ba = 0). Where they do, through the gate-drain capacitance of the broken devices,
    Middlebrook's symmetric form gives a slightly different figure.
    """
    x = i1 * v2 - v1 * i2
    return -x / (1.0 + x)


def supply_ma(path):
    """Current drawn from the supply at the operating point, in mA."""
    table = read_columns(path, [None, "supply"])
    if len(table) != 1:
        raise FigureError(f"{path}: {len(table)} rows, expected the operating point alone")
    return float(table[0, 1]) * 1e3


def open_loop_figures(folder):
    frequency, (gain,) = read_response(Path(folder) / GAIN_FILE, ["gain"])
    figures = loop_figures(frequency, gain)
    return {
        "dc_gain_db": figures["gain_db"],
        "ugf_mhz": figures["ugf_mhz"],
        "pm_deg": figures["pm_deg"],
        "supply_ma": supply_ma(Path(folder) / SUPPLY_FILE),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def post(script, arguments, figures_of):
    """Run a bench's post script: print the figures that figures_of(folder) gives as (name, value) pairs.

    The folder is the one argument, or SIGNOFF_DIR where signoff runs the script. Exit code 2
    means a wrong call, 1 a run from which no figure can be taken.
    """
    if len(arguments) > 1:
        print(f"usage: {script}.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{script}: give the run folder, or run it as a bench's post with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        figures = list(figures_of(folder))
    except FigureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    return post("opamp_figures", arguments, lambda folder: open_loop_figures(folder).items())


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
