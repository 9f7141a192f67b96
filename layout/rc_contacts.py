"""Magic's rc extraction of ttd_fine_core with the fingers' contacts counted once and as drawn.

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
"""
import re
import sys
from collections import defaultdict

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


def net(node):
    return node.split("__", 1)[0]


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


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt ttd_fine_core ") for line in lines):
        raise SystemExit(f"{source}: no ttd_fine_core subcircuit")
    out, fingers, magic = correct(lines)
    header = [
        f"* generated by layout/rc_contacts.py from {source}: nrd = nrs = 0 on {fingers} fingers, "
        f"whose strips Magic holds, and {len(magic)} end strips from {min(magic):.4g} to {max(magic):.4g} Ohm "
        f"set to the drawn {END_OHMS:.4g} Ohm (diffusion, licons at {LICON_OHMS:g} Ohm, mcons and met1)",
    ]
    with open(target, "w") as handle:
        handle.write("\n".join(header + out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: rc_contacts.py RC_EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
