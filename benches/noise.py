"""Output noise of majolica-bias from the .noise runs of benches/noise.sp."""

import itertools
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_op, read_table, started  # noqa: E402

LOW = 1.0
HIGH = 10e6
SPOTS = {"noise_10hz_nv": 10.0, "noise_1khz_nv": 1e3, "noise_100khz_nv": 100e3}
# ngspice's own total and the integral of its spectrum must agree this closely
TOTAL_TOLERANCE = 0.02
# above this share of negative device noise the estimate is not worth printing
NEGATIVE_LIMIT = 0.01
TOP = 5
RESISTOR = "sky130_fd_pr__res_xhigh_po"
# the top's instances; the flat extraction of the macro keeps them only as its inner nets' prefixes (xcore_a)
BLOCKS = ("xcore", "xstart", "xfol", "xvi", "xmir")


def read_spectrum(path):
    frequencies, (densities,) = read_table(path, 1)
    if not all(map(math.isfinite, frequencies + densities)):
        raise MeasureError(f"{path}: a frequency or density is not a number")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"{path}: frequencies do not rise")
    return frequencies, densities


def segment_power(f1, s1, f2, s2):
    """Power between two points of a density that follows a power law between them."""
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def integrate(frequencies, densities, low=LOW, high=HIGH):
    """Power (V^2) of a density in V^2/Hz from low to high."""
    if frequencies[0] > low * 1.001 or frequencies[-1] < high * 0.999:
        raise MeasureError(f"the sweep does not cover {low:g} Hz to {high:g} Hz")
    points = [(f, s) for f, s in zip(frequencies, densities) if low * 0.999 <= f <= high * 1.001]
    if len(points) < 2:
        raise MeasureError("too few points to integrate")
    if any(s <= 0 for _, s in points):
        raise MeasureError("the density is zero or negative somewhere in the band")
    return sum(segment_power(f1, s1, f2, s2) for (f1, s1), (f2, s2) in zip(points, points[1:]))


def density_at(frequencies, densities, frequency):
    nearest = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / frequency)))
    if abs(frequencies[nearest] / frequency - 1) > 1e-3:
        raise MeasureError(f"the sweep has no point at {frequency:g} Hz")
    if densities[nearest] <= 0:
        raise MeasureError(f"the density at {frequency:g} Hz is not positive")
    return densities[nearest]


def read_shares(path):
    """ngspice's integrated output noise, (total, {generator: power}), from `print all` of its second noise plot."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"missing data file {path}")
    total, generators = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        match = re.fullmatch(r"onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line")
        try:
            value = float(match[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed value") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {match[2]} is not a number")
        if match[1] is None:
            total = value
        else:
            generators[match[1]] = value
    if total is None:
        raise MeasureError(f"{path}: no onoise_total")
    if total <= 0:
        raise MeasureError(f"{path}: the total output noise is {total:g} V^2, not positive")
    if not generators:
        raise MeasureError(f"{path}: no device's share")
    return total, generators


def device_powers(generators):
    """Each device's own entry, without the parts (.id, .1overf, _thermal) listed under it."""
    names = set(generators)
    devices = {}
    for name, value in generators.items():
        parents = [name[:k] for k, char in enumerate(name) if char in "._" and name[:k] in names]
        if not parents:
            devices[name] = value
    return devices


def largest(powers, count):
    """The count largest (name, power), largest first; equal powers in name order."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))[:count]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


class Netlist:
    """Instances of the run's deck and cells, so a device is named by its block, instance and nets."""

    def __init__(self, *paths):
        self.cells = {None: {}}
        for path in paths:
            if not Path(path).exists():
                raise MeasureError(f"missing netlist {path}")
            scope = None
            for line in logical_lines(Path(path).read_text()):
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                head = words[0].lower()
                if head == ".subckt":
                    scope = words[1].lower()
                    self.cells[scope] = {}
                elif head == ".ends":
                    scope = None
                elif head.startswith("x"):
                    plain = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
                    if plain:
                        self.cells.setdefault(scope, {})[head] = (plain[-1].lower(), plain[:-1])

    def place(self, device):
        """(instance path, cell, nets, part inside the cell) of an ngspice device name."""
        parts = device.split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        scope, path = None, []
        for depth, part in enumerate(parts):
            found = self.cells.get(scope, {}).get(part)
            if found is None:
                break
            path.append(part)
            cell, nets = found
            if cell not in self.cells:
                return ".".join(path), cell, nets, ".".join(parts[depth + 1:])
            scope = cell
        return ".".join(parts), "", [], ""


def contributions(netlist, devices):
    """Power of each kit instance of the design, its parts summed (a resistor's heads and body)."""
    grouped = {}
    for device, power in devices.items():
        name, cell, nets, _ = netlist.place(device)
        entry = grouped.setdefault(name, [cell, nets, 0.0])
        entry[2] += power
    return grouped


