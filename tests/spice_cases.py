import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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
