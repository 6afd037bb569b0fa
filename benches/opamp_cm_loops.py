import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import opamp_figures  # noqa: E402

CELL = "opamp"
DEFAULT_IBIAS_UA = 20.0
DECIMAL = re.compile(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MOS = re.compile(r"(?i)[np](fet|mos)")
SPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                         r"no such command|is not a valid .* line|^Undefined parameter|Unable to open input file|"
                         r"^Too (few|many) parameters for subcircuit")

# loop name, net at the break, supply of the broken devices, their other channel nets
LOOPS = [
    ("first", "cmfb1", "vdd", ("x1p", "x1n")),
    ("output", "cmfb2", "vss", ("outp", "outn")),
]


class BenchError(Exception):
    """A netlist or a run from which no loop gain can be taken."""


def logical_lines(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_cell(text, cell):
    """The lines outside the cell's .subckt block, the block's port list and its body."""
    lines, outside, body, ports, inside = logical_lines(text), [], [], None, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell and ports is None:
            ports, inside = words[2:], True
        elif inside and keyword == ".subckt":
            raise BenchError(f"a .subckt inside the .subckt {cell}")
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
        else:
            outside.append(line)
    if ports is None:
        raise BenchError(f"the netlist has no .subckt {cell}")
    if inside:
        raise BenchError(f"the .subckt {cell} has no .ends")
    return outside, ports, body


def element_words(line):
    """Name, nodes and model of an element line, and the parameters that follow them as text."""
    head = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line, maxsplit=1)[0]
    return head.split(), line[len(head):]


def on_net(node, net):
    """Whether a node is the net or, in an extraction with resistance, one of its pieces (NET__...)."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def base_net(node):
    return node.lower().split("__")[0]


def insert_break(body, net, supply, outputs):
    """Move the gates on the net of every MOS device that drives outputs onto NET_probe.

    A device whose channel touches the net (a diode) keeps its gate. Every moved device must
    have one channel terminal on the supply and the other on an output, and each output must
    hold as many of them as the other, so that exactly the pair meant is broken.
    """
    probe = f"{net}_probe"
    if any(word.lower() == probe for line in body for word in line.split()):
        raise BenchError(f"the netlist already has a node {probe}")
    moved, result = {name: [] for name in outputs}, []
    for line in body:
        words, parameters = element_words(line)
        if len(words) < 2 or words[0][0] not in "MmXx" or not MOS.search(words[-1]):
            result.append(line)
            continue
        nodes = words[1:-1]
        if len(nodes) != 4:
            raise BenchError(f"the MOS device {words[0]} has {len(nodes)} nodes, not 4: {line}")
        drain, gate, source, _ = nodes
        if not on_net(gate, net) or on_net(drain, net) or on_net(source, net):
            result.append(line)
            continue
        channel = sorted([base_net(drain), base_net(source)], key=lambda name: name != supply.lower())
        if channel[0] != supply.lower() or channel[1] not in moved:
            raise BenchError(f"{words[0]} has its gate on {net} but its channel between {drain} and {source}, "
                             f"not between {supply} and one of {' '.join(outputs)}")
        moved[channel[1]].append(words[0])
        result.append(" ".join([words[0], drain, probe, source, *words[4:]]) + parameters)
    counts = {name: len(devices) for name, devices in moved.items()}
    if not all(counts.values()) or len(set(counts.values())) != 1:
        raise BenchError(f"the gates on {net} drive " + ", ".join(f"{count} devices on {name}" for name, count in counts.items())
                         + "; the break needs one pair with equal halves")
    return result, probe


def broken_netlist(text):
    """The cell's netlist with one renamed copy of the cell for each loop, each broken at its own net.

    Each copy has the two nodes of its break as extra ports after the cell's own.
    """
    outside, ports, body = split_cell(text, CELL)
    lines = list(outside)
    for name, net, supply, outputs in LOOPS:
        if not any(on_net(word, net) for line in body for word in element_words(line)[0][1:-1]):
            raise BenchError(f"the .subckt {CELL} has no net {net}")
        broken, probe = insert_break(body, net, supply, outputs)
        lines += [f".subckt {CELL}_{name} {' '.join(ports)} {net} {probe}", *broken, ".ends"]
    return "\n".join(lines) + "\n", ports


def bias_current_ua(environment):
    """The bias current in uA that a row's at point sets in SIGNOFF_IBIAS_UA, or the default where it sets none."""
    text = environment.get("SIGNOFF_IBIAS_UA")
    if text is None:
        return DEFAULT_IBIAS_UA
    value = float(text) if DECIMAL.fullmatch(text) else 0.0
    if not 0.0 < value < math.inf:
        raise BenchError(f"SIGNOFF_IBIAS_UA is '{text}', not a bias current in uA above 0")
    return value


