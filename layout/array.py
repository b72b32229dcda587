# ----------------------------------------------------------------------------
# array.py -- matched resistor and capacitor array of kinrange
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import gdstk

# ============================================================================
# Layers and kit values
# ============================================================================
# Sheet and via resistances are the kit's typical extraction values.

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
PSD        = (14, 0)
VIA1       = (19, 0)
SALBLOCK   = (28, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
MIM        = (36, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
VIA4       = (66, 0)
METAL5     = (67, 0)
EXTBLOCK   = (111, 0)
TOPVIA1    = (125, 0)
TOPMETAL1  = (126, 0)
POLYRES    = (128, 0)
VMIM       = (129, 0)
LABEL      = 25

SHEET_M1   = 0.110
SHEET_MX   = 0.088
VIA_OHM    = 9.0
UNIT_OHM   = 2609.0

# ============================================================================
# Dimensions (um)
# ============================================================================

PITCH      = 7.0
UNIT_W     = 6.0
UNIT_L     = 60.0
PAD        = 3.0
LANE_TOP   = (0.3, 2.0)
LANE_BOT   = (4.0, 5.7)
TRACK      = 3.0
TRACK_GAP  = 0.4
CHANNEL    = 0.8
SPINE      = 2.0
STAR       = 4.0
CUT        = 0.19
CUT_GAP    = 0.29
CUT_EDGE   = 0.05
LEAD_SIDE  = 9.0
CS_SIDE    = 25.8
CS_GAP     = 3.0
LANE_MID   = (2.15, 3.85)
LINK       = 0.5
RETURN     = 3.0
SHIELD     = 2.0
SHIELD_GAP = 1.5

# ============================================================================
# Placement
# ============================================================================
# Each feedback divider is a block of its own, one row of sixteen units with
# R1 in the two middle places, so R2 and R1 share the block's centre and a
# linear gradient moves no gain, since each gain is a ratio within one
# divider. The four dividers no longer share one centroid. Interleaved unit
# by unit, the links of each divider ran beside and across those of the
# others at about 1.5 fF for each pair of link nets, which carried the
# gain-8 signal into the gain-1 channel at 30 to 70 ps for each fF, about
# 2.2 ns of skew in all. Blocks of their own, set apart by dummies and by
# shield lines tied to vcm_return, couple within one divider only.
#
# Blocks 0 and 1 fill divider row 1 and blocks 2 and 3 row 2. Blocks 1 and
# 3 are mirror images of 0 and 2 about the centre line, and every block has
# the same surroundings, so the four carry equal loads to ground.

# Chain of one block from out to vcm_return as (place, entry side). R2 runs
# from place 6 down to 0, back through one long link to 15 and down to 9,
# and R1 is places 8 and 7, so out, inn and the return end on the top side.
CHAIN = [(6, "top"), (5, "bottom"), (4, "top"), (3, "bottom"), (2, "top"), (1, "bottom"), (0, "top"),
         (15, "bottom"), (14, "top"), (13, "bottom"), (12, "top"), (11, "bottom"), (10, "top"), (9, "bottom"),
         (8, "top"), (7, "bottom")]

BLOCKS     = {0: (1, False), 1: (1, True), 2: (2, False), 3: (2, True)}
ROW_SLOTS  = 35
DUMMIES    = {0: (2.15, 3.85), 17: (2.7, 3.3), 34: (2.15, 3.85)}

# Each return rises to the star point on its own feed of Metal2 and Metal4 in
# parallel, landing at both ends on a box of the same size in every block, in
# the block's own frame (the mirrored block takes the image). The feeds of
# row 1 climb through row 2 over its middle dummy, so their bodies are the
# longest. The other feeds are drawn narrower to the same resistance, and
# the four R1 sides then match. Their series resistance is held near a
# seventh of the R2 side's, which leaves the gain at 8.
FEED       = {1: (-3.6, -0.75), 2: (-7.35, -4.5)}

# Ladder row, left to right, as (instance, bottom net, top net). None marks a
# head joined to its neighbour in Metal1, or a tap input labelled on its own
# head. The ladder's series units, shunt units and attenuator halves each
# centre on slot 22. Shunt H2 alone ends on the top side, so the unit in slot
# 20 carries its return down through the row on Metal2 over its body to the
# star point. Slot 24 mirrors it as a plain dummy.
#
# The tap nets m0, m1 and inp0 to inp2 carry no current, so they are joined
# by Metal1 jumpers along the heads and take no track. Tracks of 3 um over
# the seven units of tap 0 added about 0.1 ns to channel 0.

LADDER = [
    ("dummy", "dummy", "dummy.left"),
    *[(f"XRT0{letter}", None, None) for letter in "BCDEFG"],
    ("XRT0A", None, "n0"),
    *[(f"XRA{n}", "vin", "n0") for n in range(1, 9)],
    ("XRL1A", "n1", None), ("XRL1B", "return.ladder", None),
    ("XRL2A", None, "n2"), ("XRL2B", None, "return.shunt2"),
    ("feed", "return.feed", "return.shunt2"),
    ("XRL01", "n1", "n0"), ("XRL12", "n1", "n2"), ("XRL23", "inp3", "n2"),
    ("feed", "dummy", None),
    ("XRL3A", "inp3", None), ("XRL3B", "return.ladder", None),
    ("XRLTA", "inp3", None), ("XRLTB", "return.ladder", None),
    *[(f"XRA{n}", "vin", "n0") for n in range(9, 17)],
    ("XRT1A", "n1", None), ("XRT1B", None, None),
    ("XRT2A", None, "n2"),
    ("dummy", "dummy", "dummy.right"),
]
JUMPERS = {(16, "top"), (18, "bottom"), (25, "top"), (27, "top"), (37, "top"),
           *((slot, "bottom") for slot in range(1, 7)), *((slot, "top") for slot in range(1, 6))}
TAP_LABELS = {"inp0": (1, "top"), "inp1": (38, "bottom"), "inp2": (39, "bottom")}

# Tracks of each channel, bottom up, where "joined" stands for the returns
# at the star point. A shield tied to the right dummy spine runs between n0
# and n2. Side by side over 130 um, the two coupled n0 into channel 3 and
# sped it by about 0.1 ns.
ORDER = {
    "above": ["joined", ["inp3"], ["n1"], ["vin"]],
    "top":   [["n0"], ["shield.top"], ["n2"], ["dummy.left", "return.shunt2", "dummy.right"]],
}
SHIELD_TOP = -22.0


# ============================================================================
# Drawing helpers
# ============================================================================

def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell("array")

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size=CUT, gap=CUT_GAP, edge=CUT_EDGE):
        """An array of square cuts centred in a box and kept clear of its edges. Returns the count."""
        counts = []
        for low, high in ((x0, x1), (y0, y1)):
            counts.append(max(1, int((high - low - 2 * edge + gap) / (size + gap) + 1e-9)))
        starts = [(low + high - (n * (size + gap) - gap)) / 2 for (low, high), n in zip(((x0, x1), (y0, y1)), counts)]
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = starts[0] + i * (size + gap), starts[1] + j * (size + gap)
                self.box(layer, x, y, x + size, y + size)
        return counts[0] * counts[1]

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))