def block_of(path, nets):
    """The top's instance that holds a device: from its path, or in the flat macro from its inner nets."""
    if path[0] != "xdut":
        return "bench"
    if len(path) > 2:
        return path[1]
    for net in nets:
        prefix = net.lower().split("_")[0]
        if prefix in BLOCKS and "_" in net:
            return prefix
    return "top_nets"


def resistor_powers(netlist, devices, block="xdut"):
    """(body, heads) power of the res_xhigh_po instances inside block; every one of the design is the v-to-i's."""
    body = heads = 0.0
    for device, power in devices.items():
        name, cell, _, part = netlist.place(device)
        # magic names the kit cell by its width (sky130_fd_pr__res_xhigh_po_0p35)
        if not cell.startswith(RESISTOR) or not name.startswith(block + "."):
            continue
        if "body" in part:
            body += power
        else:
            heads += power
    return body, heads


def checked_total(spectrum, shares, what):
    frequencies, densities = spectrum
    power = integrate(frequencies, densities)
    total, generators = shares
    if abs(power / total - 1) > TOTAL_TOLERANCE:
        raise MeasureError(f"{what}: the spectrum integrates to {power:.4g} V^2 and ngspice's total is {total:.4g} V^2")
    devices = device_powers(generators)
    summed = sum(devices.values())
    if abs(summed / total - 1) > TOTAL_TOLERANCE:
        raise MeasureError(f"{what}: the devices sum to {summed:.4g} V^2 of the total {total:.4g} V^2")
    negative = -sum(value for value in devices.values() if value < 0)
    if negative > NEGATIVE_LIMIT * total:
        worst = min(devices, key=devices.get)
        raise MeasureError(f"{what}: devices give {negative / total * 100:.2g}% negative noise power, most of it {worst}")
    return power, total, devices, negative / total


def analyse(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.exists():
        raise MeasureError("missing run.log")
    reason = started(read_op(log.read_text(errors="replace")))
    if reason:
        raise MeasureError(f"not started, no figure: {reason}")
    netlist = Netlist(folder / "cells.spice", folder / "run.sp")

    spectrum = read_spectrum(folder / "noise_vref.dat")
    power, total, devices, negative = checked_total(spectrum, read_shares(folder / "noise_vref_shares.txt"), "vref")
    figures = {"noise_uv_rms": math.sqrt(power) * 1e6}
    for name, frequency in SPOTS.items():
        figures[name] = math.sqrt(density_at(*spectrum, frequency)) * 1e9
    figures["noise_negative_pct"] = negative * 100

    blocks = {}
    for device, value in devices.items():
        name, _, nets, _ = netlist.place(device)
        block = block_of(name.split("."), nets)
        blocks[block] = blocks.get(block, 0.0) + value
    for block in sorted(blocks):
        figures[f"share_{block}_pct"] = blocks[block] / total * 100

    grouped = contributions(netlist, devices)
    ranked = largest({name: entry[2] for name, entry in grouped.items()}, TOP)
    figures["top_share_pct"] = ranked[0][1] / total * 100
    lines = []
    for rank, (name, value) in enumerate(ranked, 1):
        cell, nets, _ = grouped[name]
        lines.append(f"contributor {rank}: {name} {cell} ({' '.join(nets)}) {value / total * 100:.3g}%")

    body, heads = resistor_powers(netlist, devices)
    figures["vtoi_r_vref_pct"] = (body + heads) / total * 100

    iout_spectrum = read_spectrum(folder / "noise_iout0.dat")
    iout_power, iout_total, iout_devices, _ = checked_total(
        iout_spectrum, read_shares(folder / "noise_iout0_shares.txt"), "iout0")
    figures["iout0_noise_uv_rms"] = math.sqrt(iout_power) * 1e6
    body, heads = resistor_powers(netlist, iout_devices)
    if heads <= 0:
        raise MeasureError("no res_xhigh_po of the v-to-i shows in the noise at iout0")
    # ngspice turns a resistor whose value reads node voltages into a B source, which is
    # noiseless unless enable_noisy_r is set before the deck is read
    if body <= 0:
        raise MeasureError("the bodies of the v-to-i's res_xhigh_po make no noise at iout0, only their heads do; "
                           "ngspice needs `set enable_noisy_r` in [spice] init for the body's thermal noise")
    figures["vtoi_r_iout0_pct"] = (body + heads) / iout_total * 100
    figures["vtoi_r_body_to_heads"] = body / heads
    return figures, lines


def main(argv):
    if len(argv) != 1:
        print("usage: noise.py", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        figures, lines = analyse(folder)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
