import os
import pathlib
import sys

import biquad_mid_netlist as netlist

PDK_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(PDK_PYTHON), str(PDK_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = netlist.ROOT
GDS = ROOT / "build/layout/biquad_mid.gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PIN = 2
TEXT = 25

# DIMENSIONS (um)
GRID = 0.005
VIA = 0.19                # Via1 to Via4
VIA_END = 0.05            # metal past a via on two opposite sides
PAD = 0.38                # square landing pads, at the minimum area of Metal2 and Metal3
STUB = 0.2                # vertical straps from a device to its track
TRACK = 0.3
TRACK_PITCH = 0.6
NODE_CLEARANCE = 1.5      # Metal3 space around the integrator nodes' tracks
DEVICE_GAP = 1.0
RESISTOR_GAP = 1.5
GROUP_GAP = 2.0
TIE = 1.0                 # substrate and well tie strips; ntap1 needs 1 um for NBL.a
ROW_BASE = 1.8            # NMOS row above its substrate tie
CHANNEL_MARGIN = 0.6
PMOS_MARGIN = 1.0         # channel to the PMOS row's well
STRIP_GAP = 3.0
STRIP_LENGTH = 250.0      # groups are dealt into strips of about this length
NARROW = 0.5              # NMOS fingers below this width take their vias under the active
NARROW_DROP = 0.45        # from the active's lower edge to those vias
POLY_CONTACT = 0.16
POLY_BAR = (0.17, 0.48)   # gate bar beyond the diffusion, overlapping the PCell's 0.18 end
METAL1_BAR = (0.19, 0.48)

# RISERS
# Metal4 lines left of the strips join a net's pieces in several strips and the arrays.
RISER = 0.3
RISER_PITCH = 2.0
RISER_START = -1.5

# CAPACITOR ARRAYS
UNIT_GAP = 4.0            # between MIM edges; wider cuts the p to n plate coupling
PLATE_STRAP = 4.0         # TopMetal1 from a unit to its side's bus
BUS = 3.0
BUS_GAP = 3.0             # MIM edge to bus
ARRAY_GAP = 4.0
ISLAND = 2.0              # Metal5 and Metal4 under a bus's TopVia1


class Strip:
    def __init__(self, base):
        self.base = base
        self.nmos = {}          # net: [(x, y)], reached by Metal2 from below the channel
        self.pmos = {}          # net: [(x, y)], reached by Metal4 from above it
        self.vdd_drops = []     # PMOS source strips to join to the well tie: (x, y)
        self.nmos_top = base + ROW_BASE
        self.pmos_top = 0.0
        self.right = 0.0
        self.tracks = {}


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(netlist.CELL)
        self.risers = {}        # net: [(kind, y)] with kind track, rail or island

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, y1, x2, y2 = (round(v / GRID) * GRID for v in (x1, y1, x2, y2))
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, metal, net, x, y):
        self.square((metal[0], PIN), x, y, 0.2)
        text = db.DText(net, db.DTrans(db.DVector(x, y)))
        self.top.shapes(self.layout.layer(metal[0], TEXT)).insert(text)

    def device(self, name, parameters, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        bounds = cell.dbbox().transformed(db.DCplxTrans(1.0, rotation, False, 0, 0))
        dx, dy = (round(v / GRID) * GRID for v in (x - bounds.left, y - bounds.bottom))
        transform = db.DCplxTrans(1.0, rotation, False, dx, dy)
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell, transform

    def shapes_of(self, cell, transform, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        boxes = set()
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.dbbox().transformed(iterator.dtrans()).transformed(transform)
                boxes.add((round(box.left, 3), round(box.bottom, 3),
                           round(box.right, 3), round(box.top, 3)))
            iterator.next()
        return sorted(boxes)

    # VIAS
    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, VIA + 2 * VIA_END)

    def stack_to_metal4(self, x, y):
        self.via1(x, y)
        for metal, via in ((METAL2, VIA2), (METAL3, VIA3)):
            self.square(metal, x, y, PAD)
            self.square(via, x, y, VIA)

    # TRANSISTORS
    def mos(self, strip, device, x, y):
        p = device.parameters
        pmos = device.model == "sg13_lv_pmos"
        cell, transform = self.device("pmos" if pmos else "nmos",
                                      {"w": netlist.microns(p["w"]), "l": netlist.microns(p["l"]),
                                       "ng": str(p["ng"])}, x, y)
        activ = max(self.shapes_of(cell, transform, ACTIV),
                    key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        metals = self.shapes_of(cell, transform, METAL1)
        fingers = self.shapes_of(cell, transform, GATPOLY)
        if len(metals) != p["ng"] + 1 or len(fingers) != p["ng"]:
            raise RuntimeError(f"{device.name}: the PCell drew {len(metals)} strips and "
                               f"{len(fingers)} fingers for ng={p['ng']}")
        finger_width = activ[3] - activ[1]
        if abs(finger_width - p["w"] / p["ng"] * 1e6) > 0.002:
            raise RuntimeError(f"{device.name}: drawn finger {finger_width} um, "
                               f"schematic {p['w'] / p['ng'] * 1e6} um")
        drain, gate, source, _ = device.nodes
        terminals = strip.pmos if pmos else strip.nmos
        middle = (activ[1] + activ[3]) / 2
        for index, metal in enumerate(metals):
            net = source if index % 2 == 0 else drain
            centre = (metal[0] + metal[2]) / 2
            # supply strips run straight to their tie, away from the gate bar
            if net == "vss" and not pmos:
                self.box(METAL1, metal[0], metal[3], metal[2], strip.base + TIE / 2)
            elif net == "vdd" and pmos:
                strip.vdd_drops.append((metal[0], metal[2], metal[3]))
            else:
                if pmos:
                    self.stack_to_metal4(centre, middle)
                    terminals.setdefault(net, []).append((centre, middle))
                elif finger_width < NARROW:
                    # A via pad on a narrow finger falls short of Metal1's area and
                    # reaches the gate bar, so the strip runs down to a via below.
                    low = activ[1] - NARROW_DROP
                    self.box(METAL1, metal[0], low, metal[2], metal[3])
                    self.via1(centre, low)
                    terminals.setdefault(net, []).append((centre, low))
                else:
                    self.via1(centre, middle)
                    terminals.setdefault(net, []).append((centre, middle))

        # gate bar on the channel side, contacted over every finger
        sign = -1 if pmos else 1
        edge = activ[1] if pmos else activ[3]
        bar = [edge + sign * d for d in POLY_BAR]
        left, right = fingers[0][0], fingers[-1][2]
        if right - left < POLY_CONTACT + 0.14:
            centre = (left + right) / 2
            left, right = centre - 0.15, centre + 0.15
        self.box(GATPOLY, left, bar[0], right, bar[1])
        contact = (bar[0] + bar[1]) / 2
        for finger in fingers:
            self.square(CONT, (finger[0] + finger[2]) / 2, contact, POLY_CONTACT)
        metal = [edge + sign * d for d in METAL1_BAR]
        if not pmos and finger_width < NARROW:
            # the PCell widens a narrow finger's diffusion at its contacts, and their
            # Metal1 reaches past the active toward the bar
            reach = max(m[3] for m in metals) + 0.18 - metal[0]
            if reach > 0:
                metal = [metal[0] + reach, metal[1] + reach]
        first = (fingers[0][0] + fingers[0][2]) / 2
        last = (fingers[-1][0] + fingers[-1][2]) / 2
        half = max(0.145, (0.32 - (last - first)) / 2)
        self.box(METAL1, first - half, metal[0], last + half, metal[1])
        chosen = fingers[len(fingers) // 2]
        gate_x = (chosen[0] + chosen[2]) / 2
        gate_y = (metal[0] + metal[1]) / 2
        if pmos:
            self.stack_to_metal4(gate_x, gate_y)
        else:
            self.via1(gate_x, gate_y)
        terminals.setdefault(gate, []).append((gate_x, gate_y))
        return activ[2] - x, max(activ[3], metal[0], metal[1])

    # RESISTORS
    def resistor(self, strip, device, x, y):
        p = device.parameters
        rotation = 90 if p["l"] > p["w"] else 0
        cell, transform = self.device(device.model, {"w": netlist.microns(p["w"]),
                                                      "l": netlist.microns(p["l"])},
                                      x, y, rotation)
        pins = self.shapes_of(cell, transform, METAL1_PIN)
        if len(pins) != 2:
            raise RuntimeError(f"{device.name}: the PCell drew {len(pins)} terminals")
        for fraction, pin, net in zip((0.25, 0.75), pins, device.nodes[:2]):
            if rotation:
                px, py = (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2
            else:
                px, py = pin[0] + fraction * (pin[2] - pin[0]), (pin[1] + pin[3]) / 2
            self.via1(px, py)
            strip.nmos.setdefault(net, []).append((px, py))
        bounds = cell.dbbox().transformed(transform)
        return bounds.right - x, bounds.top

    # CHANNEL
    def channel(self, strip, bottom, risers, nodes):
        """Metal3 tracks of one strip: nets that do not overlap share a line, and the
        integrator nodes get lines of their own with clearance on both sides."""
        spans = {}
        for net, points in list(strip.nmos.items()) + list(strip.pmos.items()):
            xs = [point[0] for point in points]
            if net in risers:
                xs.append(risers[net])
            low, high = spans.get(net, (min(xs), max(xs)))
            spans[net] = (min(low, *xs), max(high, *xs))
        lines, contents = [], []
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            for index, end in enumerate(lines):
                if net not in nodes and not (set(contents[index]) & nodes) and end + 1.0 < low:
                    lines[index] = high
                    contents[index].append(net)
                    break
            else:
                lines.append(high)
                contents.append([net])
        y, previous_node, ys = bottom + TRACK / 2, False, {}
        for index, members in enumerate(contents):
            node = bool(set(members) & nodes)
            if index:
                y += NODE_CLEARANCE + TRACK if (node or previous_node) else TRACK_PITCH
            for net in members:
                ys[net] = y
            previous_node = node
        for net, (low, high) in spans.items():
            y = ys[net]
            extra = max(0.2, (0.6 - (high - low)) / 2)
            self.box(METAL3, low - extra, y - TRACK / 2, high + extra, y + TRACK / 2)
            for px, py in strip.nmos.get(net, []):
                self.box(METAL2, px - STUB / 2, py - VIA / 2 - VIA_END, px + STUB / 2,
                         y + VIA / 2 + VIA_END)
                self.square(VIA2, px, y, VIA)
            for px, py in strip.pmos.get(net, []):
                self.box(METAL4, px - STUB / 2, y - VIA / 2 - VIA_END, px + STUB / 2,
                         py + VIA / 2 + VIA_END)
                self.square(VIA3, px, y, VIA)
            if net in risers:
                self.risers.setdefault(net, []).append(("track", y))
        strip.tracks = ys
        return max(ys.values()) + TRACK / 2

    def draw_risers(self, risers):
        for net, points in self.risers.items():
            x = risers[net]
            ys = [y for _, y in points]
            low, high = min(ys) - VIA / 2 - VIA_END, max(ys) + VIA / 2 + VIA_END
            high = max(high, low + 0.6)
            self.box(METAL4, x - RISER / 2, low, x + RISER / 2, high)
            for kind, y in points:
                if kind == "track":
                    self.square(VIA3, x, y, VIA)
                elif kind == "rail":
                    self.stack_to_metal4(x, y)

    # CAPACITORS
    def array(self, units, x, top):
        """A row of units, p and n alternating in pairs (p n n p), p bus above and n below."""
        half = len(units) // 2
        sides = {"p": [u for u in units if u.nodes[0].endswith("p_lead")],
                 "n": [u for u in units if u.nodes[0].endswith("n_lead")]}
        if len(sides["p"]) != half or len(sides["n"]) != half or half == 0:
            raise RuntimeError("an array needs as many p units as n units")
        nets = {letter: sides[letter][0].nodes[0] for letter in "pn"}
        order = ("pnnp" * (half // 2 + 1))[:2 * half]
        side = max(u.parameters["w"] for u in units) * 1e6
        mim_top = top - BUS - BUS_GAP
        mim_bottom = mim_top - side
        cursor = x
        for letter in order:
            unit = sides[letter].pop()
            p = unit.parameters
            cell, transform = self.device("cmim", {"w": netlist.microns(p["w"]),
                                                   "l": netlist.microns(p["l"])},
                                          cursor - 0.6, mim_bottom - 0.6)
            mim = self.shapes_of(cell, transform, MIM)[0]
            centre = (mim[0] + mim[2]) / 2
            if letter == "p":
                self.box(TOPMETAL1, centre - PLATE_STRAP / 2, mim[3] - 1.0,
                         centre + PLATE_STRAP / 2, mim[3] + BUS_GAP)
            else:
                self.box(TOPMETAL1, centre - PLATE_STRAP / 2, mim[1] + 1.0,
                         centre + PLATE_STRAP / 2, mim[1] - BUS_GAP)
            cursor = mim[2] + UNIT_GAP
        right = cursor - UNIT_GAP
        sheet = (x - 0.6, mim_bottom - 0.6, right + 0.6, mim_top + 0.6)
        self.box(METAL5, *sheet)
        buses = {"p": (mim_top + BUS_GAP, mim_top + BUS_GAP + BUS),
                 "n": (mim_bottom - BUS_GAP - BUS, mim_bottom - BUS_GAP)}
        return nets, buses, sheet, right

    def bus(self, net, bus, right, x_riser):
        """TopMetal1 bus from the array's far end to its riser, down to Metal4."""
        low, high = bus
        self.box(TOPMETAL1, x_riser - ISLAND / 2, low, right, high)
        y = (low + high) / 2
        self.square(METAL5, x_riser, y, ISLAND)
        self.square(TOPVIA1, x_riser, y, 0.42)
        self.square(METAL4, x_riser, y, ISLAND)
        for dx in (-0.4, 0.4):
            for dy in (-0.4, 0.4):
                self.square(VIA4, x_riser + dx, y + dy, VIA)
        self.risers.setdefault(net, []).append(("island", y))


# FLOORPLAN

def groups_of(devices):
    """Groups in netlist order, lead resistors first: the first strip lies next to the
    arrays and its left end next to the risers."""
    groups = []
    for device in devices:
        if device.model == netlist.CAPACITOR:
            continue
        if not groups or groups[-1][0] != device.group:
            groups.append((device.group, []))
        groups[-1][1].append(device)
    leads = [g for g in groups if all(d.model in netlist.RESISTORS for d in g[1])
             and len(g[1]) == 1]
    return leads + [g for g in groups if g not in leads]


def place_group(builder, strip, members, x, pmos_base):
    nmos_x = pmos_x = x
    for device in members:
        if device.model == "sg13_lv_nmos":
            width, top = builder.mos(strip, device, nmos_x, strip.base + ROW_BASE)
            nmos_x += width + DEVICE_GAP
            strip.nmos_top = max(strip.nmos_top, top)
        elif device.model == "sg13_lv_pmos":
            width, top = builder.mos(strip, device, pmos_x, pmos_base)
            pmos_x += width + DEVICE_GAP
            strip.pmos_top = max(strip.pmos_top, top)
        elif device.model in netlist.RESISTORS:
            nmos_x += RESISTOR_GAP - DEVICE_GAP
            width, top = builder.resistor(strip, device, nmos_x, strip.base + ROW_BASE)
            strip.nmos_top = max(strip.nmos_top, top)
            nmos_x += width + RESISTOR_GAP
        else:
            raise RuntimeError(f"{device.name}: no place for a {device.model}")
    return max(nmos_x, pmos_x)


def deal(widths):
    """Strip index of each group: consecutive groups, strips of about STRIP_LENGTH."""
    count = max(1, round(sum(widths) / STRIP_LENGTH))
    target = sum(widths) / count
    assignment, strip, filled = [], 0, 0.0
    for width in widths:
        if filled > 0 and filled + width / 2 > target and strip < count - 1:
            strip, filled = strip + 1, 0.0
        assignment.append(strip)
        filled += width
    return assignment


def build(assignment=None, channels=None):
    """The cell. Without an assignment all groups go in one strip; without channel
    heights the PMOS rows sit far above, so that a first pass can measure both."""
    ports, devices = netlist.drawn_cell()
    groups = groups_of(devices)
    units = [d for d in devices if d.model == netlist.CAPACITOR]
    leads = sorted({u.nodes[0] for u in units})
    nodes = set(leads) | {d.nodes[0] for d in devices
                          if d.model in netlist.RESISTORS and d.nodes[1] in leads}
    assignment = assignment or [0] * len(groups)
    count = max(assignment) + 1
    builder = Builder()

    # RISER COLUMNS
    spread = {}
    for (_, members), strip in zip(groups, assignment):
        for device in members:
            for net in device.nodes:
                spread.setdefault(net, set()).add(strip)
    riser_nets = ["vss", "vdd"] + leads + sorted(
        net for net, strips in spread.items()
        if len(strips) > 1 and net not in ("vss", "vdd") and net not in leads)
    risers = {net: RISER_START - index * RISER_PITCH for index, net in enumerate(riser_nets)}

    # STRIPS, LOWEST FIRST
    strips, base, widths = [], 0.0, []
    for index in range(count):
        strip = Strip(base)
        height = channels[index] if channels else 2000.0
        x = GROUP_GAP
        members_here = [members for (_, members), s in zip(groups, assignment) if s == index]
        # the NMOS row's top sets the channel, so place NMOS and resistors first
        starts = []
        for members in members_here:
            starts.append(x)
            start = x
            x = place_group(builder, strip, [d for d in members if d.model != "sg13_lv_pmos"],
                            x, 0.0)
            x = max(x, start + _pmos_extent(members)) + GROUP_GAP
            widths.append(x - start)
        channel_bottom = strip.nmos_top + CHANNEL_MARGIN
        pmos_base = channel_bottom + height + PMOS_MARGIN
        strip.pmos_top = pmos_base
        for start, end, members in zip(starts, starts[1:] + [x], members_here):
            if place_group(builder, strip, [d for d in members if d.model == "sg13_lv_pmos"],
                           start, pmos_base) > end - GROUP_GAP + 0.01:
                raise RuntimeError("a PMOS row overran its group")
        strip.right = x
        strip.channel_bottom = channel_bottom
        strip.pmos_base = pmos_base
        strips.append(strip)
        base = strip.pmos_top + 1.0 + TIE + STRIP_GAP

    # TIES AND WELLS
    for strip in strips:
        strip.right = round(strip.right, 2)
        builder.device("ptap1", {"w": netlist.microns(strip.right * 1e-6),
                                 "l": netlist.microns(TIE * 1e-6)}, 0, strip.base)
        rail = strip.base + TIE / 2
        builder.box(METAL1, risers["vss"] - 0.3, rail - 0.3, 0.5, rail + 0.3)
        builder.risers.setdefault("vss", []).append(("rail", rail))
        tie = strip.pmos_top + 1.0
        builder.device("ntap1", {"w": netlist.microns(strip.right * 1e-6),
                                 "l": netlist.microns(TIE * 1e-6)}, 0, tie)
        rail = tie + TIE / 2
        builder.box(METAL1, risers["vdd"] - 0.3, rail - 0.3, 0.5, rail + 0.3)
        builder.risers.setdefault("vdd", []).append(("rail", rail))
        for left, right, bottom in strip.vdd_drops:
            builder.box(METAL1, left, bottom, right, rail)
        builder.box(NWELL, -0.3, strip.pmos_base - 1.0, strip.right + 0.3, tie + TIE + 0.3)

    # CHANNELS
    heights = []
    for strip in strips:
        top = builder.channel(strip, strip.channel_bottom, risers, nodes)
        heights.append(top - strip.channel_bottom)
        if channels and top > strip.pmos_base - PMOS_MARGIN + 0.01:
            raise RuntimeError("a channel grew into its PMOS row")

    # CAPACITOR ARRAYS BELOW THE STRIPS
    by_node = {}
    for unit in units:
        by_node.setdefault(unit.nodes[0][:-len("p_lead")], []).append(unit)
    top = -ARRAY_GAP
    x_vss = risers["vss"]
    for members in by_node.values():
        nets, buses, sheet, right = builder.array(members, GROUP_GAP, top)
        for letter in "pn":
            builder.bus(nets[letter], buses[letter], right, risers[nets[letter]])
        builder.box(METAL5, x_vss - 0.6, sheet[1], sheet[0] + 0.1, sheet[3])
        for y in range(int(sheet[1]) + 2, int(sheet[3]) - 1, 2):
            builder.square(VIA4, x_vss, y, VIA)
        builder.risers["vss"].append(("sheet", sheet[1] + 1.0))
        top = buses["n"][0] - ARRAY_GAP
    builder.draw_risers(risers)

    # PORTS
    for port in ports:
        if port in risers:
            points = builder.risers[port]
            builder.label(METAL4, port, risers[port], points[-1][1])
            continue
        strip = next((s for s in strips if port in s.tracks), None)
        if strip is None:
            raise RuntimeError(f"port {port} reaches no device")
        x = min(p[0] for p in strip.nmos.get(port, []) + strip.pmos.get(port, []))
        builder.label(METAL3, port, x, strip.tracks[port])
    return builder.layout, widths, heights


def _pmos_extent(members):
    """Room for a group's PMOS row: the kit PCell's diffusion of ng (L + 0.38) + 0.3 um
    and its well's 0.31 um on each side."""
    total = 0.0
    for device in members:
        if device.model == "sg13_lv_pmos":
            p = device.parameters
            total += p["ng"] * (p["l"] * 1e6 + 0.38) + 0.3 + 2 * 0.31 + DEVICE_GAP
    return total


def main():
    # three passes: group widths, then channel heights, then the cell
    _, widths, _ = build()
    assignment = deal(widths)
    _, _, heights = build(assignment)
    layout, _, _ = build(assignment, heights)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"Wrote {GDS.relative_to(ROOT)}: {max(assignment) + 1} strips")


if __name__ == "__main__":
    main()
