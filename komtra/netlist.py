"""SPICE netlist reader: subcircuits with their ports, and instances with their nodes, model and parameters."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


# Nodes of each element kind. X and A instances take every positional word but the last,
# which names the subcircuit or model. M, D, Q, J and Z name a model after their nodes.
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "w": 2,
               "e": 4, "g": 4, "m": 4, "s": 4, "t": 4, "o": 4, "q": 3, "j": 3, "z": 3, "u": 3, "k": 0}
MODEL_KINDS = "mdqjz"

# fewest words, name and parameters included, of a complete element line
MINIMUM_WORDS = {"r": 4, "c": 4, "l": 4, "v": 3, "i": 3, "m": 6, "x": 3, "e": 4,
                 "g": 4, "f": 4, "h": 4, "b": 4, "d": 4, "q": 5, "k": 4}

# ';' anywhere, or '$' at the start or after a blank, opens an inline comment
COMMENT = re.compile(r";|(?:^|(?<=\s))\$")
OPENING = {"(": ")", "{": "}", "[": "]"}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str | None
    values: list
    parameters: dict
    line: str
    position: int       # index of the line in its subcircuit's lines, or among the top-level lines

    @property
    def kind(self):
        return self.name[0].lower()


@dataclass
class Subcircuit:
    name: str
    ports: list
    parameters: dict
    lines: list         # logical lines from .subckt to .ends
    instances: list
    cards: list         # dot cards between .subckt and .ends
    span: tuple         # first and last line of the source text, counted from 0

    def instance(self, name):
        found = [item for item in self.instances if item.name.lower() == name.lower()]
        if len(found) != 1:
            raise NetlistError(f"{len(found)} instances named {name} in .subckt {self.name}")
        return found[0]

    def inner_nodes(self):
        """Nodes of the instances that are neither ports nor ground, in lower case and sorted."""
        nodes = {node.lower() for item in self.instances for node in item.nodes}
        return sorted(nodes - {port.lower() for port in self.ports} - {"0"})


@dataclass
class Netlist:
    text: str
    origin: str
    blocks: list = field(default_factory=list)      # every .subckt in order
    instances: list = field(default_factory=list)   # top level
    cards: list = field(default_factory=list)       # top-level dot cards, none from inside .control
    lines: list = field(default_factory=list)       # top-level logical lines

    def subcircuit(self, name):
        for block in self.blocks:
            if block.name.lower() == name.lower():
                return block
        raise NetlistError(f"{self.origin} has no .subckt {name}")

    def has(self, name):
        return any(block.name.lower() == name.lower() for block in self.blocks)

    def nodes(self):
        """Nodes of the top-level instances, in lower case."""
        return {node.lower() for item in self.instances for node in item.nodes}

    def without(self, names):
        """The source text with the subcircuits NAMES left out; names that are absent are ignored."""
        names = {name.lower() for name in names}
        dropped = set()
        for block in self.blocks:
            if block.name.lower() in names:
                dropped.update(range(block.span[0], block.span[1] + 1))
        kept = [line for number, line in enumerate(self.text.splitlines()) if number not in dropped]
        return "\n".join(kept) + "\n"


def logical_lines(text, origin="netlist"):
    """(first source line, text, last source line) of each card, continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines()):
        line = COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{origin} starts with a continuation line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip(), number)
        else:
            lines.append((number, line, number))
    return lines


