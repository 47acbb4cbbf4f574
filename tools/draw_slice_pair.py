#!/usr/bin/env python3
import dataclasses
import pathlib
import re

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE_NETLIST = ROOT / "analog/slice_core.spice"
PAIR_NETLIST = ROOT / "analog/slice_pair.spice"
OUTPUT = ROOT / "build/gds/slice_pair.gds"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)

THRESHOLD_LAYER = {"nfet_01v8_lvt": LVTN, "pfet_01v8_lvt": LVTN, "pfet_01v8_hvt": HVTP}

# GRID (nm)
COLUMN = 480                # pitch of the vertical met2 wires
CONTACT_SIDE = 145          # contact column centre to diffusion edge
RAIL_HEIGHT = 410           # substrate or well tap strip
DIFF_BOTTOM = 700           # difftap.3 from the tap strip
TRACK_WIDTH = 330
TRACK_PITCH = 660
GUARD_PITCH = 990           # guarded tracks and their shields, to keep their capacitance down
OPEN_PITCH = 1980           # the two drains of a comparator and the shields on either side of them
SECTION_GAP = 5 * COLUMN    # keeps wells and implants of unlike sections apart
CAP_CLEARANCE = 1500        # capm.2b: 1.2 um from the bottom plate to other met3
CAP_GAP = 1000              # capm.2a between capacitors on one bottom plate
BAND = 1700                 # one shielded li band between a row and its channel
SPINE_STEP = 4 * COLUMN     # between the shielded spines of one slice
NEUTRAL_SETBACK = 4 * COLUMN    # more for a device with its drain on both sides of a banded gate
SWITCH_SETBACK = 6 * COLUMN     # more for an input switch's metal, whose far side (HOLD) moves while HIN floats
SWITCH_OVERHANG = 145           # licon centre to gate edge of an input switch, as in the schematic's ad
NEUTRAL_OVERHANG = 1400         # the same for a neutraliser, farther out to level HIN's coupling to the two drains

# PLACEMENT ORDER
# Rows of each slice, bottom up, each a list of (section of slice_core, device names) from the
# left edge of slice A. Slice B is mirrored, so that both slices' tap switches face each other
# across the spines and the shared select lines stay short. Devices that no entry takes, such as
# those of a section added later, join the row of the comparator core. The isolation switches of
# REF and HIN end the two top rows alike, so that the two bands there start at the same place, and
# each follows its own inverter and load, so that its gate stays within its row. The inverter's
# pfet sits between its nfet and the switch, which keeps each switch in a section of its own, clear
# of the guard strips of the HOLD risers.
ALL = r".*"
ROWS = [[("OFFSET TRIM", r"XCH\d+")],
        [("TRIM INVERTERS", ALL), ("OFFSET TRIM", r"XCR\d+")],
        [("OUTPUT LATCH", ALL), ("STROBE PHASES", r"XMC[NP][12]|XCLS"), ("TAIL", ALL), ("REGENERATION", r"XMP\w+"),
         ("PRECHARGE", r"XPO\w+"), ("PRECHARGE", ALL), ("REGENERATION", ALL), ("INPUT PAIR", r"XM[HR]\d+"),
         ("INPUT PAIR", ALL), ("NEUTRALISERS", r"XNH\d+"), ("NEUTRALISERS", ALL)],
        [("TAP SWITCHES", ALL), ("STROBE PHASES", r"XMCN3|XCLR"), ("STROBE PHASES", r"XMCP3"),
         ("INPUT ISOLATION", r"X\w+I")],
        [("STROBE PHASES", r"XMCN4|XCLH"), ("STROBE PHASES", r"XMCP4"), ("INPUT ISOLATION", ALL)]]
EXTRA_ROW = 2
# Devices drawn with the drain on the left: the second of each pair in slice A, the first in its
# mirror image, slice B. Each drain of the input pair then faces the other side's drain, as do the
# precharge drains and the regeneration pair's outputs, so that both drains see alike neighbours.
FLIPPED = [("XMH1", "XMR1"), ("XMR2", "XMH2"), ("XMNH", "XMNR"), ("XPDH", "XPDR")]
# Nets of slice_core that are shielded in the channels and spines, because a kick or an
# unequal coupling on them is an offset. The isolation gates are shielded from CLKS, which lifts a
# gate above VDDA as it rises and keeps that slice's switches on after the others'.
GUARDED = ["REF", "HIN", "isolate_ref_b", "isolate_hold_b", "hold_drain", "ref_drain", "hold_out", "ref_out", "set",
           "reset"]
# The two sides of each comparator. Their wires run in the same rows and their tracks in each
# channel span the same length between the same shields, so that the wiring loads both alike.
SIDES = [("hold_drain", "ref_drain"), ("hold_out", "ref_out"), ("set", "reset")]
# The drains share one shielded slot of each channel, wider than the others, with no shield between
# them. Each then sees one shield and the other drain, which moves with it in common mode, so that
# less of their load discharges at every strobe.
OPEN = ("hold_drain", "ref_drain")
# REF and HIN float on about 95 fF each during the strobe, so a fraction of a fF from any moving
# net is an offset, and the two must see alike coupling. Each runs on li under a grounded met1
# roof above its rows, and on met1 under a met2 roof in a spine of its own, so that no other wire
# crosses or runs beside it. The first band lies lowest and its spine farthest out. Devices with a
# terminal on a later band sit farther from the spines than those on an earlier one, except for
# gates, which rise on poly under the earlier band.
BANDED = ["REF", "HIN"]
SPINE_RESERVE = 4 * COLUMN + (len(BANDED) - 1) * SPINE_STEP     # room for the shielded spines of a slice
SHIELD = "VSSA"
# HOLD keeps the sample on 2.1 pF through the conversion while CLKS and the select lines switch,
# and 9 fF from a channel neighbour moved it by 8 mV. Each HOLD contact therefore rises on met2
# over the bands' grounded roofs, then on met1 under a grounded met2 roof through the channels, to
# a met3 join above them. No moving net runs beside it or crosses it.
RISEN = ["HOLD"]
# CLKS takes the top track of each channel, over a VSSA track, so that its edge reaches no select
# line, bias or phase net of the slices.
TOP_TRACK = ["CLKS"]
MATCHED = [("INPUT PAIR", r"XM[HR]\d+"), ("OFFSET TRIM", r"XCH\d+"), ("OFFSET TRIM", r"XCR\d+")]


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    m: int
    section: str


