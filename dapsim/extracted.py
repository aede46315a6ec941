import re

# Magic splits an "rc" net into pieces NET__SUFFIX joined by wire resistors. From one run to the next it numbers
# the pieces and the elements in another order, and it hangs a coupling capacitor on another piece of the same
# net. ngspice's results then move in their last digits, and a fit that reads them writes other numbers.
# The canonical form joins each net's pieces and sorts the lines. Dropping the wire resistors moved the model
# fit at tt by 0.17% in gain and 0.7% in the input diode's saturation current, against the 10% of the model rows.
PIECE = "__"
KINDS = {"X": 4, "M": 4, "R": 2, "C": 2}
TWO_TERMINAL = {"R", "C"}


class ExtractedError(Exception):
    pass


def parse(text):
    """Subcircuits of an extracted netlist as {name: (header, [(prefix, nodes, rest)])}."""
    circuits, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ExtractedError(f"line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise ExtractedError(f"line {number}: .subckt without a name")
            current = words[1]
            circuits[current] = (" ".join(words), [])
        elif head == ".ends":
            if current is None:
                raise ExtractedError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is None:
            raise ExtractedError(f"line {number}: element outside a subcircuit: {line.strip()!r}")
        else:
            count = KINDS.get(words[0][0].upper())
            if count is None or len(words) < count + 2:
                raise ExtractedError(f"line {number}: unknown or short element line: {line.strip()!r}")
            prefix = re.match(r"[A-Za-z]+", words[0]).group(0)
            circuits[current][1].append((prefix, tuple(words[1:count + 1]), " ".join(words[count + 1:])))
    if current is not None:
        raise ExtractedError(f"subcircuit {current} has no .ends")
    if not circuits:
        raise ExtractedError("no subcircuit found")
    return circuits


def base(net):
    return net.split(PIECE, 1)[0]


def canonical_circuit(header, elements):
    rows = []
    for prefix, nodes, rest in elements:
        nets = [base(net) for net in nodes]
        if prefix[0].upper() in TWO_TERMINAL:
            if nets[0] == nets[1]:
                continue
            nets.sort()
        rows.append((prefix, " ".join(nets), rest))
    rows.sort()
    lines, numbers = [header], {}
    for prefix, nets, rest in rows:
        numbers[prefix] = numbers.get(prefix, -1) + 1
        lines.append(f"{prefix}{numbers[prefix]} {nets} {rest}".rstrip())
    lines.append(f".ends {header.split()[1]}")
    return "\n".join(lines) + "\n"


def canonical(text):
    """An extracted netlist with each net's pieces joined, in an order of its own."""
    return "".join(canonical_circuit(header, elements) for header, elements in parse(text).values())