def words(line):
    """Blank-separated words of a card, keeping bracketed and quoted groups whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    found, current, closing, quoted = [], "", [], False
    for char in line:
        if char == "'" and not closing:
            quoted = not quoted
        elif not quoted and char in OPENING:
            closing.append(OPENING[char])
        elif not quoted and closing and char == closing[-1]:
            closing.pop()
        if char.isspace() and not closing and not quoted:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if current:
        found.append(current)
    return found


def instance(line, position):
    items = words(line)
    name = items[0]
    kind = name[0].lower()
    positional = [item for item in items[1:] if "=" not in item and item.lower() != "params:"]
    parameters = dict(item.split("=", 1) for item in items[1:] if "=" in item)
    if kind in "xa":
        if not positional:
            raise NetlistError(f"instance {name} names no subcircuit or model")
        nodes, model, values = positional[:-1], positional[-1], []
        if kind == "a":
            # XSPICE ports may be vectors in brackets, and null leaves one open
            nodes = [node for group in nodes for node in group.strip("[]").split() if node.lower() != "null"]
    else:
        count = NODE_COUNTS.get(kind, 2)
        nodes = positional[:count]
        rest = positional[count:]
        if kind in MODEL_KINDS and rest:
            model, values = rest[0], rest[1:]
        else:
            model, values = None, rest
    return Instance(name, nodes, model, values, parameters, line, position)


def parse_netlist(text, origin="netlist"):
    """Every subcircuit and top-level card of TEXT, or NetlistError for a netlist that is
    unbalanced, cut off or holds an incomplete element line."""
    if not text.strip():
        raise NetlistError(f"{origin} is empty")
    if text.rstrip().endswith("+"):
        raise NetlistError(f"{origin} ends in a bare continuation, so it looks truncated")

    netlist = Netlist(text, origin)
    block = None
    in_control = False
    for first, line, last in logical_lines(text, origin):
        items = line.split()
        word = items[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue

        if word == ".subckt":
            if block:
                raise NetlistError(f"{origin}: .subckt inside .subckt {block.name}")
            header = words(line)
            if len(header) < 2:
                raise NetlistError(f"{origin}: .subckt without a name")
            ports = [item for item in header[2:] if "=" not in item and item.lower() != "params:"]
            parameters = dict(item.split("=", 1) for item in header[2:] if "=" in item)
            block = Subcircuit(header[1], ports, parameters, [line], [], [], (first, last))
            continue
        if word == ".ends":
            if not block:
                raise NetlistError(f"{origin}: .ends without .subckt")
            block.lines.append(line)
            block.span = (block.span[0], last)
            netlist.blocks.append(block)
            block = None
            continue

        if not word.startswith(".") and len(items) < MINIMUM_WORDS.get(word[0], 2):
            raise NetlistError(f"{origin}: element line '{line}' is incomplete, "
                               "so the netlist looks truncated")
        lines = block.lines if block else netlist.lines
        if word.startswith("."):
            (block.cards if block else netlist.cards).append(line)
        else:
            (block.instances if block else netlist.instances).append(instance(line, len(lines)))
        lines.append(line)

    if block:
        raise NetlistError(f"{origin} ends inside .subckt {block.name} (no .ends), so it looks truncated")
    if in_control:
        raise NetlistError(f"{origin} ends inside .control, so it looks truncated")
    return netlist


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    return parse_netlist(path.read_text(errors="replace"), str(path))


# junction areas and perimeters, which follow the drain and source when they swap
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def _finger(item):
    """Key of a kit MOSFET that may merge with its parallel fingers, or None.

    The key holds the nets with drain and source in name order and every parameter, the
    drain and source figures following that order.
    """
    model = (item.model or "").lower()
    if item.kind != "x" or len(item.nodes) != 4 or not model.startswith("sky130_fd_pr__") or "fet" not in model:
        return None
    parameters = {name.lower(): value for name, value in item.parameters.items()}
    if parameters.keys() & {"m", "mult"}:
        return None
    drain, gate, source, bulk = (node.lower() for node in item.nodes)
    if drain > source:
        drain, source = source, drain
        parameters = {SWAPPED.get(name, name): value for name, value in parameters.items()}
    return drain, gate, source, bulk, model, tuple(sorted(parameters.items()))


def _merged_line(name, key, count):
    drain, gate, source, bulk, model, parameters = key
    line = [name, drain, gate, source, bulk, model] + [f"{parameter}={value}" for parameter, value in parameters]
    # The kit's mult scales only the threshold mismatch, by 1/sqrt(mult), as for the mean of
    # that many fingers drawn apart, so a merged device keeps the fingers' mismatch too
    return " ".join(line + ([f"m={count}", f"mult={count}"] if count > 1 else []))


def merge_parallel(text, origin="netlist"):
    """TEXT with the parallel fingers of every kit MOSFET merged into one instance with m and mult, and the count merged.

    Fingers merge when drain and source meet the same nets either way round and gate, bulk,
    model and every parameter agree, junction figures included, so the merged device is the
    same circuit. Comments and continuation lines are not kept.
    """
    parse_netlist(text, origin)
    output, merged, groups = [], 0, None
    for _, line, _ in logical_lines(text, origin):
        word = line.split()[0].lower()
        if word == ".subckt":
            groups = {}
        elif word == ".ends":
            for key, (index, name, count) in groups.items():
                output[index] = _merged_line(name, key, count)
            groups = None
        key = None
        if groups is not None and not word.startswith("."):
            item = instance(line, 0)
            key = _finger(item)
        if key is None:
            output.append(line)
        elif key in groups:
            index, name, count = groups[key]
            groups[key] = (index, name, count + 1)
            merged += 1
        else:
            groups[key] = (len(output), item.name, 1)
            output.append(line)
    return "\n".join(output) + "\n", merged
