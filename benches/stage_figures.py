import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from filter_figures import (DC_FREQUENCY, TOLERANCE, check_whole, input_uvrms, low_pass_figures,  # noqa: E402
                            operating_point, thd_dbc)
from opamp_figures import FigureError, post, read_response  # noqa: E402

CODE = 8
UNITS = 15
UNIT_NAMES = [f"{side}{k}" for side in ("up", "un") for k in range(1, UNITS + 1)]
POINT_NAMES = ["output", "referencep", "referencen", *UNIT_NAMES]
# largest distance of a DAC unit output from its reference at the operating point
UNIT_TOLERANCE = 0.020
# largest relative half-width of a group-delay sweep
DELAY_SPAN = 0.05


def unit_faults(point, code=CODE, tolerance=UNIT_TOLERANCE):
    """The DAC unit outputs that do not sit within tolerance of the reference that the code asks of them.

    Unit k on the sump side (up) is at vrefp when comparator k has decided high, which code c
    asks of units 1 to c, and at vrefn above. The sumn side (un) is the opposite. An empty list
    means the DAC holds the code.
    """
    faults = []
    for name in UNIT_NAMES:
        side, k = name[:2], int(name[2:])
        high = (k <= code) == (side == "up")
        reference = "vrefp" if high else "vrefn"
        expected = point["referencep" if high else "referencen"]
        distance = point[name] - expected
        if not abs(distance) <= tolerance:
            faults.append(f"{name} is at {point[name]:.4f} V, {distance * 1e3:+.1f} mV from {reference}")
    return faults


def stage_point(folder):
    """The operating point of a stage bench, the DAC unit outputs at code 8 checked.

    Gives None, after naming each unit at fault on the standard error, where the DAC
    does not hold code 8, so that the bench prints code_ok = 0 and no other figure.
    """
    point = operating_point(Path(folder) / "operating_point.txt", POINT_NAMES)
    faults = unit_faults(point)
    for fault in faults:
        print(f"code 8 not held: {fault}", file=sys.stderr)
    return None if faults else point


def read_delay_sweep(path, column="lattice"):
    frequency, (response,) = read_response(path, [column])
    check_whole(path)
    if len(frequency) != 3:
        raise FigureError(f"{path}: {len(frequency)} frequencies, expected a sweep of three")
    if not numpy.all(numpy.abs(response) > 0):
        raise FigureError(f"{path}: the magnitude is zero at some frequency")
    return frequency, response


def group_delay_ns(path, centre=None, column="lattice"):
    """Group delay -d(phase)/d(omega) in ns at the middle of a three-point linear sweep.

    The deck sweeps the response H at f (1 - h), f and f (1 + h), with h at most 5 %. The
    delay is the central difference -arg(H(f (1 + h)) / H(f (1 - h))) / (4 pi f h). The phase
    difference is the angle of the ratio, so no phase is unwrapped, and it is unambiguous
    because each half of the sweep must turn the phase by less than a quarter turn. The error
    of the central difference is of order h^2. For a first-order all-pass it stays below h^2
    of the delay at every frequency, 1e-4 for the decks' h of 1 %. Where centre is given, the
    middle frequency must be centre. column names the response in the file.
    """
    frequency, response = read_delay_sweep(path, column)
    low, middle, high = frequency
    if centre is not None and abs(middle / centre - 1.0) > TOLERANCE:
        raise FigureError(f"{path}: the sweep is centred on {middle:g} Hz, expected {centre:g} Hz")
    if abs((high - middle) / (middle - low) - 1.0) > TOLERANCE or (high - low) / (2.0 * middle) > DELAY_SPAN:
        raise FigureError(f"{path}: {low:g}, {middle:g} and {high:g} Hz are not an even sweep"
                          f" within {100 * DELAY_SPAN:g} % of its middle")
    halves = numpy.angle(response[1:] / response[:-1])
    if not numpy.all(numpy.abs(halves) < math.pi / 2.0):
        raise FigureError(f"{path}: the phase turns by {numpy.degrees(halves).round(1).tolist()} degrees"
                          " between neighbouring frequencies, too far to read a delay")
    turn = float(numpy.angle(response[2] / response[0]))
    return -turn / (2.0 * math.pi * (high - low)) * 1e9


def signed_gain(path):
    """The response at the middle of a delay sweep, signed by its real part as response_figures signs the DC gain."""
    _, response = read_delay_sweep(path)
    return math.copysign(abs(response[1]), response[1].real)


def ac_figures(folder):
    folder = Path(folder)
    point = stage_point(folder)
    if point is None:
        return [("code_ok", 0)]
    response = low_pass_figures(folder / "ac.txt")
    target_ns = operating_point(folder / "delay_target.txt", ["target_ns"])["target_ns"]
    input_ns = group_delay_ns(folder / "input_delay.txt", column="output")
    unit_ns = group_delay_ns(folder / "unit_delay.txt", column="output")
    return [
        ("code_ok", 1),
        ("dc_gain", response["dc_gain"]),
        ("f3db_mhz", response["f3db_mhz"]),
        ("dc_output_mv", point["output"] * 1e3),
        ("lattice_delay_dc_ns", group_delay_ns(folder / "delay_dc.txt", DC_FREQUENCY)),
        ("lattice_delay_ns", group_delay_ns(folder / "delay.txt")),
        ("input_delay_ns", input_ns),
        ("unit_delay_ns", unit_ns),
        ("delay_error_ns", input_ns - unit_ns - target_ns),
    ]


def noise_figures(folder):
    if stage_point(folder) is None:
        return [("code_ok", 0)]
    return [("code_ok", 1), ("input_uvrms", input_uvrms(Path(folder) / "noise.txt"))]


def thd_figures(folder):
    if stage_point(folder) is None:
        return [("code_ok", 0)]
    return [("code_ok", 1), ("thd_dbc", thd_dbc(Path(folder) / "thd.txt"))]


def lattice_figures(folder):
    """DC gain as the differential voltage across the R_in loads over the source, the group delays in ns, and the
    delay at the residue frequency less the sizing's prediction for the lattice without wiring."""
    folder = Path(folder)
    predicted_ns = operating_point(folder / "predicted.txt", ["predicted_ns"])["predicted_ns"]
    delay_ns = group_delay_ns(folder / "delay.txt")
    return [
        ("dc_gain", signed_gain(folder / "delay_dc.txt")),
        ("delay_dc_ns", group_delay_ns(folder / "delay_dc.txt", DC_FREQUENCY)),
        ("delay_ns", delay_ns),
        ("delay_error_ns", delay_ns - predicted_ns),
    ]


BENCHES = {
    "ac": ac_figures,
    "noise": noise_figures,
    "thd": thd_figures,
    "lattice_delay": lattice_figures,
}


def main(arguments):
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(f"usage: stage_figures.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    return post(f"stage_figures {arguments[0]}", arguments[1:], BENCHES[arguments[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
