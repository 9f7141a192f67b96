"""Magic's rc extraction of ttd_fine_core with the fingers' contacts counted once and as drawn, and
the ground joined at every VSS pin.

Magic's resistance extraction holds each source and drain strip: the diffusion from each gate to
the strip's contact column, the licons, the li, the mcons and the met1 strip down to its bus. The
kit's nfet_01v8 holds the same resistance again through its default nrd = nrs = 0.14 / w, so every
finger here gets nrd = nrs = 0.

A strip shared by two fingers comes out of Magic as about 15.8 Ohm of contacts and strip metal
behind 3.48 Ohm of diffusion for each finger, which is what is drawn. A strip at the end of a group
serves one finger, and Magic joins that finger to the strip at one point and runs its current
along the strip's diffusion (120 Ohm a square) from contact to contact, about 93 Ohm in all,
although the channel feeds the strip along its whole width. Every resistor on such a terminal is
scaled so that the terminal sees the drawn strip: its diffusion, its licons at 185 Ohm each, its
mcons at 9.3 Ohm each and its met1.

The core has a VSS pin at every SPDT, and the line ties every one of them to its ground. Magic's rc
extraction makes the VSS port at one of them alone (signoff keeps one label a net for it), and
signoff's node reduction then leaves no node of the strap at the other pins, so the return of every
far MIM and shunt would run along the met5 strap to that one pin. The ground is therefore rebuilt
from Magic's own resistor network of VSS (flat.spice and flat.res.ext, which signoff extract leaves in
its run folder): the node under every other VSS pin is joined into the port, and the network is
reduced again, exactly, onto the nodes that the rc netlist keeps. Without the join that reduction
equals signoff's, which is checked. VDD is left as it is: its rail carries only the well feeds, whose
50 kOhm it changes by less than 0.3 %.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from merge_fingers import DIFFUSION_OHMS, GROUP, LICON_OHMS, LICON_PITCH

FINGER = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__nfet_01v8) (.*)$")
RESISTOR = re.compile(r"^(R\S+) (\S+) (\S+) (\S+)$")
WIDTH = 5.0  # um, every drawn finger
MCON_OHMS = 9.3
MCONS = 13  # a strip's mcon column
STRIP_METAL = 1.4  # Ohm, the 0.23 um met1 strip from its contacts to the bus, by hand
SHARED = 20.0  # Ohm; a terminal on a shared strip sees about 6 Ohm in Magic's netlist
# Ohm, a terminal on an end strip: about 93 Ohm, or about 50 Ohm where signoff's node reduction keeps
# a node of the strip beside it
END = (40.0, 150.0)
LINK = 10e3  # Ohm, least resistor between two end strips
END_OHMS = DIFFUSION_OHMS / WIDTH + LICON_OHMS / int((WIDTH - 0.12 + 0.17) / LICON_PITCH) \
    + MCON_OHMS / MCONS + STRIP_METAL


# PIN JOIN
GROUND = "VSS"
PIN_TOLERANCE = 0.05  # um between a pin and its node in Magic's network
LEAST_CONDUCTANCE = 1e-9  # S; a weaker link of the reduced network is left out
CHECK_TOLERANCE = 1e-3  # relative, the reduction without the join against signoff's
SCALE = re.compile(r"^scale (\S+) (\S+) (\S+)$")
RNODE = re.compile(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) \S+$')


def net(node):
    return node.split("__", 1)[0]


def pins_of(path, name):
    """Places of every pin of one name in the layout script's pin file."""
    places = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"{path}: not a pin line: {line.strip()}")
            if fields[0] == name:
                places.append((float(fields[2]), float(fields[3])))
    if not places:
        raise ValueError(f"{path}: no {name} pin")
    return places


def magic_network(folder, label):
    """Resistors of one net as Magic's ext2spice wrote them (flat.spice) and the place of each of its
    nodes in um (flat.res.ext)."""
    folder = Path(folder)
    resistors, places, unit = [], {}, None
    with open(folder / "flat.spice") as handle:
        for line in handle:
            if not line.startswith("R"):
                continue
            fields = line.split()
            ends = [field == label or field.startswith(label + ".") for field in fields[1:3]]
            if all(ends):
                resistors.append((fields[1], fields[2], float(fields[3])))
            elif any(ends):
                raise ValueError(f"{folder / 'flat.spice'}: a resistor from {label} to another net: {line.strip()}")
    with open(folder / "flat.res.ext") as handle:
        for line in handle:
            if unit is None and (match := SCALE.match(line.strip())):
                unit = float(match.group(3)) * 1e-8  # um, from Magic's lambda in centimicrons
            elif (match := RNODE.match(line.strip())) and (match.group(1) == label
                                                            or match.group(1).startswith(label + ".")):
                if unit is None:
                    raise ValueError(f"{folder / 'flat.res.ext'}: node before the scale line")
                places[match.group(1)] = (int(match.group(2)) * unit, int(match.group(3)) * unit)
    if not resistors or label not in places:
        raise ValueError(f"{folder}: no resistor network of {label} with its port")
    return resistors, places


