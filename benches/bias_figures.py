import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from opamp_figures import FigureError, post, read_columns  # noqa: E402

CURRENT_FILE = "bias_current.txt"
OUTPUTS = 2


def read_currents(path, outputs=OUTPUTS):
    """The currents in amperes through the ammeters vmeter1 to vmeterN at the operating point.

    The file is a wrdata file written with wr_vecnames. Its first column is the plot's scale,
    which an operating point fills with some other vector, so its name is not checked.
    """
    table = read_columns(path, [""] + [f"i(vmeter{k})" for k in range(1, outputs + 1)])
    if len(table) != 1:
        raise FigureError(f"{path}: {len(table)} rows, expected the operating point alone")
    return table[0, 1:]


def currents_ua(folder):
    """The current into each op-amp's ibias port in uA, in the order of the bias outputs."""
    return [float(current) * 1e6 for current in read_currents(Path(folder) / CURRENT_FILE)]


def main(arguments):
    return post("bias_figures", arguments, lambda folder: [("current_ua", value) for value in currents_ua(folder)])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