def deck(header, cells, ports, ibias_ua):
    """The bench: both broken copies with the load, the bias current and the DC feedback of the open-loop bench."""
    if [port.lower() for port in ports] != ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]:
        raise BenchError(f"the .subckt {CELL} has the ports {' '.join(ports)}, not vdd vss inp inn outp outn vcm ibias")
    lines = [
        "generated by benches/opamp_cm_loops.py: opamp common-mode loop gains by double injection",
        f'.include "{header}"',
        f'.include "{cells}"',
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vcommon vcm 0 0.9",
        "vload vload 0 0.9",
    ]
    for name, *_ in LOOPS:
        lines += [
            f"ibias_{name} vdd ibias_{name} {ibias_ua * 1e-6:.9g}",
            f"x{name} vdd vss inp_{name} inn_{name} outp_{name} outn_{name} vcm ibias_{name} sense_{name} probe_{name} {CELL}_{name}",
            f"rbiquadp_{name} outp_{name} vload {{opamp_load_ohm}}",
            f"rbiquadn_{name} outn_{name} vload {{opamp_load_ohm}}",
            f"cbiquadp_{name} outp_{name} 0 {{opamp_load_f}}",
            f"cbiquadn_{name} outn_{name} 0 {{opamp_load_f}}",
            f"lfeedbackp_{name} outp_{name} inn_{name} 1e6",
            f"lfeedbackn_{name} outn_{name} inp_{name} 1e6",
            f"cdrivep_{name} stimulus inp_{name} 1m",
            f"cdriven_{name} stimulus inn_{name} 1m",
            f"vprobe_{name} probe_{name} sense_{name} dc 0 ac 1",
            f"iprobe_{name} 0 probe_{name} dc 0 ac 0",
        ]
    lines += ["vstimulus stimulus 0 0", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for run in (1, 2):
        if run == 2:
            for name, *_ in LOOPS:
                lines += [f"alter @vprobe_{name}[acmag] = 0", f"alter @iprobe_{name}[acmag] = 1"]
        lines.append("ac dec 50 100 20g")
        vectors = []
        for name, *_ in LOOPS:
            lines += [f"let {name}_v = v(sense_{name})", f"let {name}_i = -i(vprobe_{name})"]
            vectors += [f"{name}_v", f"{name}_i"]
        lines.append(f"wrdata cm_loops_run{run}.txt {' '.join(vectors)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_gains(folder):
    """{loop name: (frequency, return ratio)} from the two runs' files."""
    names = [f"{name}_{part}" for name, *_ in LOOPS for part in ("v", "i")]
    frequency, first = opamp_figures.read_response(Path(folder) / "cm_loops_run1.txt", names)
    again, second = opamp_figures.read_response(Path(folder) / "cm_loops_run2.txt", names)
    if len(again) != len(frequency) or not numpy.allclose(again, frequency, rtol=1e-9, atol=0):
        raise opamp_figures.FigureError("the two runs swept different frequencies")
    gains = {}
    for k, (name, *_) in enumerate(LOOPS):
        v1, i1, v2, i2 = first[2 * k], first[2 * k + 1], second[2 * k], second[2 * k + 1]
        gains[name] = (frequency, opamp_figures.return_ratio(v1, i1, v2, i2))
    return gains


def simulate(folder, deck_path):
    log = Path(folder) / "cm_loops.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        where = text[found.start():].split("\n", 1)[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed: {where}; see {log}")


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"opamp_cm_loops: {error.args[0]} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    try:
        ibias_ua = bias_current_ua(os.environ)
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no such file")
        text, ports = broken_netlist(netlist.read_text(errors="replace"))
        cells = folder / "cm_loops_cells.spice"
        cells.write_text(f"* generated by benches/opamp_cm_loops.py from {netlist}\n{text}")
        deck_path = folder / "cm_loops.sp"
        deck_path.write_text(deck(header.resolve(), cells.resolve(), ports, ibias_ua))
        simulate(folder, deck_path)
        figures = {}
        for name, (frequency, gain) in loop_gains(folder).items():
            measured = opamp_figures.loop_figures(frequency, gain)
            figures |= {f"cm_{name}_{key}": value for key, value in measured.items()}
    except (BenchError, opamp_figures.FigureError) as error:
        print(f"opamp_cm_loops: {error}", file=sys.stderr)
        return 1
    opamp_figures.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
