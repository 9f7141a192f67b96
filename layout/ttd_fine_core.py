import sys

import klayout.db as db

from merge_fingers import PWELL

# MIM SIDES
# Square cap_mim_m3_1 side in um at each coil terminal, equal to the schematic of ttd_fine_core.
# 0 or a missing entry leaves the slot with a bare met4 pad for the pin.
MIM_SIDE = {
    "B0_DS": 5.52, "B0_DE": 5.52, "B0_RS": 4.35, "B0_RE": 4.35,
    "B1_DS": 2.08, "B1_DM": 11.59, "B1_DE": 2.08, "B1_RS": 3.16, "B1_RM": 8.69, "B1_RE": 3.16,
    "B2_DS": 6.39, "B2_DM": 13.16, "B2_DE": 6.39, "B2_RS": 8.14, "B2_RM": 2.23, "B2_RE": 8.14,
    "B3_DS": 6.87, "B3_DM": 12.55, "B3_DN": 12.55, "B3_DE": 6.87, "B3_RS": 9.19, "B3_RM": 0, "B3_RE": 9.19,
}

# COM pad length from the schematic's l = (rpad - 137) / 115
RPAD = {0: 546, 1: 605, 2: 598, 3: 630}

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "nwell": (64, 20), "dnwell": (64, 18),
    "via4": (71, 44), "met5": (72, 20),
    "met1pin": (68, 16), "met2pin": (69, 16), "met4pin": (71, 16), "met5pin": (72, 16),
}

