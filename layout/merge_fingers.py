"""Joins the fingers of each drawn MOSFET in Magic's extraction of ttd_fine_core into the schematic's instances.

Magic netlists a 40-finger switch as 40 devices, and ngspice then runs the whole-line transients about
six times slower. Fingers are joined where gate, bulk, model, length and the unordered pair of drain and
source nets are equal, since Magic names either strip of a finger its drain. A joined set of a multiple
of five fingers is split again into devices of five, as the schematic holds each series switch: the
body taps divide it into groups of five fingers, and the kit's body network is per instance. Every
net is kept as extracted, with every capacitor but the two kinds below.

Each joined device gets nrd and nrs from its drawn strips. The kit's nfet_01v8 defaults to
nrd = nrs = 0.14 / w, which is 12.9 Ohm on each side of a 5 um finger, as if every finger had a
contact column of its own. The drawn strips are shared by two fingers, so a side of a group holds
its licons (14 to a strip, 185 Ohm each in Magic's tech) in parallel with the half strip of
diffusion between each gate and its contacts (120 Ohm a square over 0.145 by 5 um, 3.48 Ohm). The
kit turns nrd into Ohm through its rsh of 89.1 nf / w + 443.5, 461.3 Ohm for 5 um fingers.

Magic counts met4 over met3 under each MIM plate as wiring (0.08403 fF per um2, its default met4 to
met3 overlap), although the capm plate between them carries the top-plate net and the cap_mim_m3_1
model already holds that area. That count is taken off the wiring capacitor between the MIM's two nets.

Each switch of an SPDT has an isolated p-well of its own (its bulk), and the four wells share a deep
n-well that reaches VDD through a chain of res_high_po. Magic counts the junction between a p-well
and the deep n-well as a linear 120 aF per um2 of p-well. The kit's pw2dn junction at the drawn size
is two to three times that, so that count is replaced by the kit's small-signal value at 1.8 V of
reverse bias for that well's area and perimeter. It stays a linear capacitor, because the core's
extraction must match its schematic device for device and no drawn device stands for the junction.
The deep n-well's own junction to the substrate stays as Magic counts it. The well's resistance to
the ring's end taps is put in series with the feed, since every junction lies on the same deep
n-well.
"""
import re
import sys
from collections import OrderedDict, defaultdict

DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")
MIM = re.compile(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$")
RESISTOR = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_high_po\S*) (.*)$")
WIRE = re.compile(r"^(C\S+) (\S+) (\S+) (\S+)$")
BODY = re.compile(r"^xb(\d)_body_(in|out)_(sa|sb|ha|hb)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
GROUP = 5
MIM_OVERLAP = 0.08403e-15  # F per um2 of MIM plate

# DIFFUSION CONTACTS
STRIP = 0.29  # um, source and drain strip width
LICON_OHMS = 185.0  # a licon on n-diffusion
LICON_PITCH = 0.34
DIFFUSION_OHMS = 120.0 * 0.145  # Ohm um, gate edge to the contact column

# WELLS
WELLS = 8  # one deep n-well an SPDT
FEED_SEGMENTS = 8
LONGEST_SEGMENT = 40.0  # um; a longer res_high_po is lumped too coarsely by the kit's model
# p-well of each switch inside the n-well ring and its walls, area in um2 and perimeter in um
PWELL = {"s": (137.46, 59.0), "h": (29.232, 21.68)}  # series 23.7 x 5.8 um, shunt 5.04 x 5.8 um
MAGIC_PWELL = 0.120e-15  # F per um2, Magic's p-well over deep n-well
# Magic adds the fringe of the body taps' metal onto the n-well walls and ring to the same capacitor
# (0.3 fF a series well, 1.0 fF a shunt well); it is kept, and a larger rest means a well of another size
MAX_WIRING = 1.5e-15
PWELL_AREA = 0.2375e-15  # F per um2, kit pw2dn at 1.8 V reverse, tt
PWELL_PERIMETER = 0.2653e-15  # F per um
WELL_OHMS = 800  # deep n-well and ring from the junctions to the two end taps, hand count


def junction(kind):
    area, perimeter = PWELL[kind]
    return PWELL_AREA * area + PWELL_PERIMETER * perimeter


def parameters(text):
    return dict(item.split("=", 1) for item in text.split())


def join(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            out.append(line)
            continue
        drain, gate, source, bulk, model = match.group(2, 3, 4, 5, 6)
        params = parameters(match.group(7))
        if "nf" in params or "m" in params or any(key not in params for key in SUMMED + ("l",)):
            raise ValueError(f"unexpected device line: {line}")
        key = (frozenset((drain, source)), gate, bulk, model, params["l"])
        if key not in groups:
            # the first finger's orientation names the joined device's drain
            groups[key] = {"name": match.group(1), "drain": drain, "source": source, "count": 0,
                           "slot": len(out), **{name: 0.0 for name in SUMMED}}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        flipped = drain != group["drain"]
        group["w"] += float(params["w"])
        group["ad"] += float(params["as" if flipped else "ad"])
        group["as"] += float(params["ad" if flipped else "as"])
        group["pd"] += float(params["ps" if flipped else "pd"])
        group["ps"] += float(params["pd" if flipped else "ps"])

    for (_, gate, bulk, model, length), group in groups.items():
        count = group["count"]
        parts = count // GROUP if count % GROUP == 0 else 1
        fingers = count // parts
        sizes = {name: group[name] / parts for name in SUMMED}
        sizes["nrd"], sizes["nrs"] = contacts(sizes, fingers)
        text = " ".join(f"{name}={value:.6g}" for name, value in sizes.items())
        out[group["slot"]] = "\n".join(
            f"{group['name']}{'_' + str(part) if parts > 1 else ''} {group['drain']} {gate} {group['source']} "
            f"{bulk} {model} l={length} nf={fingers} {text}" for part in range(parts))
    devices = sum(group["count"] // GROUP if group["count"] % GROUP == 0 else 1 for group in groups.values())
    return out, devices, sum(group["count"] for group in groups.values())


def contacts(sizes, fingers):
    """nrd and nrs of one device of `fingers` fingers from the strips that its ad and as cover."""
    finger = sizes["w"] / fingers
    licons = int((finger - 0.12 + 0.17) / LICON_PITCH)
    rsh = 89.1 * fingers / sizes["w"] + 443.5
    values = []
    for area in (sizes["ad"], sizes["as"]):
        strips = area / (STRIP * finger)
        if strips < 1 or abs(strips - round(strips)) > 1e-3:
            raise ValueError(f"{area:g} um2 of diffusion is not whole {STRIP} um strips of {finger:g} um")
        ohms = LICON_OHMS / (licons * round(strips)) + DIFFUSION_OHMS / finger / fingers
        values.append(ohms / rsh)
    return values


def without_mim_overlap(lines):
    """Takes Magic's met4 over met3 count under every MIM plate off the wiring between its two nets."""
    overlap = {}
    for line in lines:
        match = MIM.match(line)
        if match:
            params = parameters(match.group(3))
            pair = frozenset(match.group(1, 2))
            overlap[pair] = overlap.get(pair, 0.0) + MIM_OVERLAP * float(params["w"]) * float(params["l"])
    out, removed = [], 0.0
    for line in lines:
        match = WIRE.match(line)
        pair = match and frozenset(match.group(2, 3))
        if match and pair in overlap:
            farads, count = float(match.group(4)), overlap.pop(pair)
            if farads < count:
                raise ValueError(f"{line}: less wiring than the MIM overlap of {count:.4g} F")
            removed += count
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {farads - count:.6g}"
        out.append(line)
    if overlap:
        raise ValueError(f"no wiring capacitor beside the MIMs on {sorted(map(sorted, overlap))}")
    return out, removed


def well_feeds(lines, supply="VDD"):
    """The far end of every res_high_po chain from the supply, with the index of the line of the
    segment that reaches it."""
    resistors = {}
    touches = defaultdict(list)
    for index, line in enumerate(lines):
        match = RESISTOR.match(line)
        if match:
            ends = match.group(2, 3)
            length = float(parameters(match.group(6))["l"])
            if length > LONGEST_SEGMENT:
                raise ValueError(f"{line}: a res_high_po longer than {LONGEST_SEGMENT:g} um is drawn as "
                                 f"segments, so that the kit's lumped model holds")
            resistors[index] = ends
            for end in ends:
                touches[end].append(index)
        elif line.startswith(("X", "M", "R", "D")):
            for net in line.split()[1:]:
                if "=" not in net:
                    touches[net].append(None)

    feeds = {}
    for start in touches.get(supply, []):
        if start is None:
            continue
        net, index, segments = supply, start, 0
        while True:
            segments += 1
            ends = resistors[index]
            net = ends[1] if ends[0] == net else ends[0]
            others = [other for other in touches[net] if other != index]
            if len(others) != 1 or others[0] is None or net == supply:
                break
            index = others[0]
        if segments == FEED_SEGMENTS:
            feeds[net] = index
        elif segments > 1:
            raise ValueError(f"a res_high_po chain of {segments} segments from {supply} to {net}")
    return feeds


def with_well_junctions(lines, bodies):
    """Names each SPDT's deep n-well after its p-wells, puts the kit's pw2dn value between each p-well
    and it, and the well's own resistance in series with its feed."""
    feeds = well_feeds(lines)
    junctions = {}
    for index, line in enumerate(lines):
        match = WIRE.match(line)
        if not match:
            continue
        nets = match.group(2, 3)
        for body, well in (nets, nets[::-1]):
            if body in bodies and well in feeds:
                if body in junctions:
                    raise ValueError(f"two capacitors between {body} and deep n-wells")
                junctions[body] = (index, well, float(match.group(4)))
    wells = defaultdict(list)
    for body, (_, well, _) in junctions.items():
        wells[well].append(body)
    if len(feeds) != WELLS or len(wells) != WELLS or len(junctions) != 4 * WELLS:
        raise ValueError(f"{len(feeds)} well feeds and {len(junctions)} p-well junctions on {len(wells)} deep "
                         f"n-wells found, {WELLS} feeds and four p-wells on each of {WELLS} deep n-wells expected")

    names, values = {}, {}
    for well, members in wells.items():
        matches = [BODY.match(body) for body in members]
        if not all(matches):
            raise ValueError(f"p-well nets {sorted(members)} are not all named xbN_body_in_KIND or "
                             f"xbN_body_out_KIND")
        spdts = {match.group(1, 2) for match in matches}
        kinds = sorted(match.group(3) for match in matches)
        if len(spdts) != 1 or kinds != ["ha", "hb", "sa", "sb"]:
            raise ValueError(f"the p-wells {sorted(members)} on one deep n-well are not the four of one SPDT")
        bit, side = spdts.pop()
        names[well] = f"b{bit}_well_{side}"
        for body, match in zip(members, matches):
            kind = match.group(3)[0]
            wiring = junctions[body][2] - MAGIC_PWELL * PWELL[kind][0]
            if not -0.02 * MAGIC_PWELL * PWELL[kind][0] <= wiring <= MAX_WIRING:
                raise ValueError(f"{body}: {junctions[body][2] * 1e15:.4g} fF to its deep n-well is not Magic's "
                                 f"count for {PWELL[kind][0]} um2 of p-well with its wiring, so the drawn well "
                                 f"changed size")
            values[junctions[body][0]] = (body, junction(kind) + wiring)

    out = []
    for index, line in enumerate(lines):
        fields = line.split()
        if index in values:
            body, farads = values[index]
            well = junctions[body][1]
            fields = [fields[0], body, well, f"{farads:.6g}"]
        for well, feed in feeds.items():
            if index == feed:
                fields = [f"{names[well]}_taps" if field == well else field for field in fields]
                out.append(f"Rwell_{names[well]} {names[well]} {names[well]}_taps {WELL_OHMS}")
        if any(field in names for field in fields) or index in feeds.values() or index in values:
            line = " ".join(names.get(field, field) for field in fields)
        out.append(line)
    return out


def bulks(lines):
    return {match.group(5) for line in lines if (match := DEVICE.match(line))}


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt ttd_fine_core ") for line in lines):
        raise SystemExit(f"{source}: no ttd_fine_core subcircuit")
    bodies = bulks(lines) - {"VSS"}
    joined, devices, fingers = join(lines)
    joined, removed = without_mim_overlap("\n".join(joined).splitlines())
    joined = with_well_junctions(joined, bodies)
    header = [
        f"* generated by layout/merge_fingers.py from {source}: {fingers} extracted fingers joined "
        f"into {devices} devices, {removed * 1e15:.4g} fF of met4 over met3 under the MIMs taken off",
        f"* each p-well to deep n-well capacitor is the kit's pw2dn at 1.8 V reverse for its well "
        f"({junction('s') * 1e15:.4g} fF a series well, {junction('h') * 1e15:.4g} fF a shunt well, in place "
        f"of Magic's area count, its wiring kept), and each deep n-well reaches its feed through {WELL_OHMS} Ohm, an "
        f"estimate of its own resistance",
        f"* nrd and nrs from each device's drawn strips at {LICON_OHMS:g} Ohm a licon, with the diffusion "
        f"between gate and contacts",
    ]
    with open(target, "w") as handle:
        handle.write("\n".join(header + joined) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
