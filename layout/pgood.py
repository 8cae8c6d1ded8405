# Power-good detector layout

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
EXTBLOCK = (111, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

WIRE = 0.2
TRACK_PITCH = 0.8
STUB_CLEARANCE = 0.6
UNIT_PITCH = 2.0
DEVICE_GAP = 1.2
SECTION_GAP = 5.0
ROW_BASE = 2.5
TIE_WIDTH = 1.0
RING_MARGIN = 2.0
LONG_GATE = 20.0
PIECE_LENGTH = 37.0
RESISTOR_GAP = 0.6
TIE_OVERHANG = 1.5

PAIR = ("XMN3", "XMN4")
TAIL = ("XMN1", "XMN2")
MIRROR = ("XMP1", "XMP2")
BROWN_OUT = ("supply_ok", "low_supply", "hold", "shifted", "detect")


def parse_netlist(path, name):
    """Devices of one subcircuit as (instance, nets, model, parameters)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices.append((words[0], nets[:-1], nets[-1], params))
    if ports is None:
        sys.exit(f"pgood: no subcircuit {name} in {path}")
    return ports, devices


class Kit:
    """The kit's PCells, each made alone in KLayout and read back as a gdstk cell."""

    def __init__(self, library, folder):
        if "PDK_ROOT" not in os.environ:
            sys.exit("pgood: PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"

        # Load the PCell library with the kit's technology
        os.environ["KLAYOUT_PATH"] = str(kit)
        sys.path.append(str(kit / "python"))
        sys.path.append(str(kit / "python/pycell4klayout-api/source/python"))
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.db = klayout.db
        self.library = library
        self.folder = Path(folder)
        self.cells = {}

    def cell(self, pcell, **params):
        name = pcell + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", name)
        if name in self.cells:
            return self.cells[name]

        # Generate and flatten one variant
        layout = self.db.Layout()
        layout.technology_name = "sg13g2"
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            sys.exit(f"pgood: the kit has no PCell {pcell}")
        static = layout.create_cell(name)
        static.insert(self.db.CellInstArray(variant.cell_index(), self.db.Trans()))
        static.flatten(True)
        path = self.folder / f"{name}.gds"
        layout.write(str(path), self.db.SaveLayoutOptions())

        # Read it back
        cell = [c for c in gdstk.read_gds(str(path)).cells if c.name == name][0]
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def snap(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 3)


def rects(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, left to right."""
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return sorted(boxes, key=lambda b: (b[0][0], b[0][1]))


def box(cell, layer):
    """Bounding box of a cell's shapes on one layer, as x0, y0, x1, y1."""
    found = rects(cell, layer)
    return (min(b[0][0] for b in found), min(b[0][1] for b in found),
            max(b[1][0] for b in found), max(b[1][1] for b in found))


class Builder:
    def __init__(self, kit, top):
        self.kit = kit
        self.top = top
        self.pins = {"bottom": [], "gate": [], "top": []}
        self.m4_blocked = []
        self.gate_top = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def via(self, bottom, top, x, y):
        self.place(self.kit.cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)

    def pad(self, x, y, *layers):
        """Square patches that bring a lone via landing up to the minimum area."""
        for layer in layers:
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def pin(self, channel, net, x, y):
        self.pins[channel].append((net, x, y))

    def free_x(self, channel, x0, x1):
        """First x in a span that keeps its stub clear of every other stub in the channel."""
        taken = [p[1] for p in self.pins[channel]]
        x = x0
        while x <= x1:
            if all(abs(x - t) >= STUB_CLEARANCE for t in taken):
                return round(x, 3)
            x += 0.05
        sys.exit(f"pgood: no free stub position between {x0} and {x1}")


def mos(builder, device, x, fingers=None):
    """Place one MOS with its activ bottom on the row base, and pin its gates and diffusions."""
    _, nets, model, params = device
    drain, gate, source, _ = nets
    pcell = "nmosHV" if "nmos" in model else "pmosHV"
    ng = int(params.get("ng", 1)) if fingers is None else 1
    width = params["w"] if fingers is None else f"{float(params['w'][:-1]) / fingers:g}u"
    cell = builder.kit.cell(pcell, w=width, l=params["l"], ng=str(ng))
    activ = box(cell, ACTIV)
    outline = box(cell, NWELL if pcell == "pmosHV" else THICKGATEOX)
    dx, dy = x - outline[0], ROW_BASE - activ[1]
    builder.place(cell, dx, dy)

    # Diffusion strips alternate source and drain
    for i, strip in enumerate(rects(cell, METAL1)):
        (sx0, sy0), (sx1, sy1) = strip
        xc, yc = dx + (sx0 + sx1) / 2, dy + sy0 + min((sy1 - sy0) / 2, 0.2)
        reach = snap(max(0.2, 0.05 / (sx1 - sx0)) + 0.005)
        builder.rect(METAL1, dx + sx0, yc - reach, dx + sx1, yc + reach)
        builder.via("Metal1", "Metal2", xc, yc)
        builder.pin("bottom", source if i % 2 == 0 else drain, xc, yc)

    # Contact every gate finger above the activ
    for finger in rects(cell, GATPOLY):
        (gx0, gy0), (gx1, gy1) = finger
        xc, yc = dx + (gx0 + gx1) / 2, dy + activ[3] + 0.55
        builder.rect(GATPOLY, dx + gx0, dy + gy1 - 0.01, dx + gx1, yc + 0.15)
        builder.rect(METAL1, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
        builder.via("GatPoly", "Metal2", xc, yc)
        builder.pin("gate", gate, xc, yc)
        builder.gate_top = max(builder.gate_top, yc)
    return dx + outline[2]


def resistor(builder, device, x, upper_on_top):
    """Place one rhigh unit and pin its two pads."""
    _, nets, _, params = device
    cell = builder.kit.cell("rhigh", w=params["w"], l=params["l"], b=params.get("b", "0"))
    outline = box(cell, EXTBLOCK)
    dx, dy = x - outline[0], 1.0 - outline[1]
    builder.place(cell, dx, dy)

    # Pin the upper node on top where asked
    upper, lower = nets[0], nets[1]
    low_pad, high_pad = sorted(rects(cell, METAL1), key=lambda b: b[0][1])
    for pad, net, channel in ((low_pad, lower if upper_on_top else upper, "bottom"),
                              (high_pad, upper if upper_on_top else lower, "top")):
        (px0, py0), (px1, py1) = pad
        xc, yc = dx + (px0 + px1) / 2, dy + (py0 + py1) / 2
        builder.via("Metal1", "Metal2", xc, yc)
        builder.pin(channel, net, xc, yc)
    return dx + outline[2]


def divider_order(count, taps):
    """Slot of each series unit, so that every stretch between used taps is mirrored about the row centre."""
    cuts = sorted({0, count} | set(taps))
    stretches = [list(range(a, b)) for a, b in zip(cuts, cuts[1:])]

    # Join odd stretches in pairs, because only an even one can be mirrored
    # The first of a pair goes to the middle of the queue, which lands nearest the row centre.
    merged, carry = [], None
    for stretch in stretches:
        if len(stretch) % 2 == 0:
            merged.append(stretch)
        elif carry is None:
            carry = stretch
        else:
            half = len(stretch) // 2
            merged.append(stretch[:half] + carry + stretch[half:])
            carry = None
    if carry is not None:
        sys.exit("pgood: the divider has an odd unit count and cannot be mirrored")

    # Spread each stretch's mirrored pairs evenly along the half row
    half = count // 2
    wanted = sorted(((k + 0.5) * half / (len(s) // 2), j) for j, s in enumerate(merged) for k in range(len(s) // 2))
    queues = [list(s) for s in merged]
    slots = [None] * count
    for position, (_, j) in enumerate(wanted):
        slots[position] = queues[j].pop(0)
        slots[count - 1 - position] = queues[j].pop()
    return slots


def place_divider(builder, units, devices, ports):
    """The divider units in one row, mirrored stretch by stretch, with a grounded dummy at each end."""
    used = {n for d in devices if d not in units for n in d[1]} | set(ports)
    taps = [i + 1 for i, unit in enumerate(units[:-1]) if unit[1][0] in used]
    order = divider_order(len(units), taps)
    print(f"pgood: divider of {len(units)} units, taps {taps}, units by slot {[i + 1 for i in order]}")

    # Report how far each tap's lower and upper centroids lie apart
    slot = {unit: position for position, unit in enumerate(order)}
    for tap in taps:
        below = sum(slot[i] for i in range(tap)) / tap
        above = sum(slot[i] for i in range(tap, len(units))) / (len(units) - tap)
        print(f"pgood: tap {tap} centroids {abs(below - above) * UNIT_PITCH:.2f} um apart")

    # Alternate the unit direction so that every tap joins two pads on one side
    dummy = ("dummy", ["vss", "vss", "vss"], "rhigh", units[0][3])
    x = 0.0
    resistor(builder, dummy, x, upper_on_top=True)
    for index in order:
        x += UNIT_PITCH
        resistor(builder, units[index], x, upper_on_top=index % 2 == 0)
    x += UNIT_PITCH
    return resistor(builder, dummy, x, upper_on_top=True)


def place_pair(builder, devices, x):
    """The input pair as ABBA between grounded dummies, one finger per device."""
    by_name = {d[0]: d for d in devices}
    a, b = by_name[PAIR[0]], by_name[PAIR[1]]
    fingers = int(a[3].get("ng", 1))
    dummy = ("dummy", ["vss", "vss", "vss", "vss"], a[2], a[3])
    pattern = [a, b, b, a] if fingers == 2 else [a, b] * fingers
    for device in [dummy] + pattern + [dummy]:
        x = mos(builder, device, x, fingers=fingers) + DEVICE_GAP
    return x


def place_row(builder, devices, x):
    """MOS side by side from x, returning the span they take."""
    start = x
    for device in devices:
        x = mos(builder, device, x) + DEVICE_GAP
    return start, x - DEVICE_GAP


def place_resistors(builder, devices, x):
    """Other resistors, cut into series pieces no taller than a divider unit."""
    for name, nets, model, params in devices:
        length = round(float(params["l"][:-1]) * 1000)
        pieces = math.ceil(length / 1000 / PIECE_LENGTH)
        nodes = [nets[1]] + [f"{name}_{k}" for k in range(1, pieces)] + [nets[0]]

        # Split the length in nanometres, so that every piece stays on the 5 nm grid
        base = length // pieces // 5 * 5
        lengths = [base + 5 * (k < (length - base * pieces) // 5) for k in range(pieces)]
        for k in range(pieces):
            piece = (name, [nodes[k + 1], nodes[k], nets[2]], model, {**params, "l": f"{lengths[k] / 1000:g}u"})
            x = resistor(builder, piece, x, upper_on_top=k % 2 == 0) + RESISTOR_GAP
    return x - RESISTOR_GAP


def place_capacitor(builder, device, x):
    """A MIM capacitor, bottom plate pinned below and top plate above."""
    cell = builder.kit.cell("cmim", w=device[3]["w"], l=device[3]["l"])
    plate = box(cell, METAL5)
    dx, dy = x - plate[0], ROW_BASE + 2.0 - plate[1]
    builder.place(cell, dx, dy)
    xc = dx + (plate[0] + plate[2]) / 2

    # Bottom plate down to Metal2
    bottom_y = dy + plate[1] - 0.8
    builder.rect(METAL5, xc - 0.31, bottom_y, xc + 0.31, dy + plate[1] + 0.1)
    builder.via("Metal2", "Metal5", xc, bottom_y)
    builder.pad(xc, bottom_y, METAL3, METAL4)
    builder.pin("bottom", device[1][1], xc, bottom_y)

    # Top plate out on TopMetal1 and down to Metal2
    top_y = dy + plate[3] + 1.2
    builder.rect(TOPMETAL1, xc - 0.82, dy + box(cell, TOPMETAL1)[3] - 0.1, xc + 0.82, top_y)
    builder.via("Metal2", "TopMetal1", xc, top_y)
    builder.pad(xc, top_y, METAL3, METAL4)
    builder.pin("gate", device[1][0], xc, top_y)
    builder.m4_blocked.append((dx + plate[0] - 1.0, dx + plate[2] + 1.0))
    return dx + plate[2]


def tie_strip(builder, pcell, net, start, end):
    """A tie strip under part of the MOS row, pinned to its net."""
    builder.place(builder.kit.cell(pcell, w=f"{end - start:.2f}u", l=f"{TIE_WIDTH}u"), start, ROW_BASE - 2.0)
    x = builder.free_x("bottom", start + 0.5, end - 0.5)
    builder.via("Metal1", "Metal2", x, ROW_BASE - 1.5)
    builder.pin("bottom", net, x, ROW_BASE - 1.5)


def feedthroughs(builder, bounds):
    """One Metal4 column for each net that has pins in more than one channel, clear of the others."""
    spans = {}
    for channel, pins in builder.pins.items():
        for net, x, _ in pins:
            lo, hi = spans.get((channel, net), (x, x))
            spans[(channel, net)] = (min(lo, x), max(hi, x))
    feeds = {}
    for net in sorted({n for _, n in spans}):
        found = [span for (_, n), span in spans.items() if n == net]
        if len(found) < 2:
            continue
        x = snap(min(max((max(f[0] for f in found) + min(f[1] for f in found)) / 2, bounds[0]), bounds[1]))
        while any(abs(x - f) < 1.0 for f in feeds.values()) or any(a <= x <= b for a, b in builder.m4_blocked):
            x = snap(x + 0.1)
        feeds[net] = x
    return feeds


def ring(builder, tracks):
    """Substrate ties around the cell, joined to the vss track."""
    (x0, y0), (x1, y1) = builder.top.bounding_box()
    x0, y0 = x0 - RING_MARGIN - TIE_WIDTH, y0 - RING_MARGIN - TIE_WIDTH
    x1, y1 = x1 + RING_MARGIN, y1 + RING_MARGIN

    # Sides apart by more than the pSD space, joined on Metal1
    side = builder.kit.cell("ptap1", w=f"{x1 - x0 + TIE_WIDTH:.2f}u", l=f"{TIE_WIDTH}u")
    post = builder.kit.cell("ptap1", w=f"{TIE_WIDTH}u", l=f"{y1 - y0 - TIE_WIDTH - 1.0:.2f}u")
    builder.place(side, x0, y0)
    builder.place(side, x0, y1)
    builder.place(post, x0, y0 + TIE_WIDTH + 0.5)
    builder.place(post, x1, y0 + TIE_WIDTH + 0.5)
    builder.rect(METAL1, x0 + 0.1, y0 + 0.1, x0 + TIE_WIDTH - 0.1, y1 + TIE_WIDTH - 0.1)
    builder.rect(METAL1, x1 + 0.1, y0 + 0.1, x1 + TIE_WIDTH - 0.1, y1 + TIE_WIDTH - 0.1)

    # Extend the first vss stub down to the ring
    x = min(p[1] for p in builder.pins["bottom"] if p[0] == "vss")
    builder.via("Metal1", "Metal2", x, y0 + TIE_WIDTH / 2)
    builder.rect(METAL2, x - WIRE / 2, y0 + TIE_WIDTH / 2, x + WIRE / 2, tracks["bottom"]["vss"][2])


def build(netlist, out, work):
    library = gdstk.Library("pgood", unit=1e-6, precision=1e-9)
    top = library.new_cell("pgood")
    builder = Builder(Kit(library, work), top)
    ports, devices = parse_netlist(netlist, "pgood")
    print(f"pgood: {len(devices)} devices in {netlist}, ports {' '.join(ports)}")
    known = {"rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}
    strange = [d[0] for d in devices if d[2] not in known]
    if strange:
        sys.exit(f"pgood: no placement for {' '.join(strange)}")
    by_name = {d[0]: d for d in devices}
    resistors = [d for d in devices if d[2] == "rhigh"]
    unit = max({(d[3]["w"], d[3]["l"]) for d in resistors}, key=lambda k: sum((d[3]["w"], d[3]["l"]) == k for d in resistors))
    units = sorted((d for d in resistors if (d[3]["w"], d[3]["l"]) == unit), key=lambda d: int(d[0][2:]))
    fast = [d for d in devices if set(d[1][:3]) & set(BROWN_OUT)]
    pmos = [d for d in devices if "pmos" in d[2] and d[0] not in MIRROR]
    long_pmos = [d for d in pmos if float(d[3]["l"][:-1]) > LONG_GATE]
    main_body = by_name[MIRROR[0]][1][3]
    wells = {}
    for device in sorted(pmos, key=lambda d: d in fast):
        if device not in long_pmos:
            wells.setdefault(device[1][3], []).append(device)

    # Divider, then the matched core
    x = place_divider(builder, units, devices, ports) + SECTION_GAP
    nmos_rows = [(x, place_row(builder, [by_name[n] for n in TAIL], place_pair(builder, devices, x))[1])]

    # Mirror pair next to the input pair, then the short PMOS of that well, brown-out ones last
    nwells = [(*place_row(builder, [by_name[n] for n in MIRROR] + wells.pop(main_body, []),
                          nmos_rows[0][1] + SECTION_GAP), main_body)]
    x = nwells[0][1] + SECTION_GAP

    # Brown-out path kept together, because every femtofarad on its nets costs margin
    for body, members in wells.items():
        nwells.append((*place_row(builder, members, x), body))
        x = nwells[-1][1] + SECTION_GAP
    nmos_rows.append(place_row(builder, [d for d in fast if "nmos" in d[2]], x))
    x = place_resistors(builder, [d for d in fast if d[2] == "rhigh"], nmos_rows[-1][1] + SECTION_GAP) + SECTION_GAP
    for device in [d for d in fast if d[2] == "cap_cmim"]:
        x = place_capacitor(builder, device, x) + DEVICE_GAP + 1.0

    # Tap switches, buffer and clamp
    nmos_rows.append(place_row(builder, [d for d in devices if "nmos" in d[2] and d[0] not in PAIR + TAIL and d not in fast],
                               x + SECTION_GAP - DEVICE_GAP - 1.0))

    # Other resistors and capacitors, then the long pull-ups at the far end
    x = nmos_rows[-1][1] + SECTION_GAP
    others = [d for d in resistors if d not in units and d not in fast]
    if others:
        x = place_resistors(builder, others, x) + SECTION_GAP
    for device in [d for d in devices if d[2] == "cap_cmim" and d not in fast]:
        x = place_capacitor(builder, device, x) + DEVICE_GAP + 1.0
    if long_pmos:
        nwells.append((*place_row(builder, long_pmos, x + SECTION_GAP - DEVICE_GAP - 1.0), main_body))

    # Thick oxide, wells and ties under the MOS, the ties reaching past the last device
    gates = builder.gate_top + 0.5
    for start, end in nmos_rows:
        builder.rect(THICKGATEOX, start - 1.0, ROW_BASE - 2.5, end + TIE_OVERHANG + 0.5, gates)
        tie_strip(builder, "ptap1", "vss", start, end + TIE_OVERHANG)
    for start, end, body in nwells:
        builder.rect(THICKGATEOX, start - 1.0, ROW_BASE - 2.5, end + TIE_OVERHANG + 1.0, gates)
        builder.rect(NWELL, start - 0.7, ROW_BASE - 2.7, end + TIE_OVERHANG + 0.7, gates - 0.2)
        tie_strip(builder, "ntap1", body, start, end + TIE_OVERHANG)

    # Route the channels and join them
    (x0, y0), (x1, y1) = top.bounding_box()
    feeds = feedthroughs(builder, (x0, x1))
    tracks = {"bottom": route(builder, "bottom", -1.0, -TRACK_PITCH, feeds),
              "gate": route(builder, "gate", max(p[2] for p in builder.pins["gate"]) + 1.0, TRACK_PITCH, feeds),
              "top": route(builder, "top", max(p[2] for p in builder.pins["top"]) + 1.0, TRACK_PITCH, feeds)}
    for net, x in feeds.items():
        levels = sorted(t[net][2] for t in tracks.values() if net in t)
        for y in levels:
            builder.via("Metal3", "Metal4", x, y)
        builder.rect(METAL4, x - WIRE / 2, levels[0], x + WIRE / 2, levels[-1])
    print(f"pgood: {', '.join(f'{len(t)} nets in the {c} channel' for c, t in tracks.items())}, {len(feeds)} feedthroughs")
    ring(builder, tracks)

    # Label the ports on their tracks
    for port in ports:
        low, high, y = next(t[port] for t in tracks.values() if port in t)
        builder.rect(METAL3_PIN, low, y - WIRE / 2, low + 0.4, y + WIRE / 2)
        top.add(gdstk.Label(port, (snap(low + 0.2), y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pgood: wrote {out}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")


def route(builder, channel, edge, step, feeds):
    """Give each net one Metal3 track, packed left edge first, and drop Metal2 stubs to it."""
    spans = {}
    for net, x, y in builder.pins[channel]:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net in spans:
        if net in feeds:
            spans[net] = (min(spans[net][0], feeds[net]), max(spans[net][1], feeds[net]))

    # Pack tracks
    ends, where = [], {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi = spans[net][0] - 0.4, spans[net][1] + 0.4
        for k, end in enumerate(ends):
            if end + 0.4 < lo:
                ends[k] = hi
                break
        else:
            k = len(ends)
            ends.append(hi)
        where[net] = (lo, hi, edge + step * (k + 1))

    # Draw tracks, stubs and vias
    for net, (lo, hi, y) in where.items():
        builder.rect(METAL3, lo, y - WIRE / 2, hi, y + WIRE / 2)
    for net, x, y in builder.pins[channel]:
        ty = where[net][2]
        builder.rect(METAL2, x - WIRE / 2, y, x + WIRE / 2, ty)
        builder.via("Metal2", "Metal3", x, ty)
    return where


def main():
    parser = argparse.ArgumentParser(description="Draw the power-good detector")
    parser.add_argument("--netlist", default=str(ROOT / "circuit/pgood.sp"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/pgood.gds"))
    args = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix="pgood_pcells_") as work:
        build(args.netlist, args.out, work)


if __name__ == "__main__":
    main()