# DEVICE PITCHES
STRIP = 0.29  # source and drain strip, as in the schematic's ad and as
GATE = 0.15
FINGER = 5.0
SERIES_GROUPS = 8  # as many instances of the series device in the schematic
GROUP_FINGERS = 5
SHUNT_FINGERS = 8
TAP = 0.41  # p-tap width, one licon column
TAP_SPACE = 0.27  # tap to diffusion (difftap.3)
# A floated well that no other switch shares needs few taps: one in the middle gap of the series device
# keeps every n-diffusion within 15 um of a p-tap (LU.2.1), and the other gaps are bare diffusion spacing.
GROUP_GAP = TAP_SPACE
TAP_GAP = TAP + 2 * TAP_SPACE
TAPPED_GAPS = (SERIES_GROUPS // 2 - 1,)

# WELL WALLS
# Each switch has a p-well of its own, split from its neighbours by n-well walls over the SPDT's deep
# n-well. A wall keeps 0.34 um from n-diffusion (difftap.9) and 0.13 um from a p-tap (difftap.11),
# with a little added as to the ring.
WALL = 0.84  # nwell.1
WALL_TO_DIFF = 0.38
WALL_TO_TAP = 0.15

# SPDT FLOORPLAN, distances from the COM axis
SERIES_START = WALL / 2 + WALL_TO_DIFF  # wall on the axis between the two series devices
# between the series and shunt devices: the series well's tap, a wall and the shunt well's tap, with
# room for both body drops in met3 beside the COM bus and the shunt sources' bus
SHUNT_GAP = 2 * (TAP_SPACE + TAP + WALL_TO_TAP) + WALL
STACK = 1.0  # width of the MIM tabs and their via stacks
RISER = 4.0  # widest arm riser, met3 and met4 from the arm bus up to the MIM
TAB_CLEARANCE = 1.5
ARM_SLOT = 12.0
MID_SLOT = 26.0
SPDT_PITCH = 71.0
MID_PITCH = 28.0  # one mid slot and the gap to the next

# Y LEVELS
COM_BUS = (-2.0, -1.0)  # met1, under the COM strips
COM_UPPER = (-3.4, -1.0)  # met2 to met4 of the COM bus, fed at the axis
ARM_BUS = (5.6, 6.6)  # met1 to met3
BIAS_ROW = 8.0
VSS_RAIL = (8.6, 9.2)
SLOT_BASE = 9.8
SEL_BUS = (-6.2, -5.8)
SEL_B_BUS = (-7.0, -6.6)
VSS_BUS = (-14.8, -14.0)
GATE_ROW = -3.5
SHUNT_GATE_ROW = -4.5
RPAD_TOP = -4.4
BODY_BUS = (2.2, 2.8)  # met2 joining the body taps of one well
BODY_ROWS = (-11.6, -12.85)  # series and shunt wells' body resistors, below the COM pad
GROUND = (-0.6, 10.4)  # met5 ground strap, below the MIM slots
GROUND_VIA = (1.6, 3.4)  # met4 landing of each tap's via stack
PAD_TONGUE = (3.4, 6.6)  # met5 from the strap down to each COM pad's ground end, beside the COM pin
MIM_LANDING = (8.4, 9.8)  # met4 landing of each MIM bottom plate's tab
VDD_RAIL = (10.2, 11.0)  # met2 along the core, under the MIM tabs, to every well feed
WELL_TAP = (0.25, 0.66)  # n-tap in the ring's end, from the ring's inner edge
WELL_LINE = (9.4, 9.8)  # met2 joining the ring's two end taps, under the VDD rail

# WELL FEED
# Each SPDT's deep n-well reaches the VDD rail through eight res_high_po in series, drawn as eight
# resistors so that the kit's head and end capacitance of each instance are what is built.
FEED_SEGMENTS = 8
FEED_LENGTH = 5.3  # 0.35 um wide, 6.25 kOhm a segment with its head at tt
FEED_START = 22.5  # distance from the axis, on the side toward the bit's middle
FEED_ROW = 12.0  # lowest segment, above the VDD rail
FEED_PITCH = 1.25  # the rpm of neighbouring segments overlap and merge

# ISOLATED P-WELLS
# Each SPDT's devices sit in the holes of an n-well ring over its own deep n-well, one hole a switch,
# split by the walls above. The ring's inner edge keeps
# 0.34 um from the n-diffusions, the deep n-well reaches 1.03 um under the ring and the ring 0.4 um
# beyond the deep n-well (the kit's nwell.5a and 7 as Magic reads them); a little is added to each.
WELL_CLEARANCE = 0.4
RING_INSIDE = 1.1
RING_OUTSIDE = 0.45
HOLE = (-WELL_CLEARANCE, FINGER + WELL_CLEARANCE)
DNWELL = (HOLE[0] - RING_INSIDE, HOLE[1] + RING_INSIDE)
RING = (DNWELL[0] - RING_OUTSIDE, DNWELL[1] + RING_OUTSIDE)
RPM_HALF = 0.64  # rpm half width of a 0.35 um res_high_po

# The Y levels above are fixed, so they hold only for the finger length and pad sizes drawn here.
# Longer fingers would run the COM strips into the arm bus, which only LVS would then see.
assert round(ARM_BUS[0] - FINGER, 3) >= 0.6, "fingers reach the arm bus: raise ARM_BUS and everything above it"
assert GROUND_VIA[0] > 0 and GROUND_VIA[1] < FINGER, "tap vias must land within the finger row"
assert VSS_RAIL[1] < MIM_LANDING[1] <= GROUND[1] - 0.31, "MIM landings must sit on the ground strap"
assert BIAS_ROW - RPM_HALF - RING[1] >= 0.3, "arm bias resistors run into the n-well ring"
assert RPAD_TOP + 2.1 + 0.11 <= RING[0] - 0.2, "COM pad head runs into the n-well ring"
assert GATE_ROW + RPM_HALF <= RING[0] - 0.3, "gate resistors run into the n-well ring"
assert SEL_B_BUS[0] - 0.5 >= BODY_ROWS[0] + RPM_HALF and BODY_ROWS[1] - RPM_HALF >= VSS_BUS[1] + 0.5, \
    "body resistors must sit between the select lines and the VSS bus"
assert 2 * RPM_HALF >= BODY_ROWS[0] - BODY_ROWS[1], "rpm of the body resistors must merge"
assert SHUNT_GAP - 2 * 0.6 >= 0.9, "no room for two body drops between the series and shunt devices"
assert VDD_RAIL[0] - VSS_RAIL[1] >= 0.5, "VDD rail on the VSS rail"
assert WELL_TAP[0] >= 0.18 and WELL_TAP[1] - WELL_TAP[0] >= 0.41, "well tap out of the ring"
assert ARM_BUS[1] + 0.14 <= WELL_LINE[0] and WELL_LINE[1] + 0.14 <= VDD_RAIL[0], "well line on the arm bus or VDD rail"
assert FEED_ROW - RPM_HALF >= VDD_RAIL[1] + 0.3, "well feed on the VDD rail"
assert 2 * RPM_HALF >= FEED_PITCH, "rpm of the feed segments must merge"
assert FEED_ROW + (FEED_SEGMENTS - 1) * FEED_PITCH + RPM_HALF <= SLOT_BASE + ARM_SLOT, "well feed above the arm slots"
assert FEED_START + FEED_LENGTH + 2 * 2.1 + 0.3 <= SPDT_PITCH / 2, "well feed in the mid slots or the next feed"
assert COM_UPPER[1] == COM_BUS[1] and COM_UPPER[0] <= COM_BUS[0] and COM_UPPER[0] - 0.3 >= SEL_BUS[1], \
    "COM bus upper metal off the met1 bus or on the select lines"
assert RING[0] < COM_BUS[1] and BODY_BUS[0] > 0 and BODY_BUS[1] < GROUND_VIA[1], \
    "COM bus must cross the ring, body bus must stay within the finger row"
assert MID_PITCH - MID_SLOT >= 2.0, "mid slots touch"
for node, mim_side in MIM_SIDE.items():
    slot = MID_SLOT if node[3:] in ("DM", "DN", "RM") else ARM_SLOT
    assert SLOT_BASE + slot / 2 - mim_side / 2 - 0.2 > GROUND[1], f"ground strap under {node}"
    assert SLOT_BASE + slot / 2 - mim_side / 2 - 0.2 > VDD_RAIL[1], f"VDD rail under {node}"
    assert slot == ARM_SLOT or mim_side / 2 + TAB_CLEARANCE + STACK <= MID_SLOT / 2, f"tab of {node} leaves its slot"


def snap(value):
    return round(value / 0.005) * 0.005


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ttd_fine_core")
        self.index = {name: self.layout.layer(*number) for name, number in LAYER.items()}
        self.implants = {name: db.Region() for name in ("rpm", "psdm", "nsdm", "npc", "nwell")}
        self.pins = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = db.DBox(x0, y0, x1, y1)
        if layer in self.implants:
            self.implants[layer].insert(shape.to_itype(self.layout.dbu))
        else:
            self.cell.shapes(self.index[layer]).insert(shape)

    def pin(self, layer, name, x, y, half=0.2):
        self.box(layer + "pin", x - half, y - half, x + half, y + half)
        self.cell.shapes(self.index[layer + "pin"]).insert(db.DText(name, snap(x), snap(y)))
        self.pins.append((name, layer, snap(x), snap(y)))

    def write(self, path):
        # each implant is merged so that neighbouring resistors share one rpm, psdm and npc area
        for name, region in self.implants.items():
            self.cell.shapes(self.index[name]).insert(region.merged())
        self.layout.write(path)

        # every pin's place beside the GDS, for the rc netlist's pin join
        with open(pins_path(path), "w") as handle:
            handle.write(f"# generated by layout/ttd_fine_core.py with {path}: pin, layer, x and y in um\n")
            for name, layer, x, y in self.pins:
                handle.write(f"{name} {layer} {x:.3f} {y:.3f}\n")


def pins_path(gds):
    return gds[:-len(".gds")] + ".pins" if gds.endswith(".gds") else gds + ".pins"


class Side:
    """Draws in distances from an SPDT axis; sign -1 mirrors to the left."""

    def __init__(self, core, axis, sign):
        self.core, self.axis, self.sign = core, axis, sign

    def box(self, layer, d0, y0, d1, y1):
        self.core.box(layer, self.axis + self.sign * d0, y0, self.axis + self.sign * d1, y1)

    def along(self, layer, u0, u1, v0, v1, vertical):
        if vertical:
            self.box(layer, v0, u0, v1, u1)
        else:
            self.box(layer, u0, v0, u1, v1)


# VIAS AND CONTACTS
# Magic merges cuts closer than its CIF closing distance into one contact, and its resistance
# extraction takes a contact as one node, so a bus with one long via array conducts in its lowest
# metal alone there. The bus arrays therefore come in blocks of VIA_BLOCK cuts split by SPLIT more
# than the cut spacing.
VIA_BLOCK = 3
SPLIT = {"via1": 0.06, "via2": 0.06, "via3": 0.06, "via4": 0.1}


def cuts(side, layer, d0, y0, d1, y1, size, space, margin, block=0):
    """Cut array; with `block`, the cuts along the longer side come in blocks of that many, split
    by a gap that Magic does not merge, so that its resistance extraction sees every block."""
    pitch = size + space
    split = space + SPLIT[layer] if block else space
    along_d = d1 - d0 >= y1 - y0

    def positions(low, high, blocked):
        length = high - low - 2 * margin
        count = max(1, int((length + space) / pitch + 1e-9))
        if not blocked:
            offsets = [index * pitch for index in range(count)]
        else:
            offsets, position = [], 0.0
            while position + size <= length + 1e-9:
                offsets.append(position)
                position += pitch if len(offsets) % block else size + split
        extent = offsets[-1] + size
        # the first cut sits on the grid, so that every cut keeps its size
        first = snap((low + high) / 2 - extent / 2)
        return [first + offset for offset in offsets]

    for d in positions(d0, d1, block and along_d):
        for y in positions(y0, y1, block and not along_d):
            side.box(layer, d, y, d + size, y + size)


def stack(side, d0, y0, d1, y1, top="met4"):
    """met1 up to `top` over one rectangle."""
    levels = [("via1", "met2", 0.15, 0.17, 0.085), ("via2", "met3", 0.2, 0.2, 0.085),
              ("via3", "met4", 0.2, 0.2, 0.09)]
    side.box("met1", d0, y0, d1, y1)
    for via, metal, size, space, margin in levels:
        cuts(side, via, d0, y0, d1, y1, size, space, margin)
        side.box(metal, d0, y0, d1, y1)
        if metal == top:
            break


def bus(side, d0, y0, d1, y1, bottom, top):
    """Metal from `bottom` to `top` over one rectangle, with via arrays in blocks at every level."""
    levels = [("met1", None), ("met2", ("via1", 0.15, 0.17, 0.085)), ("met3", ("via2", 0.2, 0.2, 0.085)),
              ("met4", ("via3", 0.2, 0.2, 0.09)), ("met5", ("via4", 0.8, 0.8, 0.31))]
    names = [metal for metal, _ in levels]
    for metal, via in levels[names.index(bottom):names.index(top) + 1]:
        side.box(metal, d0, y0, d1, y1)
        if via and metal != bottom:
            cuts(side, via[0], d0, y0, d1, y1, *via[1:], block=VIA_BLOCK)


def body_tap(side, d):
    """p-tap of the isolated p-well, its met1 column joined to the body bus in met2."""
    tap(side, d - TAP / 2, 0, d + TAP / 2, FINGER)
    side.box("met1", d - 0.3, 0, d + 0.3, FINGER)
    cuts(side, "via1", d - 0.3, BODY_BUS[0], d + 0.3, BODY_BUS[1], 0.15, 0.17, 0.085)


def ground_via(side, d, y0, y1):
    """met1 column at `d` from y0 to y1, up to met4, with one via4 onto the met5 ground strap."""
    stack(side, d - 0.3, y0, d + 0.3, y1)
    side.box("met4", d - 0.65, GROUND_VIA[0], d + 0.65, GROUND_VIA[1])
    middle = sum(GROUND_VIA) / 2
    side.box("via4", d - 0.4, middle - 0.4, d + 0.4, middle + 0.4)


# DEVICES

def nfet(side, start, fingers, gate_reach):
    """Fingers along x from distance `start`; even strips go down to y < 0, odd strips up.

    The gate bar runs under the device and its li goes on outward to `gate_reach`.
    """
    width = (fingers + 1) * STRIP + fingers * GATE
    end = start + width
    side.box("diff", start, 0, end, FINGER)
    side.box("nsdm", start - 0.125, -0.125, end + 0.125, FINGER + 0.125)

    # gates and gate bar
    for finger in range(fingers):
        gate = start + STRIP + finger * (STRIP + GATE)
        side.box("poly", gate, -0.2, gate + GATE, FINGER + 0.13)
    first, last = start + STRIP, end - STRIP
    side.box("poly", first, -0.55, last, -0.2)
    side.box("npc", first - 0.1, -0.56, last + 0.1, -0.19)
    cuts(side, "licon", first, -0.46, last, -0.29, 0.17, 0.17, 0.08)
    side.box("li", first, -0.54, gate_reach, -0.21)

    # source and drain strips
    licons = int((FINGER - 0.12 + 0.17) / 0.34)
    licon_start = (FINGER - (licons * 0.34 - 0.17)) / 2
    licon_end = FINGER - licon_start
    for strip in range(fingers + 1):
        left = start + strip * (STRIP + GATE)
        middle = left + STRIP / 2
        for index in range(licons):
            y = licon_start + index * 0.34
            side.box("licon", middle - 0.085, y, middle + 0.085, y + 0.17)
        side.box("li", middle - 0.085, licon_start - 0.08, middle + 0.085, licon_end + 0.08)
        cuts(side, "mcon", middle - 0.085, licon_start - 0.08, middle + 0.085, licon_end + 0.08,
             0.17, 0.19, 0.0)
        if strip % 2 == 0:
            side.box("met1", middle - 0.115, COM_BUS[1], middle + 0.115, licon_end + 0.05)
        else:
            side.box("met1", middle - 0.115, licon_start - 0.05, middle + 0.115, ARM_BUS[0])
    return end


def resistor(side, start, middle, width, length, vertical=False, toward=1):
    """res_high_po from `start` along its length (x, or y going `toward`); returns the head centres."""
    def along(layer, u0, u1, v0, v1):
        if vertical:
            side.along(layer, start + toward * u0, start + toward * u1, v0, v1, True)
        else:
            side.along(layer, start + u0, start + u1, v0, v1, False)

    head = 2.1
    body = (head, head + length)
    half = width / 2
    along("poly", 0, length + 2 * head, middle - half, middle + half)
    along("polyres", body[0], body[1], middle - half, middle + half)
    along("psdm", body[0] - 2.21, body[1] + 2.21, middle - half - 0.11, middle + half + 0.11)
    along("npc", body[0] - 2.195, body[1] + 2.195, middle - half - 0.095, middle + half + 0.095)
    rpm_half = max(half + 0.29, 0.64)
    along("rpm", body[0] - 2.2, body[1] + 2.2, middle - rpm_half, middle + rpm_half)

    contacts = max(1, int((width + 0.1) / 0.71))
    mcon_columns = max(1, int((width - 0.1 - 0.06 + 0.19) / 0.36))
    centres = []
    for end, outward in ((body[0], -1), (body[1], 1)):
        inner, outer = end + outward * 0.02, end + outward * 2.02
        for index in range(contacts):
            v = middle - (contacts * 0.71 - 0.52) / 2 + index * 0.71
            along("licon", inner, outer, v, v + 0.19)
        along("li", end - outward * 0.06, end + outward * head, middle - half, middle + half)
        along("met1", end - outward * 0.035, end + outward * 2.07, middle - half + 0.05,
              middle + half - 0.05)
        low, high = sorted((inner, outer))
        for row in range(5):
            u = (low + high) / 2 - (5 * 0.36 - 0.19) / 2 + row * 0.36
            for column in range(mcon_columns):
                v = middle - (mcon_columns * 0.36 - 0.19) / 2 + column * 0.36
                along("mcon", u, u + 0.17, v, v + 0.17)
        centre = end + outward * head / 2
        centres.append(start + toward * centre if vertical else start + centre)
    return centres


def tap(side, d0, y0, d1, y1, implant="psdm"):
    side.box("tap", d0, y0, d1, y1)
    side.box(implant, d0 - 0.125, y0 - 0.125, d1 + 0.125, y1 + 0.125)
    cuts(side, "licon", d0, y0, d1, y1, 0.17, 0.17, 0.12)
    side.box("li", d0 + 0.04, y0 + 0.04, d1 - 0.04, y1 - 0.04)
    cuts(side, "mcon", d0 + 0.04, y0 + 0.04, d1 - 0.04, y1 - 0.04, 0.17, 0.19, 0.0)


def mim(core, name, x, y, outward):
    """MIM centred in its slot with the pin on its top plate; a met3 tab on the `outward`
    side of the arm route ties the bottom plate down to the VSS rail."""
    side = MIM_SIDE.get(name, 0)
    half = side / 2 if side else STACK / 2
    core.box("met4", x - half, y - half, x + half, y + half)
    core.pin("met4", name, x, y)
    if not side:
        return

    # the bottom plate hugs the MIM, because met4 fringing onto a wider plate loads the node
    plain = Side(core, 0, 1)
    core.box("capm", x - half, y - half, x + half, y + half)
    cuts(plain, "via3", x - half, y - half, x + half, y + half, 0.2, 0.2, 0.2)
    margin = half + 0.2
    core.box("met3", x - margin, y - margin, x + margin, y + margin)
    # Magic wants other met3 1.34 um from the MIM, so the tab steps out with the MIM's size
    tab = x + outward * (half + TAB_CLEARANCE + STACK / 2)
    core.box("met3", x, y - STACK / 2, tab + outward * STACK / 2, y + STACK / 2)
    core.box("met3", tab - STACK / 2, MIM_LANDING[0], tab + STACK / 2, y)

    # bottom plate straight down to the met5 ground strap
    cuts(plain, "via3", tab - STACK / 2, MIM_LANDING[0], tab + STACK / 2, MIM_LANDING[1], 0.2, 0.2, 0.09)
    core.box("met4", tab - 0.65, MIM_LANDING[0], tab + 0.65, MIM_LANDING[1])
    middle = sum(MIM_LANDING) / 2
    core.box("via4", tab - 0.4, middle - 0.4, tab + 0.4, middle + 0.4)


def well_feed(side):
    """Eight res_high_po rows in series from the well line up to the VDD rail's level and back down."""
    rows = [FEED_ROW + index * FEED_PITCH for index in range(FEED_SEGMENTS)]
    heads = []
    for row in rows:
        heads.append(resistor(side, FEED_START, row, 0.35, FEED_LENGTH))

    # serpentine, far heads joined first
    for index in range(FEED_SEGMENTS - 1):
        head = heads[index][(index + 1) % 2]
        side.box("met1", head - 0.25, rows[index] - 0.125, head + 0.25, rows[index + 1] + 0.125)

    # first segment down to the well line, last one over to a bar down to the VDD rail
    near = heads[0][0]
    side.box("met1", near - 0.25, WELL_LINE[0], near + 0.25, rows[0])
    cuts(side, "via1", near - 0.25, WELL_LINE[0], near + 0.25, WELL_LINE[1], 0.15, 0.17, 0.085)
    bar = (FEED_START - 0.9, FEED_START - 0.4)
    side.box("met1", bar[0], rows[-1] - 0.125, heads[-1][0], rows[-1] + 0.125)
    side.box("met1", bar[0], VDD_RAIL[0], bar[1], rows[-1] + 0.125)
    cuts(side, "via1", bar[0], VDD_RAIL[0], bar[1], VDD_RAIL[1], 0.15, 0.17, 0.085)


# SPDT

def series_groups():
    """Start of each finger group of a series device and the device's end, from the axis."""
    width = (GROUP_FINGERS + 1) * STRIP + GROUP_FINGERS * GATE
    starts, start = [], SERIES_START
    for group in range(SERIES_GROUPS):
        starts.append(start)
        start += width + (TAP_GAP if group in TAPPED_GAPS else GROUP_GAP)
    return starts, starts[-1] + width


def half_spdt(core, axis, sign, arm, sel_near, sel_far):
    """One arm of an SPDT: series and shunt devices, gate and bias resistors, body taps, ring tap."""
    side = Side(core, axis, sign)
    group_starts, series_end = series_groups()
    shunt_start = series_end + SHUNT_GAP
    shunt_end = shunt_start + (SHUNT_FINGERS + 1) * STRIP + SHUNT_FINGERS * GATE
    gate_drop = series_end + SHUNT_GAP / 2
    shunt_drop = shunt_end + 0.7
    # the n-tap of the ring and the VSS strap follow the shunt device out
    hole = shunt_end + WELL_CLEARANCE
    well_tap = (hole + WELL_TAP[0], hole + WELL_TAP[1])
    strap = (well_tap[1] + 0.34, well_tap[1] + 0.94)  # clear of the shunt gate's drop and resistor head
    dnwell = max(hole + RING_INSIDE, strap[1])
    ring = dnwell + RING_OUTSIDE
    assert ring - strap[1] >= 0.4, "VSS strap off the ring"

    # series device in groups of five fingers, drains up to the arm bus, sources down to COM, one
    # nsdm over the groups between taps
    for start in group_starts:
        nfet(side, start, GROUP_FINGERS, gate_drop + 0.15)
    for gap, start in enumerate(group_starts[1:]):
        if gap not in TAPPED_GAPS:
            side.box("nsdm", start - GROUP_GAP - 0.125, -0.125, start + 0.125, FINGER + 0.125)

    # deep n-well and this side's half of the n-well ring, with a wall on the axis and one between the
    # series and shunt devices, so that each device sits in a p-well of its own
    wall = series_end + TAP_SPACE + TAP + WALL_TO_TAP
    side.box("dnwell", 0, DNWELL[0], dnwell, DNWELL[1])
    side.box("nwell", 0, RING[0], ring, HOLE[0])
    side.box("nwell", 0, HOLE[1], ring, RING[1])
    side.box("nwell", hole, RING[0], ring, RING[1])
    side.box("nwell", 0, HOLE[0], WALL / 2, HOLE[1])
    side.box("nwell", wall, HOLE[0], wall + WALL, HOLE[1])
    wells = {"series": (WALL / 2, wall), "shunt": (wall + WALL, hole)}

    # body taps of the series well, joined in met2 and dropped in met3 beside the COM bus
    series_tap = series_end + TAP_SPACE + TAP / 2
    series_taps = [group_starts[gap + 1] - TAP_GAP / 2 for gap in TAPPED_GAPS]
    for d in series_taps + [series_tap]:
        body_tap(side, d)
    series_drop = series_end + 0.6
    side.box("met2", min(series_taps + [series_tap]) - 0.3, BODY_BUS[0], series_drop + 0.3, BODY_BUS[1])

    # body tap of the shunt well, beside the wall
    shunt_tap = shunt_start - TAP_SPACE - TAP / 2
    body_tap(side, shunt_tap)
    shunt_drop_body = shunt_start - 0.6
    side.box("met2", shunt_drop_body - 0.3, BODY_BUS[0], shunt_tap + 0.3, BODY_BUS[1])
    assert round(shunt_drop_body - series_drop, 3) >= 0.9, "body drops too close"

    # shunt device, drains up to the arm bus, sources down to VSS
    nfet(side, shunt_start, SHUNT_FINGERS, shunt_drop + 0.15)
    side.box("met1", shunt_start, COM_BUS[0], strap[1], COM_BUS[1])

    # shunt sources straight up to a met5 tab of the ground strap
    bus(side, shunt_start, COM_BUS[0], strap[1], COM_BUS[1], "met1", "met2")
    bus(side, shunt_start, COM_UPPER[0], strap[1], COM_UPPER[1], "met2", "met5")
    side.box("met5", shunt_start, COM_UPPER[0], ring, GROUND[0])

    # arm bus in met1 to met3 over both devices' drains, and a riser in met3 and met4 from its
    # middle up to the MIM; the riser's met3 keeps 1.5 um from the MIM as the tabs do
    bus(side, SERIES_START + 0.1, ARM_BUS[0], shunt_end, ARM_BUS[1], "met1", "met3")
    centre = SERIES_START + (series_end - SERIES_START) / 2
    half = MIM_SIDE[arm] / 2
    riser = min(RISER, 2 * half) / 2
    top = SLOT_BASE + ARM_SLOT / 2 - half - TAB_CLEARANCE
    assert top - ARM_BUS[1] >= 2.0, f"no room for the riser's met3 under {arm}"
    bus(side, centre - riser, ARM_BUS[0], centre + riser, top, "met3", "met4")
    side.box("met4", centre - riser, top, centre + riser, SLOT_BASE + ARM_SLOT / 2)
    mim(core, arm, axis + sign * centre, SLOT_BASE + ARM_SLOT / 2, sign)

    # gate drops in li to the gate resistors
    side.box("li", gate_drop - 0.15, GATE_ROW, gate_drop + 0.15, -0.21)
    side.box("li", shunt_drop - 0.15, SHUNT_GATE_ROW, shunt_drop + 0.15, -0.21)

    # series gate resistor, 0.35 x 9.08
    gate_length = 9.08 + 2 * 2.1  # body and two contact heads
    near, _ = resistor(side, gate_drop + 0.5 - gate_length, GATE_ROW, 0.35, 9.08)
    side.box("met1", near - 0.25, sel_near[0], near + 0.25, GATE_ROW + 0.125)
    cuts(side, "via1", near - 0.25, sel_near[0], near + 0.25, sel_near[1], 0.15, 0.17, 0.085)

    # shunt gate resistor, 0.35 x 9.08
    near, _ = resistor(side, shunt_drop + 0.5 - gate_length, SHUNT_GATE_ROW, 0.35, 9.08)
    side.box("met1", near - 0.25, sel_far[0], near + 0.25, SHUNT_GATE_ROW + 0.125)
    cuts(side, "via1", near - 0.25, sel_far[0], near + 0.25, sel_far[1], 0.15, 0.17, 0.085)

    # arm bias resistor, 0.35 x 19.13, arm bus to the VSS rail
    inner, outer = resistor(side, 1.5, BIAS_ROW, 0.35, 19.13)
    side.box("met1", inner - 0.25, ARM_BUS[1] - 0.1, inner + 0.25, BIAS_ROW)
    side.box("met1", outer - 0.25, BIAS_ROW, outer + 0.25, VSS_RAIL[0] + 0.1)

    # VSS strap, which lands the shunt sources on the met5 ground
    side.box("met1", strap[0], VSS_BUS[0], strap[1], VSS_RAIL[1])
    ground_via(side, sum(strap) / 2, 0, FINGER)

    # n-tap of the ring between the shunt device and the VSS strap, up in met2 to the well line
    assert well_tap[0] - hole >= 0.18 and strap[0] - well_tap[1] >= 0.3, "well tap off the ring's end"
    tap(side, well_tap[0], 0, well_tap[1], FINGER, "nsdm")
    side.box("met1", well_tap[0], 0, well_tap[1], FINGER)
    cuts(side, "via1", well_tap[0], FINGER - 1.0, well_tap[1], FINGER, 0.15, 0.17, 0.085)
    side.box("met2", well_tap[0], FINGER - 1.0, well_tap[1], WELL_LINE[1])
    side.box("met2", 0, WELL_LINE[0], well_tap[1], WELL_LINE[1])

    # body resistors, 0.35 x 19.13 each, in two rows below the select lines from the drops toward the
    # axis, where both land on one met1 strap down to the VSS bus
    assert series_drop - 0.3 - series_end >= 0.3, "body drop on the COM bus"
    inward = Side(core, axis + sign * (series_drop + 1.05), -sign)
    for drop, row in ((series_drop, BODY_ROWS[0]), (shunt_drop_body, BODY_ROWS[1])):
        inner, outer = resistor(inward, 0, row, 0.35, 19.13)
        cuts(side, "via2", drop - 0.3, BODY_BUS[0], drop + 0.3, BODY_BUS[1], 0.2, 0.2, 0.085)
        side.box("met3", drop - 0.3, row - 0.3, drop + 0.3, BODY_BUS[1])
        stack(side, drop - 0.3, row - 0.3, drop + 0.3, row + 0.3, top="met3")
        side.box("met1", series_drop, row - 0.125, drop + 0.3, row + 0.125)
    assert abs(inner - 1.05) < 0.01 and series_drop + 1.05 - outer > 1.5, "body resistor off its drop"
    inward.box("met1", outer - 0.25, VSS_BUS[1] - 0.1, outer + 0.25, BODY_ROWS[0])
    return ring, series_end, wells


def spdt(core, axis, com, arms, rpad, a_sign):
    """arms = (A node, B node); the A arm is drawn on the a_sign side of the axis."""
    # each side's series gate resistor goes to its own select line, the shunt one to the other
    for sign, arm, near, far in ((a_sign, arms[0], SEL_BUS, SEL_B_BUS),
                                 (-a_sign, arms[1], SEL_B_BUS, SEL_BUS)):
        edge, series_end, wells = half_spdt(core, axis, sign, arm, near, far)

    # the join puts the kit's junction of each drawn well in Magic's place, so the two must agree
    height = HOLE[1] - HOLE[0]
    for kind, (start, end) in wells.items():
        area, perimeter = PWELL[{"series": "s", "shunt": "h"}[kind]]
        assert abs((end - start) * height - area) < 0.01 and abs(2 * (end - start + height) - perimeter) < 0.01, \
            f"{kind} p-well of {end - start:.3f} x {height:.3f} um is not the join's {area} um2"

    # well feed on the B arm's side, which faces the bit's middle
    series_centre = (SERIES_START + series_groups()[1]) / 2
    tab_edge = series_centre + MIM_SIDE[arms[1]] / 2 + TAB_CLEARANCE + STACK / 2 + 0.65
    assert tab_edge + 1.0 <= FEED_START, f"tab of {arms[1]} runs into the well feed"
    well_feed(Side(core, axis, -a_sign))

    # substrate tie along the VSS bus
    centre = Side(core, axis, 1)
    tap(centre, 1.1 - edge, VSS_BUS[0] + 0.195, edge - 1.1, VSS_BUS[1] - 0.195)
    # The VSS pin sits where the COM pad's tongue meets the strap, because Magic's rc extraction has a
    # node there, on which the rc netlist joins the pins as the level above does
    core.pin("met5", "VSS", axis - sum(PAD_TONGUE) / 2, GROUND[0])
    core.pin("met2", "VDD", axis, sum(VDD_RAIL) / 2)

    # COM pad, 2.85 wide, from the COM bus down to the VSS bus
    length = round((rpad - 137) / 115, 3)
    # the pad and its two contact heads must end above the VSS bus that its lower head lands on
    assert RPAD_TOP + 2.1 - (length + 2 * 2.1) >= VSS_BUS[1] + 0.5, f"COM pad of {rpad} Ohm is too long"
    _, bottom = resistor(centre, RPAD_TOP + 2.1, 0, 2.85, length, vertical=True, toward=-1)
    # the body resistors' outer heads end on the pad's met1 to VSS, and their rpm joins the pad's
    assert (bottom - 1.05 - 0.11) - (BODY_ROWS[0] + 0.175 + 0.11) >= 0.38, "COM pad on the body resistors"
    core.implants["rpm"].insert(db.DBox(snap(axis - 1.715), BODY_ROWS[1] - RPM_HALF, snap(axis + 1.715), bottom)
                                .to_itype(core.layout.dbu))
    centre.box("met1", -1.375, VSS_BUS[1], 1.375, bottom)
    centre.box("met1", -1.375, RPAD_TOP + 1.1, 1.375, COM_BUS[1])

    # the pad's lower head also reaches the met5 strap, through a via stack and a tongue of met5
    # beside the COM pin, because the met1 VSS bus would add several Ohm to the pad
    tongue = (-PAD_TONGUE[1], -PAD_TONGUE[0])
    assert bottom - 1.5 >= VSS_BUS[1] and bottom + 1.5 <= SEL_B_BUS[0], "pad's ground stack off its row"
    centre.box("met1", tongue[0], bottom - 0.8, 0, bottom + 0.8)
    bus(centre, tongue[0], bottom - 1.2, tongue[1], bottom + 1.2, "met1", "met5")
    centre.box("met5", tongue[0], bottom - 1.2, tongue[1], GROUND[0])

    # COM bus over both series devices, its pin at the axis
    bus(centre, -series_end, COM_BUS[0], series_end, COM_BUS[1], "met1", "met2")
    bus(centre, -series_end, COM_UPPER[0], series_end, COM_UPPER[1], "met2", "met4")
    core.pin("met4", com, axis, sum(COM_UPPER) / 2)
    return edge


# FINE BITS

def draw():
    core = Core()
    axis = 0.0
    first = axis
    for bit in range(4):
        name = f"B{bit}"
        com_in = "IN" if bit == 0 else f"{name}_IN"
        com_out = "OUT" if bit == 3 else f"{name}_OUT"
        sel = (f"SEL{bit}", f"SEL_B{bit}")
        # mid nodes of the bit, delay arm first, in the order of MIM_SIDE
        mids = [key.split("_")[1] for key in MIM_SIDE
                if key.startswith(f"{name}_") and key.split("_")[1] not in ("DS", "DE", "RS", "RE")]
        out_axis = axis + SPDT_PITCH + MID_PITCH * len(mids)

        spdt(core, axis, com_in, (f"{name}_DS", f"{name}_RS"), RPAD[bit], -1)
        edge = spdt(core, out_axis, com_out, (f"{name}_DE", f"{name}_RE"), RPAD[bit], 1)
        # neighbouring deep n-wells 6.3 um apart, and 4.5 um from the other's ring (dnwell.3, nwell.7)
        assert SPDT_PITCH - 2 * (edge - RING_OUTSIDE) >= 6.3 and SPDT_PITCH - 2 * edge + RING_OUTSIDE >= 4.5, \
            "SPDT pitch too small for the isolated p-wells"

        # mid slots side by side, delay arm first
        middle = (axis + out_axis) / 2
        for index, node in enumerate(mids):
            offset = (index - (len(mids) - 1) / 2) * MID_PITCH
            mim(core, f"{name}_{node}", middle + offset, SLOT_BASE + MID_SLOT / 2, -1 if offset < 0 else 1)

        # select lines of the bit
        left, right = axis - edge, out_axis + edge
        for bus, label in zip((SEL_BUS, SEL_B_BUS), sel):
            core.box("met2", left, bus[0], right, bus[1])
            core.pin("met2", label, left + 0.5, sum(bus) / 2, half=0.15)
        last = out_axis
        axis = out_axis + SPDT_PITCH

    # VSS bus and rail over the whole core
    left, right = first - edge, last + edge
    core.box("met1", left, VSS_BUS[0], right, VSS_BUS[1])
    core.box("met1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    core.box("met2", left, VDD_RAIL[0], right, VDD_RAIL[1])

    # met5 ground strap beside the MIMs, which every tap, shunt source and bottom plate reaches by vias
    core.box("met5", left - 1.0, GROUND[0], right + 1.0, GROUND[1])
    return core


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ttd_fine_core.py OUT.gds")
    draw().write(sys.argv[1])