def netlist_name(node, label, name=GROUND):
    """The rc netlist's name of one of Magic's nodes: the port is the net, a piece is NET__piece."""
    return name if node == label else f"{name}__{node.replace('.', '')}"


def reduced(resistors, kept):
    """Conductance matrix of the resistor network reduced onto the `kept` nodes (the Schur complement
    of its Laplacian); every node off that list must reach one on it."""
    nodes = sorted({node for resistor in resistors for node in resistor[:2]} | set(kept))
    index = {node: position for position, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for first, second, ohms in resistors:
        if first == second:
            continue
        if ohms <= 0:
            raise ValueError(f"resistor of {ohms} Ohm between {first} and {second}")
        i, j, g = index[first], index[second], 1 / ohms
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [g, g, -g, -g]
    size = len(nodes)
    laplacian = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    keep = np.array([index[node] for node in kept])
    rest = np.setdiff1d(np.arange(size), keep)
    full = laplacian[keep][:, keep].toarray()
    if len(rest) == 0:
        return full
    inner = laplacian[rest][:, rest].tocsc()
    try:
        solved = splu(inner).solve(laplacian[rest][:, keep].toarray())
    except RuntimeError as error:
        raise ValueError(f"part of the network reaches no kept node ({error})") from None
    return full - laplacian[keep][:, rest] @ solved


def join_pins(lines, folder, pins):
    """The rc netlist with the ground rebuilt from Magic's network and every VSS pin's node joined into
    the port; returns the lines, the number of pins joined and how far the reduction without the join
    lies from signoff's."""
    labels = {piece.split("__", 1)[1].split("x", 1)[0] + "x" for line in lines if line.startswith(("X", "R", "C"))
              for piece in line.split()[1:] if piece.startswith(GROUND + "__")}
    if len(labels) != 1:
        raise ValueError(f"the rc netlist names the pieces of {GROUND} after {len(labels)} labels, one expected")
    label = labels.pop()
    resistors, places = magic_network(folder, label)

    # the node under every pin; one of them is Magic's port
    joined = []
    for x, y in pins:
        node, distance = min(((node, np.hypot(px - x, py - y)) for node, (px, py) in places.items()),
                             key=lambda item: item[1])
        if distance > PIN_TOLERANCE:
            raise ValueError(f"no node of {GROUND} in Magic's network at the pin at ({x:g}, {y:g}) um "
                             f"(nearest {distance:.3g} um off)")
        joined.append(node)
    if label not in joined:
        raise ValueError(f"Magic's {GROUND} port at {places[label]} um is at none of the {len(pins)} pins")

    # the nodes that the rc netlist keeps, in Magic's names
    names = {netlist_name(node, label): node for node in places}
    kept = set()
    for line in lines:
        if line.startswith(("X", "R", "C")):
            for field in line.split()[1:]:
                if net(field) == GROUND and "=" not in field:
                    if field not in names:
                        raise ValueError(f"{field} of the rc netlist is not a node of Magic's network")
                    kept.add(names[field])
    kept = sorted(kept | {label})

    # signoff's reduction is the same network seen from the kept nodes
    position = {node: index for index, node in enumerate(kept)}
    signoff = np.zeros((len(kept), len(kept)))
    for line in lines:
        match = RESISTOR.match(line)
        if match and net(match.group(2)) == GROUND and net(match.group(3)) == GROUND:
            i, j = position[names[match.group(2)]], position[names[match.group(3)]]
            g = 1 / float(match.group(4))
            signoff[i, i] += g
            signoff[j, j] += g
            signoff[i, j] -= g
            signoff[j, i] -= g
    ours = reduced(resistors, kept)
    error = np.abs(ours - signoff).max() / np.abs(np.diag(signoff)).max()
    if error > CHECK_TOLERANCE:
        raise ValueError(f"Magic's {GROUND} network reduced onto the rc netlist's nodes differs from "
                         f"signoff's by {error:.3g} of the largest conductance")

    # the same with every pin's node in the port
    merge = {node: label for node in joined}
    merged = [(merge.get(first, first), merge.get(second, second), ohms) for first, second, ohms in resistors]
    kept = sorted({merge.get(node, node) for node in kept})
    conductance = reduced(merged, kept)

    out = []
    for line in lines:
        match = RESISTOR.match(line)
        if match and net(match.group(2)) == GROUND and net(match.group(3)) == GROUND:
            continue
        if line.startswith(".ends") and line.split()[1:2] in ([], ["ttd_fine_core"]):
            count = 0
            for i in range(len(kept)):
                for j in range(i + 1, len(kept)):
                    if -conductance[i, j] > LEAST_CONDUCTANCE:
                        out.append(f"Rjoin{count} {netlist_name(kept[i], label)} {netlist_name(kept[j], label)} "
                                   f"{-1 / conductance[i, j]:.6g}")
                        count += 1
        if line.startswith(("X", "C")):
            fields = line.split()
            line = " ".join(netlist_name(merge[names[field]], label) if field in names and names[field] in merge
                            else field for field in fields)
        out.append(line)
    return out, len(set(joined)) - 1, error


def correct(lines):
    """Returns the lines with every finger's nrd and nrs at 0 and every end strip as drawn, the
    count of fingers and the end strips' resistance as Magic gave it."""
    terminals, fingers = {}, defaultdict(int)
    out = list(lines)
    for index, line in enumerate(lines):
        match = FINGER.match(line)
        if not match:
            continue
        params = dict(item.split("=", 1) for item in match.group(7).split())
        if any(key in params for key in ("nf", "nrd", "nrs", "m")) or float(params["w"]) != WIDTH:
            raise ValueError(f"not a {WIDTH:g} um finger as Magic writes it: {line}")
        for node in match.group(2, 4):
            terminals[node] = net(match.group(3))
        fingers[net(match.group(3))] += 1
        out[index] = f"{line} nrd=0 nrs=0"
    if not fingers:
        raise ValueError("no nfet_01v8 finger in the netlist")

    touching = defaultdict(list)
    for index, line in enumerate(lines):
        match = RESISTOR.match(line)
        if match:
            for node in match.group(2, 3):
                if node in terminals:
                    touching[node].append(index)
    bare = sorted(set(terminals) - set(touching))
    if bare:
        raise ValueError(f"{len(bare)} finger terminals without resistance (is it an rc extraction?), "
                         f"such as {bare[0]}")

    ends, factors = defaultdict(int), {}
    magic = []
    for node, indices in touching.items():
        ohms = 1 / sum(1 / float(RESISTOR.match(lines[index]).group(4)) for index in indices)
        if ohms < SHARED:
            continue
        if not END[0] < ohms < END[1]:
            raise ValueError(f"finger terminal {node} sees {ohms:.4g} Ohm, neither a shared strip "
                             f"(under {SHARED:g}) nor an end strip ({END[0]:g} to {END[1]:g})")
        ends[terminals[node]] += 1
        magic.append(ohms)
        factors[node] = END_OHMS / ohms

    # A resistor between two end strips, which Magic's node reduction leaves, takes the mean of
    # their factors; it must be far larger than a strip to be left that way.
    for index in sorted({index for node in factors for index in touching[node]}):
        name, first, second, value = RESISTOR.match(lines[index]).groups()
        scale = [factors[node] for node in (first, second) if node in factors]
        if len(scale) == 2 and float(value) < LINK:
            raise ValueError(f"{lines[index]}: two end strips joined by less than {LINK:g} Ohm")
        out[index] = f"{name} {first} {second} {float(value) * sum(scale) / len(scale):.6g}"

    # two end strips to a group, as the taps divide the fingers
    for gate, count in fingers.items():
        groups = count // GROUP if count % GROUP == 0 else 1
        if ends[gate] != 2 * groups:
            raise ValueError(f"{gate}: {ends[gate]} end strips found on {count} fingers, {2 * groups} expected")
    return out, sum(fingers.values()), magic


def main(source, magic, pins, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt ttd_fine_core ") for line in lines):
        raise SystemExit(f"{source}: no ttd_fine_core subcircuit")
    lines, joined, error = join_pins(lines, magic, pins_of(pins, GROUND))
    out, fingers, magic_ohms = correct(lines)
    header = [
        f"* generated by layout/rc_contacts.py from {source}: nrd = nrs = 0 on {fingers} fingers, "
        f"whose strips Magic holds, and {len(magic_ohms)} end strips from {min(magic_ohms):.4g} to "
        f"{max(magic_ohms):.4g} Ohm set to the drawn {END_OHMS:.4g} Ohm (diffusion, licons at "
        f"{LICON_OHMS:g} Ohm, mcons and met1)",
        f"* {GROUND} rebuilt from Magic's network in {magic} with {joined} more pins of {pins} joined into its "
        f"port; without the join it is signoff's reduction within {error:.2g} of the largest conductance",
    ]
    with open(target, "w") as handle:
        handle.write("\n".join(header + out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: rc_contacts.py RC_EXTRACTED.spice MAGIC_RC_FOLDER CORE.pins OUT.spice")
    main(*sys.argv[1:])
