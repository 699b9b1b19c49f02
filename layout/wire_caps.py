"""Each top net's wiring capacitance in the extracted macro, less what its blocks' own extractions hold.

What is left is the top's own wiring, printed beside the estimate that the
schematic runs carry (benches/wires.inc).
"""

import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]?)[a-zA-Z]*$")
ESTIMATE = re.compile(r"^cw_\w+\s+xdut\.(\w+)\s+0\s+\{wires\*([0-9.eE+-]+[a-z]?)\}", re.IGNORECASE)


class WireError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match or (match.group(2) and match.group(2).lower() not in SUFFIX):
        raise WireError(f"{where}: cannot read {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def read(path):
    path = Path(path)
    if not path.exists():
        raise WireError(f"missing {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def netlist(path):
    """(cell name, its ports, its capacitors as (net, net, farads)) of a one-cell extraction."""
    name, ports, capacitors = None, [], []
    for number, line in enumerate(read(path), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if name is not None:
                raise WireError(f"{path}: more than one .subckt")
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise WireError(f"{path}:{number}: short capacitor line")
            capacitors.append((words[1].lower(), words[2].lower(), value(words[3], f"{path}:{number}")))
    if name is None:
        raise WireError(f"{path}: no .subckt")
    return name, ports, capacitors


def instances(path):
    """(cell, nets) of each instance in the top's schematic."""
    found = []
    for line in read(path):
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            found.append((plain[-1], plain[:-1]))
    if not found:
        raise WireError(f"{path}: no instance")
    return found


def estimates(path):
    found = {}
    for line in read(path):
        match = ESTIMATE.match(line)
        if match:
            found[match.group(1).lower()] = value(match.group(2), path)
    if not found:
        raise WireError(f"{path}: no wire estimate")
    return found


def merged(capacitors, nets):
    """Capacitance of the nets joined as one, leaving out what runs between them."""
    return sum(farads for a, b, farads in capacitors if (a in nets) != (b in nets))


def top_wiring(macro, top, blocks, estimate):
    """{net: (estimate, macro, blocks' share, top's own)} in farads."""
    _, _, macro_caps = macro
    cells = {name: (ports, caps) for name, ports, caps in blocks}
    rows = {}
    for net, guess in estimate.items():
        share = 0.0
        for cell, nets in top:
            if cell not in cells:
                raise WireError(f"no extraction of {cell}")
            ports, caps = cells[cell]
            if len(ports) != len(nets):
                raise WireError(f"{cell} has {len(ports)} ports and its instance {len(nets)} nets")
            joined = {port for port, outer in zip(ports, nets) if outer == net}
            if joined:
                share += merged(caps, joined)
        total = merged(macro_caps, {net})
        rows[net] = (guess, total, share, total - share)
    return rows


def main(argv):
    if len(argv) < 5:
        print("usage: wire_caps.py MACRO TOP ESTIMATES BLOCK...", file=sys.stderr)
        return 2
    try:
        rows = top_wiring(netlist(argv[1]), instances(argv[2]), [netlist(path) for path in argv[4:]],
                          estimates(argv[3]))
    except WireError as error:
        print(f"wire_caps: {error}", file=sys.stderr)
        return 1
    print(f"{'net':<10} {'estimate':>9} {'macro':>9} {'blocks':>9} {'top':>9}  (fF)")
    for net, figures in rows.items():
        print(f"{net:<10} " + " ".join(f"{farads * 1e15:9.2f}" for farads in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
