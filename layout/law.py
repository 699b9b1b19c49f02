"""Put the card's body temperature law back on each res_xhigh_po of an extracted cell.

ngspice drops the body's tc1 and tc2, so the schematic scales every segment's
length by the parameter law, which the benches set from tj on the top's
instance. Magic's netlist carries the drawn length instead, and this copy
scales it by the same parameter on the cell's own .subckt line, for a block
(vtoi) or for the flat macro alike.
"""

import re
import sys
from pathlib import Path

MODEL = "sky130_fd_pr__res_xhigh_po"
LENGTH = re.compile(r"(?<=\s)l=(\S*)", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class LawError(Exception):
    pass


def is_resistor(statement):
    words = statement.split()
    return bool(words) and words[0][0] in "xX" and any(word.startswith(MODEL) for word in words[1:])


def scale(statement, number):
    """The statement with its one l= made into l={value*law}."""
    found = LENGTH.findall(statement)
    if len(found) != 1:
        raise LawError(f"line {number}: {len(found)} l= on a {MODEL}")
    value = found[0]
    if not NUMBER.fullmatch(value):
        raise LawError(f"line {number}: cannot read l={value}")
    return LENGTH.sub(lambda match: "l={" + value + "*law}", statement)


def subckt_pattern(cell):
    return re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)


def subckt_with_law(statement, number):
    """The cell's .subckt statement with law=1 after its ports, so LVS reads the drawn length."""
    if any("law=" in line.lower() for line in statement):
        raise LawError(f"line {number}: the .subckt already has law")
    last = statement[-1]
    ending = last[len(last.rstrip("\r\n")):]
    return statement[:-1] + [last.rstrip("\r\n") + " law=1" + ending]


def apply(lines, cell):
    """The netlist's lines with each resistor statement's length scaled, and their count."""
    subckt = subckt_pattern(cell)
    out, count = [], 0
    inside = False
    k = 0
    while k < len(lines):
        start = k
        k += 1
        while k < len(lines) and lines[k].startswith("+"):
            k += 1
        statement = lines[start:k]
        if subckt.match(statement[0]):
            statement = subckt_with_law(statement, start + 1)
            inside = True
        elif statement[0].lower().startswith(".ends"):
            inside = False
        if is_resistor(" ".join(statement)):
            if not inside:
                raise LawError(f"line {start + 1}: a {MODEL} outside .subckt {cell}, which would have no law")
            hits = [n for n, line in enumerate(statement) if LENGTH.search(" " + line)]
            if len(hits) != 1:
                raise LawError(f"line {start + 1}: {len(hits)} l= on a {MODEL}")
            n = hits[0]
            statement[n] = scale(" " + statement[n], start + n + 1)[1:]
            count += 1
        out += statement
    return out, count


def main(argv):
    if len(argv) != 4:
        print("usage: law.py CELL EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    cell, source, target = argv[1], Path(argv[2]), Path(argv[3])
    try:
        text = source.read_text()
    except OSError as error:
        print(f"law: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        lines, count = apply(text.splitlines(keepends=True), cell)
    except LawError as error:
        print(f"law: {source}: {error}", file=sys.stderr)
        return 1
    if not any(subckt_pattern(cell).match(line) for line in lines):
        print(f"law: {source} holds no .subckt {cell}", file=sys.stderr)
        return 1
    if count == 0:
        print(f"law: {source} holds no {MODEL}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(lines))
    print(f"law: {count} resistors scaled in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