class Mirror:
    """A view of a drawing that takes the image of every shape about x = 0."""

    def __init__(self, drawing, mirrored):
        self.drawing = drawing
        self.sign = -1 if mirrored else 1

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, self.sign * x0, y0, self.sign * x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, **options):
        x0, x1 = sorted((self.sign * x0, self.sign * x1))
        return self.drawing.cuts(layer, x0, y0, x1, y1, **options)

    def label(self, text, layer, x, y):
        self.drawing.label(text, layer, self.sign * x, y)


def rppd(drawing, x, y):
    """One rppd unit of 6 x 60 um as the kit's cell draws it, with Metal1 head pads of equal size."""
    drawing.box(GATPOLY, x, y - 0.43, x + UNIT_W, y + UNIT_L + 0.43)
    drawing.box(POLYRES, x, y, x + UNIT_W, y + UNIT_L)
    drawing.box(PSD, x - 0.18, y - 0.61, x + UNIT_W + 0.18, y + UNIT_L + 0.61)
    drawing.box(SALBLOCK, x - 0.2, y, x + UNIT_W + 0.2, y + UNIT_L)
    drawing.box(EXTBLOCK, x - 0.18, y - 0.61, x + UNIT_W + 0.18, y + UNIT_L + 0.61)
    drawing.box(EXTBLOCK, x - 0.2, y, x + UNIT_W + 0.2, y + UNIT_L)
    drawing.box(CONT, x + 0.07, y - 0.36, x + UNIT_W - 0.07, y - 0.2)
    drawing.box(CONT, x + 0.07, y + UNIT_L + 0.2, x + UNIT_W - 0.07, y + UNIT_L + 0.36)
    drawing.box(METAL1, x + 0.02, y - PAD, x + UNIT_W - 0.02, y - 0.13)
    drawing.box(METAL1, x + 0.02, y + UNIT_L + 0.13, x + UNIT_W - 0.02, y + UNIT_L + PAD)


