import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from opamp_figures import FigureError, post, read_columns  # noqa: E402

OFFSET_FILE = "opamp_offset.txt"
COLUMNS = ["output_zero", "input_zero", "output_step", "input_step"]
MINIMUM_GAIN = 10.0


def offset_mv(path):
    """The differential input at which the differential output is zero, in mV.

    The two operating points lie on the op-amp's DC transfer line, so the zero crossing of
    that line corrects the input of the first point for the finite gain. A gain below
    MINIMUM_GAIN means that no working amplifier closes the loop.
    """
    table = read_columns(path, [None, *COLUMNS])
    if len(table) != 1:
        raise FigureError(f"{path}: {len(table)} rows, expected one row of both operating points")
    output_zero, input_zero, output_step, input_step = table[0, 1:]
    if input_step == input_zero:
        raise FigureError(f"{path}: both operating points have the same input, so the gain is unknown")
    gain = (output_step - output_zero) / (input_step - input_zero)
    if not gain >= MINIMUM_GAIN:
        raise FigureError(f"{path}: a DC gain of {gain:.4g} between the operating points, below {MINIMUM_GAIN:g}")
    return float(input_zero - output_zero / gain) * 1e3


def main(arguments):
    return post("opamp_offset", arguments, lambda folder: [("offset_mv", offset_mv(Path(folder) / OFFSET_FILE))])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
