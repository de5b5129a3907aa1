# ------------------------------------------------------------------------------
# netlist.py -- subcircuits and instances of a SPICE netlist
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    """A netlist that cannot be read as the benches expect."""


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict = field(default_factory=dict)


def logical_lines(text):
    """Lines with continuations joined, comments dropped and everything in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Every subcircuit of the text with its X instances."""
    cells, current = {}, None
    for line in logical_lines(text):
        # Quoted and braced expressions hold spaces; they stand as one opaque value.
        line = re.sub(r"'[^']*'|\{[^}]*\}", "expr", line)
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise NetlistError("a .subckt line has no name")
            current = tokens[1]
            cells[current] = []
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise NetlistError(f"instance {tokens[0]} in {current} has no cell")
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            cells[current].append(Instance(tokens[0], positional[:-1], positional[-1], params))
    return cells


def number(value):
    """A SPICE number with an optional scale suffix, as a float."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(value).lower())
    if found is None:
        raise NetlistError(f"{value!r} is not a number")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)