def nm(microns):
    return int(round(microns * 200)) * 5


def joined_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split(" $ ")[0].rstrip() for line in text.splitlines()]


def read_core():
    ports, devices, section = [], [], ""
    for line in joined_lines(CORE_NETLIST):
        words = line.split()
        if not words:
            continue
        if re.fullmatch(r"\* [A-Z][A-Z ]+", line.strip()):
            section = line.strip()[2:]
        elif words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            values = dict(word.lower().split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1].replace("sky130_fd_pr__", "")
            devices.append(Device(words[0], model, plain[:-1], float(values["w"]), float(values["l"]),
                                  int(float(values.get("m", 1))), section))
    return ports, devices


def read_pair(core_ports):
    """{slice name: {slice_core net: pair net}} from the instances of slice_core."""
    slices = {}
    for line in joined_lines(PAIR_NETLIST):
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] == "slice_core":
            slices[words[0][1:]] = dict(zip(core_ports, words[1:-1]))
    return slices


def supply(model):
    return "VDDA" if model.startswith("pfet") else "VSSA"


# DEVICE GROUPS

def common_centroid(devices):
    """The matched pair as A B B A: the sides are told apart by their gates."""
    sides = {}
    for device in devices:
        sides.setdefault(device.nets[1], []).append(device)
    if len(sides) != 2 or any(len(side) != 2 for side in sides.values()):
        return devices
    outer, inner = sides.values()
    return [outer[0], inner[0], inner[1], outer[1]]


def with_dummies(devices):
    first = devices[0]
    dummy = Device("dummy", first.model, [supply(first.model)] * 4, first.w, first.l, 1, first.section)
    return [dummy, *devices, dummy]


def rows(devices):
    """For each row, lists of devices of one model in placement order; each list becomes a section."""
    taken = set()
    found = [[] for _ in ROWS]
    for number, row in enumerate(ROWS):
        for entry in row:
            section, pattern = entry
            chosen = [device for device in devices if device.section == section and device.name not in taken
                      and re.fullmatch(pattern, device.name) and device.model.startswith(("nfet", "pfet"))]
            taken.update(device.name for device in chosen)
            for model in dict.fromkeys(device.model for device in chosen):
                group = [device for device in chosen if device.model == model]
                if entry in MATCHED:
                    group = with_dummies(common_centroid(group) if section == "INPUT PAIR" else group)
                found[number].append(group)

    # Devices that no entry took
    left = [device for device in devices if device.name not in taken and device.model.startswith(("nfet", "pfet"))]
    for key in dict.fromkeys((device.section, device.model) for device in left):
        found[EXTRA_ROW].append([device for device in left if (device.section, device.model) == key])
    merged = [[] for _ in found]
    for number, row in enumerate(found):
        for group in row:
            if merged[number] and merged[number][-1][0].model == group[0].model:
                merged[number][-1] = merged[number][-1] + group
            else:
                merged[number].append(group)
    return merged


# DRAWING

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.cell = self.layout.create_cell("slice_pair")

    def part(self, name):
        """Later shapes go to a cell of their own, placed with place()."""
        self.cell = self.layout.create_cell(name)
        return self.cell

    def place(self, part, x, y):
        self.top.insert(db.CellInstArray(part.cell_index(), db.Trans(x, y)))

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*MET3_LABEL)).insert(db.Text(text, db.Trans(db.Point(x, y))))


@dataclasses.dataclass
class Terminal:
    x: int
    y: int                  # via1 centre, where the met2 wire starts, or the li top of a bare contact
    net: str
    bare: bool = False      # li only, for a banded net
    gate: bool = False


