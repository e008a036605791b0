"""The lane's fixed mismatch draw: delvtrand on every transistor, keyed by its instance path.

The draw for a device depends only on the seed's name and the device's path in the lane
(xlane.xvtc2.n7), so a block deck that places a cell under a local name gets the same
values as the lane when it maps that name to the cell's lane path."""

import hashlib
import math
import pathlib
import re

SEED_NAME = "maywake-lane-draw-1"
SIGMA_V = 0.015


def read_subckts(texts):
    """Subcircuit name -> list of (instance, kind, target): kind 'n' for a device
    (target its model), 'x' for a subcircuit instance (target the subcircuit)."""
    subckts = {}
    current = None
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif current is None:
                continue
            elif head[0] == "n":
                subckts[current].append((head, "n", words[5].lower()))
            elif head[0] == "x":
                pins = [word for word in words[1:] if "=" not in word]
                subckts[current].append((head, "x", pins[-1].lower()))
    return subckts


def devices(subckts, subckt, path):
    """(device path, model) of every transistor below an instance at path."""
    found = []
    for instance, kind, target in subckts[subckt.lower()]:
        if kind == "n":
            found.append((f"{path}.{instance}", target))
        elif target in subckts:
            found.extend(devices(subckts, target, f"{path}.{instance}"))
    return found


def draw(path, seed_name=SEED_NAME, sigma=SIGMA_V):
    """A Gaussian value for one device path, by Box-Muller on a hash of seed and path."""
    digest = hashlib.sha256(f"{seed_name}:{path.lower()}".encode()).digest()
    first = (int.from_bytes(digest[:8], "big") + 0.5) / 2**64
    second = int.from_bytes(digest[8:16], "big") / 2**64
    return sigma * math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)


def alter_lines(subckts, placements, seed_name=SEED_NAME, sigma=SIGMA_V):
    """ngspice alter commands for cells placed in a deck.

    placements: (local instance path, subcircuit, lane path) for each placed cell,
    for example ("xvtc", "vtc", "xlane.xvtc2")."""
    lines = []
    for local, subckt, lane_path in placements:
        for device, _model in devices(subckts, subckt, lane_path):
            local_device = local + device[len(lane_path):]
            value = draw(device, seed_name, sigma)
            lines.append(f"alter @n.{local_device.lower()}[delvtrand] = {value:.6e}")
    return lines


def subckts_from_files(paths):
    return read_subckts([pathlib.Path(path).read_text() for path in paths])


def included_files(netlist):
    """Files that a cells.spice of .include lines names."""
    text = pathlib.Path(netlist).read_text()
    return [match.group(1) for match in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I)]
