"""Joins the fingers of each drawn MOSFET in Magic's extraction of ttd_fine_core into the schematic's instances.

Magic netlists a 40-finger switch as 40 devices, and ngspice then runs the whole-line transients about
six times slower. Fingers are joined where gate, bulk, model, length and the unordered pair of drain and
source nets are equal, since Magic names either strip of a finger its drain. A joined set of a multiple
of ten fingers is split again into devices of ten, as the schematic holds each series switch: the
body taps divide it into groups of ten fingers, and the kit's body network is per instance. Every
net is kept as extracted, with every capacitor. That includes each SPDT's isolated p-well, on which
Magic lands the bulks of all its devices and the body resistor, and its capacitance to the deep
n-well (Magic's 120 aF per um2 of p-well over deep n-well, 45.4 fF an SPDT, in the wiring
capacitor from the body net to VDD, since the deep n-well is tied to the VDD rail through its ring).

Magic counts met4 over met3 under each MIM plate as wiring (0.08403 fF per um2, its default met4 to
met3 overlap), although the capm plate between them carries the top-plate net and the cap_mim_m3_1
model already holds that area. That count is taken off the wiring capacitor between the MIM's two nets.
"""
import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")
MIM = re.compile(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$")
WIRE = re.compile(r"^(C\S+) (\S+) (\S+) (\S+)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
GROUP = 10
MIM_OVERLAP = 0.08403e-15  # F per um2 of MIM plate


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
        sizes = " ".join(f"{name}={group[name] / parts:.6g}" for name in SUMMED)
        out[group["slot"]] = "\n".join(
            f"{group['name']}{'_' + str(part) if parts > 1 else ''} {group['drain']} {gate} {group['source']} "
            f"{bulk} {model} l={length} nf={fingers} {sizes}" for part in range(parts))
    devices = sum(group["count"] // GROUP if group["count"] % GROUP == 0 else 1 for group in groups.values())
    return out, devices, sum(group["count"] for group in groups.values())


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


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt ttd_fine_core ") for line in lines):
        raise SystemExit(f"{source}: no ttd_fine_core subcircuit")
    joined, devices, fingers = join(lines)
    joined, removed = without_mim_overlap(joined)
    header = (f"* generated by layout/merge_fingers.py from {source}: {fingers} extracted fingers joined "
              f"into {devices} devices, {removed * 1e15:.4g} fF of met4 over met3 under the MIMs taken off")
    with open(target, "w") as handle:
        handle.write("\n".join([header] + joined) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