def contact_column(drawing, x, y0, y1, bare=False, reach=None):
    """Licons, li, mcons and met1 over a source or drain; returns the via1 centre, or the li top if bare.
    With reach, the licons stay at x and the li carries the contact out to reach, where the rest stands."""
    count = max(1, (y1 - y0 - 80 + 170) // 340)
    first = (y0 + y1) // 2 - (count - 1) * 170
    first -= first % 5
    if reach is not None:
        # One licon and a narrow li, so that little li faces the other side across the gate
        middle = (y0 + y1) // 2 - (y0 + y1) // 2 % 5
        drawing.square(LICON, x, middle, 85)
        drawing.box(LI, min(x, reach) - 85, middle - 165, max(x, reach) + 85, middle + 165)
        x = reach
    for index in range(count * (reach is None)):
        drawing.square(LICON, x, first + index * 340, 85)
    li_bottom, li_top = first - 85 - 100, first + (count - 1) * 340 + 85 + 100
    drawing.box(LI, x - 85, li_bottom, x + 85, li_top)
    if bare:
        return li_top
    cuts = max(1, (li_top - li_bottom - 170) // 360 + 1)
    low = (li_bottom + li_top) // 2 - (cuts - 1) * 180
    low -= low % 5
    for index in range(cuts):
        drawing.square(MCON, x, low + index * 360, 85)
    high = low + (cuts - 1) * 360
    drawing.box(MET1, x - 130, min(low - 145, high - 240), x + 130, high + 160)
    drawing.square(VIA1, x, high, 75)
    return high


def draw_device(drawing, device, nets, x0, contact=True, banded=(), last=False, flipped=False):
    """One device of m fingers with its first contact column at x0; returns its terminals, right end, top and gate bar.
    The gate contact sits at the left end, or at the right end if last. A flipped device has its drain on the left."""
    length, width = nm(device.l), nm(device.w)
    pitch = 2 * COLUMN * -(-(length + 280) // (2 * COLUMN))
    fingers = device.m
    y0, y1 = DIFF_BOTTOM, DIFF_BOTTOM + width
    drain, gate, source = (nets[net] for net in device.nets[:3])
    # A short MOS capacitor takes one column a finger, which halves its poly bar, and its gate
    # contact goes outside the end finger, clear of the contact columns. The trim units' bars
    # are the comparator drains' largest load to the substrate.
    compact = drain == source and gate not in banded and COLUMN * -(-(length + 280) // COLUMN) < pitch
    if compact:
        pitch = COLUMN
    if {drain, gate, source} & set(banded):
        pitch += 4 * COLUMN     # keeps the contacts of a banded net's device away from its gate
    # An input switch keeps its contacts next to the gate, because junction area on HOLD and HIN
    # leaks at the hot corner. The input pair and the neutralisers keep theirs close as well,
    # because junction area on the drains weakens the offset trim as wiring does. Li carries them
    # out by the setbacks, to where the metal starts.
    switch = bool({drain, source} & set(banded)) and gate not in banded and fingers == 1
    short = None
    if fingers == 1 and (switch or gate in banded):
        overhang = NEUTRAL_OVERHANG if gate in banded and drain == source else SWITCH_OVERHANG
        short = 2 * overhang + length
    if switch:
        pitch += SWITCH_SETBACK
    if gate in banded and drain == source:
        # A neutraliser's gate sees its drain on both sides, so its contacts and metal sit farther
        # out than the input pair's, which levels the gate's coupling to the two drains.
        pitch += NEUTRAL_SETBACK
    right = x0 + fingers * pitch
    ends = (x0 + (pitch - short) // 2, right - (pitch - short) // 2) if short else (x0, right)
    drawing.box(DIFF, ends[0] - CONTACT_SIDE, y0, ends[1] + CONTACT_SIDE, y1)
    drawing.box(PSDM if device.model.startswith("pfet") else NSDM, ends[0] - CONTACT_SIDE - 125, y0 - 125,
                ends[1] + CONTACT_SIDE + 125, y1 + 125)
    terminals = []
    for index in range(fingers + 1):
        x = x0 + index * pitch
        net = drain if index % 2 != flipped else source
        if short:
            column = contact_column(drawing, ends[index], y0, y1, net in banded, reach=x)
        else:
            column = contact_column(drawing, x, y0, y1, net in banded)
        terminals.append(Terminal(x, column, net, net in banded))

    # Gates and the poly bar that joins them
    left_edge = x0 + pitch // 2 - length // 2
    left_edge -= left_edge % 5
    for index in range(fingers):
        x = left_edge + index * pitch
        drawing.box(POLY, x, y0 - 130, x + length, y1 + 170)
    gate_x, gate_y = x0 + pitch // 2 + (fingers - 1) * pitch * last, y1 + 335
    if compact:
        gate_x = right + COLUMN if last else x0 - COLUMN
    bar = (min(left_edge, gate_x - 135), max(left_edge + (fingers - 1) * pitch + length, gate_x + 135))
    drawing.box(POLY, bar[0], y1 + 170, bar[1], y1 + 500)
    if not contact:
        return terminals, right, y1 + 500, bar
    drawing.square(LICON, gate_x, gate_y, 85)
    drawing.square(NPC, gate_x, gate_y, 185)
    drawing.box(LI, gate_x - 85, gate_y - 185, gate_x + 85, gate_y + 185)
    if gate in banded:
        terminals.append(Terminal(gate_x, gate_y + 185, gate, True, True))
        return terminals, right, gate_y + 170, bar
    drawing.square(MCON, gate_x, gate_y, 85)
    drawing.box(MET1, gate_x - 130, gate_y - 170, gate_x + 130, gate_y + 170)
    drawing.square(VIA1, gate_x, gate_y, 75)
    terminals.append(Terminal(gate_x, gate_y, gate))
    return terminals, right, gate_y + 170, bar


def draw_rail(drawing, model, x0, x1):
    """Substrate tap under an nfet section, well tap under a pfet section, with met1 along it."""
    drawing.box(TAP, x0, 0, x1, RAIL_HEIGHT)
    drawing.box(NSDM if model.startswith("pfet") else PSDM, x0 - 125, -125, x1 + 125, DIFF_BOTTOM - 125)
    first, last = x0 + 120, x1 - 120 - 170
    count = (last - first) // 360 + 1
    for index in range(count):
        x = first + index * 360
        drawing.box(LICON, x, 120, x + 170, 290)
        drawing.box(MCON, x, 120, x + 170, 290)
    drawing.box(LI, first - 80, 40, first + (count - 1) * 360 + 250, 370)
    drawing.box(MET1, x0, 60, x1, 350)


def gate_runs(group, nets):
    """Neighbouring MOS capacitors of one size and one gate net share one poly bar and one gate contact."""
    runs = []
    for device in group:
        net = nets[device.name]
        key = (device.w, device.l, net[device.nets[1]]) if net[device.nets[0]] == net[device.nets[2]] else None
        if runs and key and runs[-1][0] == key:
            runs[-1][1].append(device)
        else:
            runs.append((key, [device]))
    return [members for _, members in runs]


def draw_section(drawing, group, nets, x_feed, contact_right, banded):
    """A tap rail, a feed from it to the channel, and the devices of one model; returns terminals and right end."""
    model = group[0].model
    nets = {device.name: nets[device.name] if device.name != "dummy" else {net: net for net in device.nets}
            for device in group}
    terminals = [Terminal(x_feed, 205, supply(model))]
    drawing.square(VIA1, x_feed, 205, 75)
    x, tops, diff_top = x_feed + 2 * COLUMN, [], 0
    first = x
    for run in gate_runs(group, nets):
        bars = []
        for index, device in enumerate(run):
            contact = index == (len(run) - 1 if contact_right else 0)
            flipped = device.name in {pair[contact_right] for pair in FLIPPED}
            found, right, top, bar = draw_device(drawing, device, nets[device.name], x, contact, banded, contact_right,
                                                 flipped)
            terminals += found
            tops.append(top)
            bars.append(bar)
            diff_top = max(diff_top, DIFF_BOTTOM + nm(device.w))
            last, x = right, right + 2 * COLUMN
        bar_bottom = DIFF_BOTTOM + nm(run[0].w)
        for (_, end), (start, _) in zip(bars, bars[1:]):
            drawing.box(POLY, end, bar_bottom + 170, start, bar_bottom + 500)
    draw_rail(drawing, model, x_feed - 300, last + 300)

    # Implants and wells
    left, right = first - CONTACT_SIDE, last + CONTACT_SIDE
    if model in THRESHOLD_LAYER:
        drawing.box(THRESHOLD_LAYER[model], left - 180, DIFF_BOTTOM - 180, right + 180, diff_top + 180)
    if model.startswith("pfet"):
        drawing.box(NWELL, x_feed - 480, -180, last + 480, diff_top + 180)
    return terminals, last, max(tops)


def draw_capacitor(drawing, x0, y0, width, length, flipped=False):
    """MIM capacitor with a strip of bottom plate below it for the bottom plate's via3; returns both via3 sites.
    The top plate's via sits at the right, or at the left if flipped, and the bottom plate's at the other end."""
    capm_x0, capm_y0 = x0 + 140, y0 + 840
    capm_x1, capm_y1 = capm_x0 + width, capm_y0 + length
    drawing.box(MET3, x0, y0, capm_x1 + 140, capm_y1 + 140)
    drawing.box(CAPM, capm_x0, capm_y0, capm_x1, capm_y1)
    drawing.box(MET4, capm_x0 + 100, capm_y0 + 100, capm_x1 - 100, capm_y1 - 100)
    for x in range(capm_x0 + 400, capm_x1 - 500, 800):
        for y in range(capm_y0 + 400, capm_y1 - 500, 800):
            drawing.box(VIA3, x, y, x + 200, y + 200)
    top = (capm_x0 + 400 if flipped else capm_x1 - 400, capm_y0 + 400)
    bottom = (capm_x1 + 140 - 400 if flipped else x0 + 400, y0 + 300)
    drawing.square(VIA3, *bottom, 100)
    drawing.box(MET4, bottom[0] - 165, bottom[1] - 165, bottom[0] + 165, bottom[1] + 165)
    return {"top": top, "bottom": bottom}


def banded_capacitor(device, spine, others):
    """Bottom plate's left edge and side of a capacitor whose top plate via sits over its spine,
    on the side away from the slice's other banded spines."""
    width = nm(device.w)
    if all(other > spine for other in others):
        return spine - width + 260, False
    if all(other < spine for other in others):
        return spine - 540, True
    raise SystemExit(f"no free side for the capacitor of the spine at {spine} nm")


def capacitor_drops(cap_x, width, flipped):
    """x of the top plate's and the bottom plate's via3."""
    if flipped:
        return cap_x + 540, cap_x + width - 120
    return cap_x + width - 260, cap_x + 400


def draw_band(drawing, stubs, spines, row_y, base, crossed, reach):
    """Li tracks from the stubs (x, li top, slice number, on poly) of one banded net in a row to the
    slices' spines, between grounded li and under a grounded met1 roof, from base up. Each starts at
    the farthest stub of any band of its slice in the row (reach, by slice). The roof opens where
    another band's spine (crossed, by slice) passes through."""
    for number, spine in enumerate(spines):
        places = [x for x, _, owner, _ in stubs if owner == number]
        if not places:
            continue
        toward = 1 if spine > max(places) else -1
        far = (min(reach[number]) - 700) if toward > 0 else (max(reach[number]) + 700)
        near = spine - toward * 440
        cuts = sorted(crossed[number])
        start = min(far, near)
        for cut in cuts:
            drawing.box(MET1, start, base + 140, cut - 300, base + 1560)
            start = cut + 300
        drawing.box(MET1, start, base + 140, max(far, near), base + 1560)
        drawing.box(LI, far, base + 700, spine + toward * 85, base + 1000)
        drawing.square(MCON, spine, base + 850, 85)

        # Grounded li on either side, the lower one open where the stubs pass
        def roofed(x):
            return all(abs(x - cut) > 600 for cut in cuts)

        edge = spine - toward * 600
        drawing.box(LI, far, base + 1170, edge, base + 1500)
        gaps = sorted(places)
        lows, start = [], min(far, edge)
        for x in gaps:
            lows.append((start, x - 255))
            start = x + 255
        lows.append((start, max(far, edge)))
        for low, high in lows:
            if high - low < 400:
                continue
            drawing.box(LI, low, base + 200, high, base + 530)
            for x in range(low + 200, high - 199, 1000):
                if roofed(x):
                    drawing.square(MCON, x, base + 365, 85)
        for x in range(min(far, edge) + 200, max(far, edge) - 199, 1000):
            if roofed(x):
                drawing.square(MCON, x, base + 1335, 85)

    # Stubs, on poly under the bands below, each under a grounded met1 strip that joins the roof
    for x, top, _, hop in stubs:
        drawing.box(MET1, x - 300, row_y + top - 100, x + 300, base + 240)
        if not hop:
            drawing.box(LI, x - 85, row_y + top - 100, x + 85, base + 1000)
            continue
        drawing.box(POLY, x - 95, row_y + top - 185, x + 95, base + 850)
        drawing.square(POLY, x, base + 850, 165)
        drawing.square(LICON, x, base + 850, 85)
        drawing.square(NPC, x, base + 850, 185)


def shielded_column(drawing, x, wire_bottom, roof_bottom, via_start, via_floor, top, shields):
    """A net on met1 up to a via stack at top, between grounded met1 strips from wire_bottom and
    under a grounded met2 roof from roof_bottom that the VSSA tracks it passes under hold down.
    Returns the heights of those tracks."""
    drawing.box(MET1, x - 150, wire_bottom, x + 150, top + 165)
    for side in (-1, 1):
        drawing.box(MET1, x + side * 440, min(wire_bottom, roof_bottom), x + side * 740, top - 360)
        for y in range(via_start, top - 600, 1500):
            drawing.square(VIA1, x + side * 590, y, 75)
    drawing.box(MET2, x - 800, roof_bottom, x + 800, top - 360)
    crossings = [middle for middle in shields if via_floor < middle < top - 600]
    for middle in crossings:
        drawing.square(VIA2, x, middle, 100)
    drawing.square(VIA1, x, top, 75)
    drawing.square(MET2, x, top, 190)
    drawing.square(VIA2, x, top, 100)
    return crossings


def draw_spine(drawing, x, base, pad_y, shields, pad=True):
    """A banded net from the lowest band up to pad_y. Without pad, the stack ends on met2 for a
    met3 wire to join it."""
    shielded_column(drawing, x, base + 700, base + 140, base + 400, base + 400, pad_y, shields)
    if not pad:
        return
    drawing.box(MET3, x - 250, pad_y - 250, x + 250, pad_y + 550)
    drawing.square(VIA3, x, pad_y + 300, 100)


def draw_riser(drawing, x, lift, join_y, shields):
    """A risen net from its landing at lift up to join_y."""
    if not shielded_column(drawing, x, lift - 160, lift + 330, lift + 590, lift + 530, join_y, shields):
        raise SystemExit(f"no VSSA track crosses the riser at {x} nm")


def draw_bands(drawing, stubs, band_x, row, row_y, base):
    """The bands of one row, bottom up. A later band's stub that rises within an earlier band's reach
    goes on poly if it is a gate; an earlier band opens its roof where a later band's spine, begun in
    a row below, passes through. Every band of a slice in the row starts at the same end, so that
    the bands of HIN and REF run alike."""
    reach = [[x for own in stubs[row] for x, _, owner, _ in own if owner == number] for number in range(len(band_x[0]))]
    for level, own in enumerate(stubs[row]):
        level_base = base + level * BAND
        hops = []
        for x, top, number, gate in own:
            inside = False
            for lower in range(level):
                places = [place for place, _, owner, _ in stubs[row][lower] if owner == number]
                places += [band_x[lower][number]] + reach[number] * bool(places)
                inside |= len(places) > 1 and min(places) - 1000 < x < max(places) + 1000
            if inside and not gate:
                raise SystemExit(f"a stub of band {BANDED[level]} in row {row} rises through a band below")
            hops.append((x, top, number, inside))
        crossed = [[band_x[upper][number] for upper in range(level + 1, len(BANDED))
                    if any(stubs[earlier][upper] for earlier in range(row))] for number in range(len(band_x[level]))]
        draw_band(drawing, hops, band_x[level], row_y, level_base, crossed, reach)


def assign_tracks(spans):
    """Left-edge channel assignment: nets whose spans are 300 nm apart share a track."""
    ends, tracks = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + 300 <= left:
                ends[index], tracks[net] = right, index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def guard_levels(stack, spans, sides, partners):
    """Guarded nets in order, each on the lowest level of the shielded stack where it clears the
    nets already there by 1 um. The two slices' nets lie apart, so they share levels, which keeps
    the columns that rise through the stack short. The two sides of a comparator take one open
    slot if they are partners there, and otherwise two levels, one above the other, on which no
    open slot lies. Returns the levels and the nets placed in the upper half of an open slot."""
    levels, upper, open_levels = {}, set(), {}

    def clear(net, level, upper_half=False):
        left, right = spans[net]
        return not any(levels[other] == level and (other in upper) == upper_half
                       and spans[other][0] - 1000 < right and left < spans[other][1] + 1000 for other in levels)

    for net in stack:
        if net in levels:
            continue
        group = [member for member in sides.get(net, [net]) if member in stack]
        opened = net in partners
        level = 0
        while not (all(open_levels.get(level + index * (not opened), opened) == opened for index in range(len(group)))
                   and all(clear(member, level if opened else level + index, opened and index > 0)
                           for index, member in enumerate(group))):
            level += 1
        for index, member in enumerate(group):
            levels[member] = level if opened else level + index
            open_levels[levels[member]] = opened
        if opened:
            upper.update(group[1:])
    return levels, upper


def draw_part(drawing, name, groups, nets, contact_right, banded):
    """A row of one slice in its own cell, from x = 0; returns its cell, terminals, width and top."""
    part = drawing.part(name)
    terminals, x, tops = [], 2 * COLUMN, []
    for group in groups:
        found, last, top = draw_section(drawing, group, nets, x, contact_right, banded)
        terminals += found
        tops.append(top)
        x = last + SECTION_GAP
    return part, terminals, last + 2 * COLUMN, max(tops)


def spine_order(net, slices):
    """Slice A's spines on the left, the shared ones in the middle, slice B's on the right."""
    owners = [number for number, name in enumerate(slices) if net.startswith(f"{name}_")]
    return (2 * owners[0] if owners else 1, net)


def main():
    core_ports, devices = read_core()
    slices = read_pair(core_ports)
    pair_ports = next(line.split()[2:] for line in joined_lines(PAIR_NETLIST) if line.startswith(".subckt"))
    drawing = Drawing()

    # ROWS OF EACH SLICE
    parts = []              # (slice number, row, cell, terminals, width, top)
    band_nets = [{ports.get(net, f"{name}_{net}"): level for level, net in enumerate(BANDED)}
                 for name, ports in slices.items()]
    banded = set().union(*band_nets)
    layout_rows = rows(devices)
    for number, (name, ports) in enumerate(slices.items()):
        nets = {device.name: {net: ports.get(net, f"{name}_{net}") for net in device.nets} for device in devices}
        for row, placed in enumerate(layout_rows):
            if number:
                placed = [list(reversed(group)) for group in reversed(placed)]
            if placed:
                parts.append((number, row, *draw_part(drawing, f"{name}_row{row}", placed, nets, number == 0,
                                                      set(band_nets[number]))))
    caps = []               # (device, top net, bottom net, slice number)
    for number, (name, ports) in enumerate(slices.items()):
        for device in devices:
            if device.model.startswith("cap_mim"):
                top_net, bottom_net = (ports.get(net, f"{name}_{net}") for net in device.nets[:2])
                caps += [(device, top_net, bottom_net, number)] * device.m

    # SPINES
    # Every spine of a guarded net has a VSSA spine on either side.
    top_row = len(layout_rows) - 1
    side_nets = [[ports.get(net, f"{name}_{net}") for net in pair] for pair in SIDES for name, ports in slices.items()]
    guarded = [ports.get(net, f"{name}_{net}") for net in GUARDED for name, ports in slices.items()]
    guarded = list(dict.fromkeys([net for net in guarded if not any(net in pair for pair in side_nets)]
                                 + [net for pair in side_nets for net in pair]))
    partners = {net: pair for pair in side_nets for net in pair}
    open_pairs = [[ports.get(net, f"{name}_{net}") for net in OPEN] for name, ports in slices.items()]
    open_partners = {first: second for first, second in open_pairs} | {second: first for first, second in open_pairs}
    risen = {ports.get(net, f"{name}_{net}") for net in RISEN for name, ports in slices.items()}
    channels = {}
    for number, row, _, terminals, _, _ in parts:
        for terminal in terminals:
            if not terminal.bare and terminal.net not in risen:
                channels.setdefault(terminal.net, set()).add(row)
    for _, top_net, bottom_net, _ in caps:
        for net in (top_net, bottom_net):
            if net not in banded:
                channels.setdefault(net, set()).add(top_row)
    for pair in side_nets:
        used = set().union(*(channels.get(net, set()) for net in pair))
        for net in pair:
            channels[net] = set(used)
    # The drains of a comparator share one shielded pair of spines, two columns from each other
    # and from the shields, as they share a slot in the channels.
    spines = []
    for net in sorted((net for net, used in channels.items() if len(used) > 1 and net != SHIELD),
                      key=lambda net: spine_order(net, slices)):
        if net in open_partners and open_partners[net] in spines:
            continue
        if net in open_partners:
            spines += [SHIELD] * (not spines or spines[-1] != SHIELD) + [None, None, net, None, None,
                                                                         open_partners[net], None, None, SHIELD]
        elif net in guarded:
            spines += [SHIELD] * (not spines or spines[-1] != SHIELD) + [None, net, None, SHIELD]
        else:
            spines.append(net)
    spines += [SHIELD] * (SHIELD not in spines)
    channels[SHIELD] = set(range(len(layout_rows)))
    left_width = max(width for number, _, _, _, width, _ in parts if number == 0)

    # A banded net's capacitor sits over its own spine, so the slices move apart until the
    # capacitors that face each other across the middle clear by capm.2a.
    for widening in range(200):
        shift = widening * COLUMN
        spine_x = {}
        for index, net in enumerate(spines):
            if net:
                spine_x.setdefault(net, []).append(left_width + SPINE_RESERVE + 2 * COLUMN + index * COLUMN + shift)
        right_start = left_width + (len(spines) + 3) * COLUMN + 2 * SPINE_RESERVE + 2 * shift
        band_x = [[left_width + 3 * COLUMN + (len(BANDED) - 1 - level) * SPINE_STEP,
                   right_start - 3 * COLUMN - (len(BANDED) - 1 - level) * SPINE_STEP] for level in range(len(BANDED))]
        band_caps = {}          # index in caps: (left edge of the bottom plate, flipped)
        for index, (device, top_net, _, number) in enumerate(caps):
            if top_net in banded:
                level = band_nets[number][top_net]
                others = [band_x[other][number] for other in range(len(BANDED)) if other != level]
                band_caps[index] = banded_capacitor(device, band_x[level][number], others)
        extents = sorted((cap_x + 140, cap_x + 140 + nm(caps[index][0].w)) for index, (cap_x, _) in band_caps.items())
        if all(right + CAP_GAP <= left for (_, right), (left, _) in zip(extents, extents[1:])):
            break
    else:
        raise SystemExit("the banded nets' capacitors overlap")

    # PLACEMENT
    offsets = {}
    for number, row, part, terminals, width, _ in parts:
        offsets[number, row] = left_width - width if number == 0 else right_start
    spans = [{} for _ in layout_rows]
    columns = [[] for _ in layout_rows]     # (x, y of via1, net) in the row's own y
    risers = [[] for _ in layout_rows]      # (x, y of via1, net) in the row's own y
    stubs = [[[] for _ in BANDED] for _ in layout_rows]     # by band: (x, li top, slice number, gate)
    for number, row, part, terminals, width, _ in parts:
        for terminal in terminals:
            if terminal.bare:
                stubs[row][band_nets[number][terminal.net]].append(
                    (terminal.x + offsets[number, row], terminal.y, number, terminal.gate))
            elif terminal.net in risen:
                risers[row].append((terminal.x + offsets[number, row], terminal.y, terminal.net))
            else:
                columns[row].append((terminal.x + offsets[number, row], terminal.y, terminal.net))
    # A capacitor on a plain net is centred over its top plate's wires in the top row, then
    # pushed right until its bottom plate clears the capacitors before it by capm.2b.
    cap_sites = []          # (left edge of the bottom plate, flipped, {net: x of its via3})
    cap_end = max((cap_x + nm(caps[index][0].w) + 280 for index, (cap_x, _) in band_caps.items()), default=None)
    for index, (device, top_net, bottom_net, number) in enumerate(caps):
        if index in band_caps:
            cap_x, flipped = band_caps[index]
        else:
            near = [x for x, _, net in columns[top_row] if net == top_net] or spine_x.get(top_net, [0])
            cap_x, flipped = sum(near) // len(near) - nm(device.w) // 2, False
            cap_x = max(cap_x, cap_end + CAP_CLEARANCE) if cap_end is not None else cap_x
            cap_end = cap_x + nm(device.w) + 280
        cap_sites.append((cap_x, flipped, dict(zip((top_net, bottom_net), capacitor_drops(cap_x, nm(device.w), flipped)))))
    for row in range(len(layout_rows)):
        points = [(x, net) for x, _, net in columns[row]]
        points += [(x, net) for net, places in spine_x.items() if row in channels[net] for x in places]
        points += [(x + side * 800, SHIELD) for later in range(row, len(layout_rows)) for x, _, _ in risers[later]
                   for side in (-1, 1)]
        if row == top_row:
            points += [(x, net) for _, _, drops in cap_sites for net, x in drops.items() if net not in banded]
        for x, net in points:
            left, right = spans[row].get(net, (x, x))
            spans[row][net] = (min(left, x), max(right, x))
        spans[row] = {net: (left - 190, max(right + 190, left - 190 + 800)) for net, (left, right) in spans[row].items()}
        for pair in side_nets:
            both = [spans[row][net] for net in pair if net in spans[row]]
            if both:
                for net in pair:
                    spans[row][net] = (min(left for left, _ in both), max(right for _, right in both))

    # CHANNELS
    # Each guarded net has a track of its own between two VSSA tracks, which every VSSA wire of
    # the channel joins, at the foot of the channel, so that its wires run short beside others.
    # The plain nets share the tracks above by the left-edge rule.
    y, centres, channel_tops, band_tracks, rise_starts = 0, [], [], {}, []
    for row in range(len(layout_rows)):
        height = max(top for _, placed_row, _, _, _, top in parts if placed_row == row)
        for number, placed_row, part, _, _, _ in parts:
            if placed_row == row:
                drawing.place(part, offsets[number, row], y)
        drawing.cell = drawing.top
        if any(stubs[row]):
            band_tracks[row] = y + height
            draw_bands(drawing, stubs, band_x, row, y, y + height)
        channel = y + height + 800 + BAND * len(BANDED) * any(stubs[row])
        stack = [net for net in guarded if net in spans[row]]
        levels, upper = guard_levels(stack, spans[row], partners, open_partners)
        heights, shields, top = {}, [0], 0
        for level in range(max(levels.values(), default=-1) + 1):
            members = [net for net, placed in levels.items() if placed == level]
            step = OPEN_PITCH if any(net in open_partners for net in members) else GUARD_PITCH
            heights.update({net: top + step * (1 + (net in upper)) for net in members})
            top += step * (2 + (step == OPEN_PITCH))
            shields.append(top)
        plain = {net: span for net, span in spans[row].items() if net not in guarded and net != SHIELD}
        plain_tracks = assign_tracks({net: span for net, span in plain.items() if net not in TOP_TRACK})
        clock_track = max(plain_tracks.values(), default=-1) + 2
        if any(net in TOP_TRACK for net in plain):
            shields.append(top + clock_track * TRACK_PITCH)
            plain_tracks |= {net: clock_track for net in plain if net in TOP_TRACK}
        count = max(plain_tracks.values(), default=-1) + 1
        # A VSSA track tops a channel under a row with banded terminals, so that the plain tracks
        # stay off the row's HIN and REF contacts.
        if row + 1 < len(layout_rows) and any(stubs[row + 1]):
            shields.append(top + (count + 1) * TRACK_PITCH)
        shielded = [spans[row][net] for net in stack + [SHIELD]]
        spans[row][SHIELD] = (min(left for left, _ in shielded), max(right for _, right in shielded))
        bottom = channel + TRACK_WIDTH // 2
        centres.append({SHIELD: [bottom + height for height in shields]}
                       | {net: [bottom + height] for net, height in heights.items()}
                       | {net: [bottom + top + (index + 1) * TRACK_PITCH] for net, index in plain_tracks.items()})
        for net, (left, right) in spans[row].items():
            for middle in centres[row][net]:
                drawing.box(MET3, left, middle - TRACK_WIDTH // 2, right, middle + TRACK_WIDTH // 2)
        # A side's columns rise to the higher of its pair's tracks, so that both pass under the
        # same tracks and shields.
        for x, via_y, net in columns[row]:
            reach = max(middle for side in partners.get(net, [net]) for middle in centres[row].get(side, []))
            drawing.box(MET2, x - 140, y + via_y - 160, x + 140, reach + 185)
            for middle in centres[row][net]:
                drawing.square(VIA2, x, middle, 100)
        # A riser's met2 lands on met1 above the bands, below the channel
        for x, via_y, net in risers[row]:
            lift = channel - 500
            drawing.box(MET2, x - 140, y + via_y - 160, x + 140, lift + 185)
            for side in (-1, 1):
                drawing.box(MET2, x + side * 440, y + via_y - 160, x + side * 800, lift + 330)
            drawing.square(VIA1, x, lift, 75)
            rise_starts.append((x, lift, row, net))
        channel_tops.append(max(middle for places in centres[row].values() for middle in places) + TRACK_PITCH)
        y = channel_tops[-1] + 600
    for net, places in spine_x.items():
        heights = [middle for row in sorted(channels[net]) for middle in centres[row][net]]
        for x in places:
            drawing.box(MET2, x - 140, min(heights) - 185, x + 140, max(heights) + 185)
            for middle in heights:
                drawing.square(VIA2, x, middle, 100)

    # SHIELDED SPINES
    # A banded net that both slices share ends on a met3 wire above the channels, which joins its
    # spines over the other spines' met2 roofs.
    join_y = channel_tops[-1] + 860
    pad_y = join_y + 1800
    joins = {}
    for level, places in enumerate(band_x):
        first = min((row for row in band_tracks if stubs[row][level]), default=None)
        if first is None:
            continue
        for number, x in enumerate(places):
            net = next(net for net, net_level in band_nets[number].items() if net_level == level)
            shared = all(net in nets for nets in band_nets)
            shields = [middle for row in range(first, len(layout_rows)) for middle in centres[row][SHIELD]
                       if spans[row][SHIELD][0] + 300 < x < spans[row][SHIELD][1] - 300]
            if not shields:
                raise SystemExit("no VSSA track crosses a shielded spine")
            draw_spine(drawing, x, band_tracks[first] + level * BAND, join_y if shared else pad_y, shields, not shared)
            if shared:
                joins.setdefault(net, []).append(x)
    for x, lift, row, net in rise_starts:
        shields = [middle for later in range(row, len(layout_rows)) for middle in centres[later][SHIELD]
                   if spans[later][SHIELD][0] + 300 < x < spans[later][SHIELD][1] - 300]
        draw_riser(drawing, x, lift, join_y, shields)
        joins.setdefault(net, []).append(x)
    # VSSA met3 wires below and above the join, held down by the spines' roofs, keep the top
    # tracks and the banded spines' pads off it
    for net, places in joins.items():
        drawing.box(MET3, min(places) - 250, join_y - 165, max(places) + 250, join_y + 165)
        drawing.box(MET3, min(places) - 600, join_y - 825, max(places) + 600, join_y - 495)
        drawing.box(MET3, min(places) - 600, join_y + 495, max(places) + 600, join_y + 825)
        roofs = [x for level in band_x for x in level] + [x for x, _, _, _ in rise_starts]
        for x in sorted(x for x in roofs if min(places) <= x <= max(places)):
            drawing.square(VIA2, x, join_y - 660, 100)
        for x in sorted(x for level in band_x for x in level if min(places) <= x <= max(places)):
            drawing.square(VIA2, x, join_y + 660, 100)

    # INPUT CAPACITORS
    # Neighbouring capacitors on one bottom net share their bottom plate, which keeps capm.11
    # between them.
    cap_bottom = pad_y + 300 + CAP_CLEARANCE
    plates = []
    for (device, _, bottom_net, _), (cap_x, flipped, drops) in zip(caps, cap_sites):
        sites = draw_capacitor(drawing, cap_x, cap_bottom, nm(device.w), nm(device.l), flipped)
        plates.append((cap_x, cap_x + nm(device.w) + 280, cap_bottom + nm(device.l) + 980, bottom_net))
        for (net, drop), (_, site_y) in zip(drops.items(), (sites["top"], sites["bottom"])):
            if net in banded:
                drawing.box(MET4, drop - 165, pad_y + 135, drop + 165, site_y + 165)
                continue
            middle = max(centres[top_row][net])
            drawing.square(VIA3, drop, middle, 100)
            drawing.box(MET4, drop - 165, middle - 165, drop + 165, site_y + 165)
    plates.sort()
    for (_, right, top, net), (left, _, other_top, other_net) in zip(plates, plates[1:]):
        if net == other_net and left - right < 2 * CAP_CLEARANCE:
            drawing.box(MET3, right, cap_bottom, left, min(top, other_top))

    # PORT LABELS
    for port in pair_ports:
        if port in joins:
            drawing.label(port, sum(joins[port]) // len(joins[port]), join_y)
            continue
        row = min(channels[port])
        left, right = spans[row][port]
        drawing.label(port, (left + right) // 2, centres[row][port][0])

    drawing.top.flatten(True)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    tracks = ", ".join(str(len({middle for places in centre.values() for middle in places})) for centre in centres)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, "
          f"{len(spines)} spines, tracks in the channels {tracks}")


if __name__ == "__main__":
    main()