def cmim(drawing, x, y, side):
    """One cap_cmim of side x side um as the kit's cell draws it. Returns its Vmim count."""
    drawing.box(MIM, x, y, x + side, y + side)
    drawing.box(METAL5, x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    count = int(side / 1.26 + 1e-9)
    offset = snap((side - count * 1.26) / 2)
    for i in range(count):
        for j in range(count):
            drawing.box(VMIM, x + offset + 0.42 + 1.26 * i, y + offset + 0.42 + 1.26 * j,
                  x + offset + 0.84 + 1.26 * i, y + offset + 0.84 + 1.26 * j)
    drawing.box(TOPMETAL1, x + offset, y + offset, x + side - offset, y + side - offset)
    return count * count


def stack(drawing, x0, y0, x1, y1, low, high):
    """Vias from Metal(low) up to Metal(high) over one box. Returns the cut count of each level."""
    metals = [METAL2, METAL3, METAL4, METAL5]
    vias = [VIA2, VIA3, VIA4]
    counts = []
    for level in range(low, high):
        drawing.box(metals[level - 2], x0, y0, x1, y1)
        counts.append(drawing.cuts(vias[level - 2], x0, y0, x1, y1))
    drawing.box(metals[high - 2], x0, y0, x1, y1)
    return counts


# ============================================================================
# Array
# ============================================================================

def build():
    drawing = Drawing()
    rows = {1: ROW_SLOTS, 2: ROW_SLOTS, "L": len(LADDER)}

    def slot_x(row, slot):
        return (slot - rows[row] / 2) * PITCH + (PITCH - UNIT_W) / 2

    # stubs of the ladder row
    stubs = {"above": [], "top": []}
    for slot, (name, bottom, top) in enumerate(LADDER):
        x = slot_x("L", slot)
        for side, net, lane, channel in (("bottom", bottom, LANE_BOT, "above"), ("top", top, LANE_TOP, "top")):
            if net is not None:
                stubs[channel].append(dict(row="L", slot=slot, side=side, net=net, x0=x + lane[0], x1=x + lane[1]))

    # spines and feeds
    left_edge, right_edge = slot_x("L", 0) - 1.5, slot_x("L", len(LADDER) - 1) + UNIT_W + 1.5
    spines = {"dummy.left": (left_edge - SPINE, left_edge), "dummy.right": (right_edge, right_edge + SPINE)}
    spine_of = {"dummy": ["dummy.left", "dummy.right"], "dummy.left": ["dummy.left"], "dummy.right": ["dummy.right"]}
    spine_of["shield.top"] = ["dummy.right"]
    stubs["top"].append(dict(row=None, slot=None, side=None, net="shield.top", x0=SHIELD_TOP, x1=SHIELD_TOP + 1.0))
    for k, (row, mirrored) in BLOCKS.items():
        low, high = FEED[row]
        spines[f"feed{k}"] = (-high, -low) if mirrored else (low, high)
        spine_of[f"return.divider{k}"] = [f"feed{k}"]
        stubs["above"].append(dict(row=None, slot=None, side=None, net=f"return.divider{k}", x0=spines[f"feed{k}"][0], x1=spines[f"feed{k}"][1]))

    def owner(net):
        if net.startswith(("return.", "dummy", "shield")):
            return "ground"
        return "ladder"

    # tracks per channel
    def pack(channel):
        nets = {}
        for stub in stubs[channel]:
            low, high = nets.get(stub["net"], (stub["x0"], stub["x1"]))
            nets[stub["net"]] = (min(low, stub["x0"]), max(high, stub["x1"]))
        for net in list(nets):
            for spine in spine_of.get(net, []):
                low, high = nets[net]
                nets[net] = (min(low, spines[spine][0]), max(high, spines[spine][1]))
        joined = sorted(net for net in nets if channel == "above" and (net.startswith("return.") or net == "dummy"))
        for net in joined:
            low, high = nets[net]
            nets[net] = (min(low, -STAR / 2), max(high, STAR / 2))
        # Nets of the lower row take the lower tracks and those of the upper
        # row the upper ones, so that stubs stay short. The returns take
        # neighbouring tracks in between, which the star bar crosses.
        upper_row = {"above": "L", "top": None}[channel]
        share = {}
        for stub in stubs[channel]:
            share.setdefault(stub["net"], []).append(stub["row"] == upper_row)
        groups = [[net for net in nets if net not in joined and not any(share[net])],
                  joined,
                  [net for net in nets if net not in joined and any(share[net]) and not all(share[net])],
                  [net for net in nets if net not in joined and share[net] and all(share[net])]]

        rows_of_tracks = []
        if channel in ORDER:
            listed = sum((joined if row == "joined" else row for row in ORDER[channel]), [])
            assert sorted(listed) == sorted(nets), sorted(nets)
            groups = []
            rows_of_tracks = [dict(owner="joined", nets=sorted(joined)) if row == "joined" else dict(owner=owner(row[0]), nets=row)
                              for row in ORDER[channel]]
        for group in groups:
            if group is joined:
                rows_of_tracks.append(dict(owner="joined", nets=sorted(joined)))
                continue
            part = []
            for net in sorted(group, key=lambda net: (owner(net), nets[net][0])):
                low, high = nets[net]
                free = next((row for row in part if row["owner"] == owner(net) and row["end"] + TRACK_GAP + 0.2 < low), None)
                if free is None:
                    free = dict(owner=owner(net), nets=[], end=high)
                    part.append(free)
                free["nets"].append(net)
                free["end"] = high
            part.sort(key=lambda row: (abs(sum(nets[row["nets"][0]])), row["owner"]))
            rows_of_tracks.extend(part)

        tracks, count, star = {}, 0, (0, 0)
        for row in rows_of_tracks:
            if row["owner"] == "joined":
                star = (count, len(row["nets"]))
                for net in row["nets"]:
                    tracks[net] = count
                    count += 1
            else:
                for net in row["nets"]:
                    tracks[net] = count
                count += 1
        return nets, tracks, count, star

    packed = {channel: pack(channel) for channel in stubs}

    # vertical positions, bottom up
    tie_y = 0.0
    cs_y = tie_y + 4.0
    y = cs_y + CS_SIDE + 2.0
    base, shield_y, link_y, return_y, cap_y = {}, [], {}, {}, {}
    for row in (1, 2):
        shield_y.append(y)
        y += SHIELD + SHIELD_GAP
        link_y[row] = y
        y += LINK + 1.0
        base[row] = y + PAD
        y = base[row] + UNIT_L + PAD
        return_y[row] = y + 1.0
        cap_y[row] = return_y[row] + RETURN + 2.0
        y = cap_y[row] + LEAD_SIDE + 0.6 + 1.0
    shield_y.append(y)
    y += SHIELD + SHIELD_GAP
    channel_y = {}
    for channel, row in (("above", "L"), ("top", None)):
        channel_y[channel] = y + CHANNEL
        y += 2 * CHANNEL + packed[channel][2] * (TRACK + TRACK_GAP)
        if row:
            base[row] = y + PAD
            y += UNIT_L + 2 * PAD

    def track_y(channel, net):
        n = packed[channel][1][net]
        low = channel_y[channel] + n * (TRACK + TRACK_GAP)
        return low, low + TRACK

    # units and jumpers
    for row, count in rows.items():
        for slot in range(count):
            rppd(drawing, slot_x(row, slot), base[row])
    for slot, side in JUMPERS:
        x0, x1 = slot_x("L", slot), slot_x("L", slot + 1) + UNIT_W
        y0 = base["L"] - PAD if side == "bottom" else base["L"] + UNIT_L + 0.13
        drawing.box(METAL1, x0 + 0.02, y0, x1 - 0.02, y0 + PAD - 0.13)

    # ladder stubs, vias and tracks
    for channel, items in stubs.items():
        nets, tracks, _, _ = packed[channel]
        for stub in items:
            if stub["row"] is None:
                continue
            x0, x1 = stub["x0"], stub["x1"]
            low, high = track_y(channel, stub["net"])
            if stub["side"] == "bottom":
                pad0, pad1 = base["L"] - PAD, base["L"] - 0.6
            else:
                pad0, pad1 = base["L"] + UNIT_L + 0.6, base["L"] + UNIT_L + PAD
            drawing.cuts(VIA1, x0, pad0, x1, pad1)
            drawing.box(METAL2, x0, min(pad0, low), x1, max(pad1, high))
            drawing.cuts(VIA2, x0, low, x1, high)
        for net, (low_x, high_x) in nets.items():
            low, high = track_y(channel, net)
            drawing.box(METAL3, low_x, low, high_x, high)

    # feed-through units
    for slot, (name, _, _) in enumerate(LADDER):
        if name == "feed":
            x = slot_x("L", slot)
            drawing.box(METAL2, x + LANE_TOP[0], base["L"] - PAD, x + LANE_BOT[1], base["L"] + UNIT_L + PAD)
            for pad0, pad1 in ((base["L"] - PAD, base["L"] - 0.6), (base["L"] + UNIT_L + 0.6, base["L"] + UNIT_L + PAD)):
                drawing.cuts(VIA1, x + LANE_TOP[0], pad0, x + LANE_TOP[1], pad1)
                drawing.cuts(VIA1, x + LANE_BOT[0], pad0, x + LANE_BOT[1], pad1)

    # star point of the returns
    _, _, _, (first, joined) = packed["above"]
    star_low = channel_y["above"] + first * (TRACK + TRACK_GAP)
    star_high = star_low + joined * (TRACK + TRACK_GAP) - TRACK_GAP
    drawing.box(METAL3, -STAR / 2, star_low, STAR / 2, star_high)
    drawing.label("vcm_return", METAL3, 0, (star_low + star_high) / 2)

    # spines, joined to their tracks
    spine_span = {}
    for channel, (nets, _, _, _) in packed.items():
        for net in nets:
            for spine in spine_of.get(net, []):
                x0, x1 = spines[spine]
                if spine.startswith("feed") or not (nets[net][0] <= x0 and x1 <= nets[net][1]):
                    continue
                low, high = track_y(channel, net)
                drawing.cuts(VIA2, x0, low, x1, high)
                spine_span.setdefault(spine, []).extend([low, high])

    # shield lines across the divider rows, tied to the dummy spines
    full = (spines["dummy.left"][0], spines["dummy.right"][1])
    for low in shield_y:
        drawing.box(METAL3, full[0], low, full[1], low + SHIELD)
        for spine in ("dummy.left", "dummy.right"):
            drawing.cuts(VIA2, *spines[spine][:1], low, spines[spine][1], low + SHIELD)
            spine_span[spine].extend([low, low + SHIELD])

    # dummies of the divider rows, both heads to the shield lines
    for row in (1, 2):
        below, above = shield_y[row - 1], shield_y[row]
        for slot, lane in DUMMIES.items():
            x0, x1 = slot_x(row, slot) + lane[0], slot_x(row, slot) + lane[1]
            for pad0, pad1, line in ((base[row] - PAD, base[row] - 0.6, below),
                                     (base[row] + UNIT_L + 0.6, base[row] + UNIT_L + PAD, above)):
                drawing.cuts(VIA1, x0, pad0, x1, pad1)
                drawing.box(METAL2, x0, min(pad0, line), x1, max(pad1, line + SHIELD))
                drawing.cuts(VIA2, x0, line, x1, line + SHIELD)

    # divider blocks
    links, returns = {}, {}
    for k, (row, mirrored) in BLOCKS.items():
        view = Mirror(drawing, mirrored)
        b = base[row]
        top_pad = (b + UNIT_L + 0.6, b + UNIT_L + PAD)
        bottom_pad = (b - PAD, b - 0.6)

        def place_x(place):
            return slot_x(row, 1 + place)

        # jumpers and the long link
        jumper = SHEET_M1 * PITCH / (PAD - 0.13)
        upper, lower = 0.0, 0.0
        for n, ((place, entry), (following, _)) in enumerate(zip(CHAIN, CHAIN[1:])):
            exit = "top" if entry == "bottom" else "bottom"
            ohm = jumper
            if abs(place - following) == 1:
                x0, x1 = place_x(min(place, following)), place_x(max(place, following)) + UNIT_W
                y0, y1 = (b + UNIT_L + 0.13, b + UNIT_L + PAD) if exit == "top" else (b - PAD, b - 0.13)
                view.box(METAL1, x0 + 0.02, y0, x1 - 0.02, y1)
            else:
                ohm = 0.0
                for end in (place, following):
                    x0, x1 = place_x(end) + LANE_MID[0], place_x(end) + LANE_MID[1]
                    cuts1 = view.cuts(VIA1, x0, *bottom_pad[:1], x1, bottom_pad[1])
                    view.box(METAL2, x0, link_y[row], x1, bottom_pad[1])
                    cuts2 = view.cuts(VIA2, x0, link_y[row], x1, link_y[row] + LINK)
                    ohm += VIA_OHM / cuts1 + VIA_OHM / cuts2 + SHEET_MX * (bottom_pad[0] - link_y[row]) / (x1 - x0)
                x0, x1 = place_x(min(place, following)) + LANE_MID[0], place_x(max(place, following)) + LANE_MID[1]
                view.box(METAL3, x0, link_y[row], x1, link_y[row] + LINK)
                ohm += SHEET_MX * (x1 - x0 - 1.7) / LINK
            if n < 13:
                upper += ohm
            elif n == 13:
                upper += ohm / 2
                lower += ohm / 2
            else:
                lower += ohm

        # lead capacitor, top plate to out at place 6, bottom plate to inn
        out_x = (place_x(6) + LANE_MID[0], place_x(6) + LANE_MID[1])
        inn_x = (place_x(8) + UNIT_W - 0.4, place_x(9) + 0.4)
        cap_x = place_x(7) - 1.5
        strap_y = cap_y[row] + LEAD_SIDE / 2 + 1.5
        inn_y = cap_y[row] - 0.1
        cmim(view, cap_x, cap_y[row], LEAD_SIDE)

        # out
        view.cuts(VIA1, out_x[0], top_pad[0], out_x[1], top_pad[1])
        view.box(METAL2, out_x[0], top_pad[0], out_x[1], strap_y + 0.5)
        view.label(f"out{k}", METAL2, sum(out_x) / 2, top_pad[1] + 0.5)
        stack(view, out_x[0], strap_y - 0.5, out_x[1], strap_y + 0.5, 2, 5)
        view.box(TOPVIA1, sum(out_x) / 2 - 0.21, strap_y - 0.21, sum(out_x) / 2 + 0.21, strap_y + 0.21)
        view.box(TOPMETAL1, cap_x + 0.5, strap_y - 0.9, out_x[0] - 0.6, strap_y + 0.9)

        # inn, sensed at the middle of the jumper of places 9 and 8
        view.cuts(VIA1, inn_x[0], top_pad[0], inn_x[1], top_pad[1])
        view.box(METAL2, inn_x[0], top_pad[0], inn_x[1], inn_y + 1.0)
        view.label(f"inn{k}", METAL2, sum(inn_x) / 2, top_pad[1] + 0.5)
        stack(view, inn_x[0], inn_y, inn_x[1], inn_y + 1.0, 2, 5)
        view.box(METAL5, cap_x + LEAD_SIDE + 0.6, inn_y, inn_x[1], inn_y + 1.0)

        # return, from place 7 to the feed landing
        return_x = (place_x(7) + 0.3, place_x(7) + UNIT_W - 0.3)
        feed = FEED[row]
        low, high = return_y[row], return_y[row] + RETURN
        cuts1 = view.cuts(VIA1, return_x[0], top_pad[0], return_x[1], top_pad[1])
        view.box(METAL2, return_x[0], top_pad[0], return_x[1], high)
        cuts2 = view.cuts(VIA2, return_x[0], low, return_x[1], high)
        cuts3 = view.cuts(VIA3, return_x[0], low, return_x[1], high)
        view.box(METAL3, return_x[0], low, feed[1], high)
        view.box(METAL4, return_x[0], low, feed[1], high)
        landing2 = view.cuts(VIA2, feed[0], low, feed[1], high)
        landing3 = view.cuts(VIA3, feed[0], low, feed[1], high)
        view.box(METAL2, feed[0], low, feed[1], high)
        lower += VIA_OHM / cuts1 + SHEET_MX * (low - top_pad[1]) / (return_x[1] - return_x[0]) + VIA_OHM / cuts2
        metal3 = SHEET_MX * (feed[1] - return_x[0]) / RETURN
        lower += 1 / (1 / metal3 + 1 / (metal3 + VIA_OHM / cuts3 + VIA_OHM / landing3))

        # landing at the track
        track_low, track_high = track_y("above", f"return.divider{k}")
        top2 = view.cuts(VIA2, feed[0], track_low, feed[1], track_high)
        top3 = view.cuts(VIA3, feed[0], track_low, feed[1], track_high)
        view.box(METAL2, feed[0], track_low, feed[1], track_high)
        view.box(METAL4, feed[0], track_low, feed[1], track_high)
        inner = min(abs(x) for x in spines[f"feed{k}"])
        lower += SHEET_MX * max(0.0, inner - STAR / 2) / TRACK + jumper
        returns[k] = dict(view=view, feed=feed, rise=(high, track_low), upper=upper, lower=lower,
                          vias=(VIA_OHM / landing2 + VIA_OHM / top2, VIA_OHM / top3))

    # feed bodies of equal resistance
    def feed_ohm(item, width):
        high, track_low = item["rise"]
        metal = SHEET_MX * (track_low - high) / width
        return 1 / (1 / (metal + item["vias"][0]) + 1 / (metal + item["vias"][1]))

    full = FEED[1][1] - FEED[1][0]
    target = max(item["lower"] + feed_ohm(item, full) for item in returns.values())
    for k, item in returns.items():
        width = full
        while item["lower"] + feed_ohm(item, width) < target - 1e-4:
            width -= 0.005
        feed, (high, track_low) = item["feed"], item["rise"]
        centre = sum(feed) / 2
        for layer in (METAL2, METAL4):
            item["view"].box(layer, centre - width / 2, high, centre + width / 2, track_low)
        lower = item["lower"] + feed_ohm(item, snap(width))
        gain = 1 + (14 * UNIT_OHM + item["upper"]) / (2 * UNIT_OHM + lower)
        links[k] = (item["upper"], lower, (gain / 8 - 1) * 100)

    for spine, ys in spine_span.items():
        if spine.startswith("feed"):
            continue
        drawing.box(METAL2, spines[spine][0], min(ys), spines[spine][1], max(ys))

    # sampling capacitors with a shorted dummy at each end
    pitch = CS_SIDE + CS_GAP
    for n in range(6):
        x = (n - 3) * pitch + CS_GAP / 2
        cmim(drawing, x, cs_y, CS_SIDE)
        if 1 <= n <= 4:
            k = n - 1
            drawing.label(f"top{k}", TOPMETAL1, x + CS_SIDE / 2, cs_y + CS_SIDE / 2)
            drawing.label(f"bottom{k}", METAL5, x - 0.3, cs_y + CS_SIDE / 2)
            continue
        sign = -1 if n == 0 else 1
        spine = spines["dummy.left" if n == 0 else "dummy.right"]
        outer = x - 0.6 if n == 0 else x + CS_SIDE + 0.6
        drawing.box(METAL5, outer, cs_y - 0.6, outer + sign * 4.0, cs_y + CS_SIDE + 0.6)
        drawing.box(TOPMETAL1, x + CS_SIDE / 2, cs_y + 0.3, outer + sign * 3.0, cs_y + CS_SIDE - 0.3)
        for j in range(int((CS_SIDE - 1.5) / 0.84)):
            for i in range(2):
                via_x = outer + sign * (1.0 + 0.84 * i)
                drawing.box(TOPVIA1, via_x, cs_y + 0.8 + 0.84 * j, via_x + sign * 0.42, cs_y + 1.22 + 0.84 * j)
        drawing.box(METAL5, outer, cs_y + 1.0, spine[1] if n == 0 else spine[0], cs_y + 3.0)
        stack(drawing, spine[0], cs_y + 1.0, spine[1], cs_y + 3.0, 2, 5)
        low, high = cs_y + 1.0, cs_y + 3.0
        drawing.box(METAL2, spine[0], low, spine[1], max(spine_span["dummy.left" if n == 0 else "dummy.right"]))

    # substrate tie
    half = 3 * pitch
    drawing.box(ACTIV, -half, tie_y, half, tie_y + 1.0)
    drawing.box(PSD, -half - 0.03, tie_y - 0.03, half + 0.03, tie_y + 1.03)
    count = int((2 * half - 0.2) / 0.34)
    for i in range(count):
        x = -half + 0.1 + 0.34 * i
        drawing.box(CONT, x, tie_y + 0.42, x + 0.16, tie_y + 0.58)
    drawing.box(METAL1, -half + 0.05, tie_y + 0.2, half - 0.05, tie_y + 0.8)
    drawing.label("vss", METAL1, 0, tie_y + 0.5)

    # port labels of the ladder on their tracks
    for net, channel in (("vin", "above"), ("inp3", "above")):
        stub = next(item for item in stubs[channel] if item["net"] == net)
        low, high = track_y(channel, net)
        drawing.label(net, METAL3, (stub["x0"] + stub["x1"]) / 2, (low + high) / 2)
    for net, (slot, side) in TAP_LABELS.items():
        y = base["L"] - PAD / 2 if side == "bottom" else base["L"] + UNIT_L + PAD / 2
        drawing.label(net, METAL1, slot_x("L", slot) + UNIT_W / 2, y)

    return drawing, links


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Write the matched array of kinrange as GDS.")
    parser.add_argument("--out", default="build/gds/array.gds")
    args = parser.parse_args()

    drawing, links = build()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(out)

    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"{'divider':<8} {'R2 links':>12} {'R1 links':>12} {'gain error':>11}   (budget 0.05 %)")
    for k, (upper, lower, error) in links.items():
        print(f"{k:<8} {upper:8.2f} Ohm {lower:8.2f} Ohm {error:+9.4f} %")
    print(f"area = {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2 ({x1 - x0:.1f} x {y1 - y0:.1f} um)")


if __name__ == "__main__":
    main()
