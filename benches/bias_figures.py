import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from opamp_figures import FigureError, post  # noqa: E402

CURRENT_FILE = "bias_current.txt"
OUTPUTS = 2
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def read_currents(path, outputs=OUTPUTS):
    """The currents in amperes through the ammeters vmeter1 to vmeterN at the operating point.

    The file is a wrdata file written with wr_vecnames. Its first column is the plot's scale,
    which an operating point fills with some other vector, so it is not read.
    """
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    expected = [f"i(vmeter{k})" for k in range(1, outputs + 1)]
    if [word.lower() for word in header[1:]] != expected:
        raise FigureError(f"{path}: columns {' '.join(header)}, expected the scale and then {' '.join(expected)}")
    if len(rows) != 1:
        raise FigureError(f"{path}: {len(rows)} rows, expected the operating point alone")
    row = rows[0]
    if len(row) != len(header):
        raise FigureError(f"{path}, line 2: {len(row)} fields, expected {len(header)}")
    if not all(NUMBER.fullmatch(word) for word in row):
        raise FigureError(f"{path}, line 2: not a number in '{' '.join(row)}'")
    currents = numpy.array([float(word) for word in row[1:]])
    if not numpy.all(numpy.isfinite(currents)):
        raise FigureError(f"{path}: a value is not finite")
    return currents


def currents_ua(folder):
    """The current into each op-amp's ibias port in uA, in the order of the bias outputs."""
    return [float(current) * 1e6 for current in read_currents(Path(folder) / CURRENT_FILE)]


def main(arguments):
    return post("bias_figures", arguments, lambda folder: [("current_ua", value) for value in currents_ua(folder)])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
