import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from opamp_cm_loops import SPICE_ERROR  # noqa: E402

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# the lines that signoff writes into its .spiceinit
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
DAMAGE = ["missing", "empty", "header_only", "cut_inside_a_number", "last_line_dropped", "half_the_rows", "nan",
          "letters", "renamed_column"]


def spice_number(text):
    number, suffix = re.fullmatch(r"(?i)([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text).groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def parameters(path):
    """The top-level .param values of a case netlist, which the hand calculations share with it."""
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name.lower()] = spice_number(value)
    return found


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not SPICE_ERROR.search(done.stdout + done.stderr), done.stdout + done.stderr
    return done.stdout


def write_wrdata(path, names, columns):
    """A file as wrdata writes it with wr_vecnames and wr_singlescale."""
    rows = numpy.column_stack(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def damage(text, kind):
    lines = text.splitlines(keepends=True)
    return {
        "empty": "",
        "header_only": lines[0],
        "cut_inside_a_number": text.rstrip()[:-5],
        "last_line_dropped": "".join(lines[:-1]),
        "half_the_rows": "".join(lines[:1 + (len(lines) - 1) // 2]),
        "nan": "".join(lines[:-1]) + re.sub(r"\S+(\s*)$", r"nan\1", lines[-1]),
        "letters": "".join(lines[:-1]) + re.sub(r"e([-+]\d+)(\s*)$", r"x\1\2", lines[-1]),
        "renamed_column": lines[0].replace(lines[0].split()[-1], "other") + "".join(lines[1:]),
    }[kind]


def biquad_stand_in(netlist, parameter_file):
    """The values of the behavioural residue filter and its benches, the series arm from the source, f0 and Q."""
    values = parameters(netlist) | parameters(parameter_file)
    series = values["source_ohm"] + values["lattice_ohm"] + values["rinput"]
    f0 = 1 / (2 * math.pi * math.sqrt(values["rfeedback"] * values["rsecond"] * values["cfirst"] * values["csecond"]))
    q = 2 * math.pi * f0 * values["rdamping"] * values["cfirst"]
    return values, series, f0, q


def biquad_noise_density(values, series):
    """Input-referred noise density of the behavioural filter at low frequency, in V/sqrt(Hz).

    Each current into a virtual ground is referred to the source through the series arm.
    The noise of R_2 reaches the first virtual ground through R_q, because the second
    integrator holds its input current at zero.
    """
    units = 15 / values["dac_unit_ohm"]
    conductance = units + 1 / values["rfeedback"] + 1 / values["rdamping"] + values["rsecond"] / values["rdamping"] ** 2
    return math.sqrt(4 * BOLTZMANN * KELVIN * 2 * (values["lattice_ohm"] + values["rinput"] + series**2 * conductance))


def second_order(frequency, gain, f0, q):
    s = 1j * numpy.asarray(frequency) / f0
    return gain / (s * s + s / q + 1)


def hand_f3db(function):
    reference = abs(function(1e3))
    return brentq(lambda exponent: abs(function(10**exponent)) / reference - 1 / math.sqrt(2), 6, 8, xtol=1e-12)
