import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# SIZES
# Width and length in um, copied from analog/ddlp.sp; a MIM is (w, l) with w
# drawn along x. Keep this table in step with the schematic, since fingers,
# rows and MIM plates all follow from it.
DRIVER = {
    "first": {"n": (1.68, 0.15), "p": (3.36, 0.15)},
    "second": {"n": (9.0, 0.15), "p": (18.0, 0.15)},
    "cap": (3.0, 3.0),  # inb to vdd
}
SHORT_CELL = {"n": (5.25, 0.5), "p": (7.5, 0.15), "stack": 3, "cap": (5.0, 5.0)}  # n: each stacked NMOS
LONG_CELL = {"n": (2.15, 0.35), "p": (45.0, 0.35), "stack": 1, "cap": (5.0, 5.0)}
BUFFER = {
    "first": {"n": (6.0, 0.3), "p": (12.0, 0.3)},
    "second": {"n": (10.0, 1.0), "p": (25.0, 1.0)},
    "cap_mid": (5.0, 5.0),  # mid to vdd
    "cap_out": (5.0, 5.0),  # y to vss
}
SHORT_CELLS = 2
LONG_CELLS = 6

MAX_FINGER = 5.5  # widest finger drawn, um

# LAYERS
LAYER_NAMES = [
    "nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing",
    "npc.drawing", "nsdm.drawing", "psdm.drawing", "lvtn.drawing", "li1.drawing",
    "mcon.drawing", "met1.drawing", "via.drawing", "met2.drawing", "via2.drawing",
    "met3.drawing", "capm.drawing", "via3.drawing", "met4.drawing", "met1.label",
    "met2.label",
]


def kit_layers():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    numbers = {}
    for props in ElementTree.parse(path).getroot().iter("properties"):
        name = (props.findtext("name") or "").split(" ")[0]
        source = (props.findtext("source") or "").split("@")[0]
        if name in LAYER_NAMES and "/" in source:
            layer, datatype = source.split("/")
            numbers[name.split(".drawing")[0]] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES if name.split(".drawing")[0] not in numbers]
    if missing:
        sys.exit(f"layer map lacks {missing}")
    return numbers


# RULES
# Contacted source/drain length, cut sizes and pitches, in um.
SD = 0.34
SD_BARE = 0.25
LICON = 0.17
LICON_PITCH = 0.34
MCON = 0.17
MCON_PITCH = 0.36
STRIP = 0.26            # met1 over a source/drain
TRACK = 0.32            # met2 track over a device
TRACK_PITCH = 0.52
VERTICAL = 0.4          # met2 vertical wires
GRID = 0.005
MIM_CLEAR = 1.3         # capm.2b and capm.2b_a ask 1.2 between a bottom plate and other met3


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*number) for name, number in kit_layers().items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        cell.shapes(self.layers[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, cell, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # VIAS
    def via1(self, cell, x, y):
        self.square(cell, "via", x, y, 0.15)
        self.square(cell, "met1", x, y, 0.32)
        self.square(cell, "met2", x, y, 0.32)

    def via2(self, cell, x, y):
        self.square(cell, "via2", x, y, 0.2)
        self.square(cell, "met2", x, y, 0.4)
        self.square(cell, "met3", x, y, 0.5)

    def via3(self, cell, x, y):
        self.square(cell, "via3", x, y, 0.2)
        self.square(cell, "met3", x, y, 0.5)
        self.square(cell, "met4", x, y, 0.5)

    def cuts(self, cell, layer, x, y0, y1, size, pitch, margin):
        count = int(math.floor((y1 - y0 - 2 * margin - size) / pitch + 1e-9)) + 1
        if count < 1:
            raise ValueError(f"no room for {layer} between {y0} and {y1}")
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        centres = [start + k * pitch for k in range(count)]
        for centre in centres:
            self.square(cell, layer, x, centre, size)
        return centres[0] - size / 2, centres[-1] + size / 2

    def cuts_x(self, cell, layer, y, x0, x1, size, pitch, margin):
        count = int(math.floor((x1 - x0 - 2 * margin - size) / pitch + 1e-9)) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for k in range(count):
            self.square(cell, layer, start + k * pitch, y, size)

    # MIM
    def mim(self, cell, x0, y0, width, length):
        """Capm at (x0, y0); met3 plate 0.14 larger, via3 array to a met4 plate."""
        self.box(cell, "capm", x0, y0, x0 + width, y0 + length)
        self.box(cell, "met3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
        self.box(cell, "met4", x0, y0, x0 + width, y0 + length)
        columns = int((width - 0.6) / 0.6) + 1
        rows = int((length - 0.6) / 0.6) + 1
        for i in range(columns):
            for j in range(rows):
                x = x0 + width / 2 + (i - (columns - 1) / 2) * 0.6
                y = y0 + length / 2 + (j - (rows - 1) / 2) * 0.6
                self.square(cell, "via3", x, y, 0.2)


def fingers(width):
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    return count, snap(width / count)


def device_regions(stack, count):
    """Net names of each diffusion region along one device row."""
    one = ["s"] + [f"n{k}" for k in range(stack - 1, 0, -1)] + ["d"]
    regions = list(one)
    for finger in range(1, count):
        regions += list(reversed(one))[1:] if finger % 2 else one[1:]
    return regions


class Template:
    """Row template shared by every column, so rails line up across cells."""

    def __init__(self, columns, low_caps, high_caps):
        self.vss_rail = (0.0, 0.6)
        self.n_floor = 1.0
        n_extent = 0.0
        p_extent = 0.0
        for column in columns:
            for kind in ("n", "p"):
                width, _ = column[kind]
                stack = column.get("stack", 1) if kind == "n" else 1
                count, finger = fingers(width)
                tracks = 1 + (stack - 1 if count > 1 else 0)
                extent = max(finger, tracks * TRACK_PITCH + 0.1)
                if kind == "n":
                    n_extent = max(n_extent, extent)
                else:
                    p_extent = max(p_extent, extent)
        # room for the MIMs hung from each rail, 1.3 um clear of the landing
        # on the far device's output track
        n_extent = max([n_extent] + [length - 0.38 for _, length in low_caps])
        p_extent = max([p_extent] + [length - 0.38 for _, length in high_caps])
        self.n_top = snap(self.n_floor + n_extent)
        self.n_bar = (self.n_top + 0.3, self.n_top + 0.63)
        self.p_bar = (self.n_top + 1.03, self.n_top + 1.36)
        self.well_bottom = self.n_top + 0.83
        self.middle = snap(self.n_top + 0.83)
        self.p_bottom = self.n_top + 1.66
        self.p_ceiling = snap(self.p_bottom + p_extent)
        self.ntap = (self.p_ceiling + 0.5, self.p_ceiling + 0.91)
        self.vdd_rail = (self.p_ceiling + 0.405, self.p_ceiling + 1.005)
        self.height = snap(self.vdd_rail[1])
        self.well_top = self.ntap[1] + 0.25


class Column:
    """An inverter column: NMOS (stacked or not) below, PMOS above, gates in the middle."""

    def __init__(self, drawing, template, name, spec, min_width=0.0):
        self.drawing = drawing
        self.template = template
        self.cell = drawing.cell(name)
        self.spec = spec
        self.draw(min_width)

    def device(self, kind, x0):
        d, t, cell = self.drawing, self.template, self.cell
        width, length = self.spec[kind]
        stack = self.spec.get("stack", 1) if kind == "n" else 1
        lvt = self.spec.get("lvt", False)
        count, finger = fingers(width)
        regions = device_regions(stack, count)
        contact_all = count > 1
        supply = "vss" if kind == "n" else "vdd"
        nets = {"s": supply, "d": "y"}
        track_nets = ["d"] + ([f"n{k}" for k in range(1, stack)] if contact_all else [])

        if kind == "n":
            y1 = t.n_top
            y0 = y1 - finger
            bar = t.n_bar
            track_y = {net: y1 - 0.26 - k * TRACK_PITCH for k, net in enumerate(track_nets)}
        else:
            y0 = t.p_bottom
            y1 = y0 + finger
            bar = t.p_bar
            track_y = {net: y0 + 0.26 + k * TRACK_PITCH for k, net in enumerate(track_nets)}

        # diffusion and gates
        x = x0
        gates = []
        strips = []
        for index, net in enumerate(regions):
            contacted = net in ("s", "d") or contact_all
            span = SD if contacted else SD_BARE
            if contacted:
                strips.append((x + span / 2, net))
            x += span
            if index < len(regions) - 1:
                gates.append(x)
                x += length
        x1 = x
        d.box(cell, "diff", x0, y0, x1, y1)
        implant = "nsdm" if kind == "n" else "psdm"
        d.box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if lvt:
            d.box(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

        for gate in gates:
            if kind == "n":
                d.box(cell, "poly", gate, y0 - 0.13, gate + length, bar[1])
            else:
                d.box(cell, "poly", gate, bar[0], gate + length, y1 + 0.13)
        bar_x0 = min(gates[0], x0 - 0.2)
        bar_x1 = gates[-1] + length
        d.box(cell, "poly", bar_x0, bar[0], bar_x1, bar[1])
        bar_y = (bar[0] + bar[1]) / 2
        d.cuts_x(cell, "licon1", bar_y, bar_x0, bar_x1, LICON, LICON_PITCH, 0.05)
        d.box(cell, "npc", bar_x0 - 0.05, bar[0] - 0.06, bar_x1 + 0.05, bar[1] + 0.06)
        d.box(cell, "li1", bar_x0, bar[0], bar_x1, bar[1])
        d.cuts_x(cell, "mcon", bar_y, bar_x0, bar_x1, MCON, MCON_PITCH, 0.06)
        d.box(cell, "met1", 0.24, bar[0], bar_x1, bar[1])

        # source and drain strips
        for xc, net in strips:
            low, high = d.cuts(cell, "licon1", xc, y0, y1, LICON, LICON_PITCH, 0.08)
            li = (low - 0.08, high + 0.08)
            d.box(cell, "li1", xc - LICON / 2, li[0], xc + LICON / 2, li[1])
            low, high = d.cuts(cell, "mcon", xc, li[0], li[1], MCON, MCON_PITCH, 0.0)
            metal = [low - 0.06, high + 0.06]
            if net == "s":
                if kind == "n":
                    metal[0] = t.vss_rail[0]
                else:
                    metal[1] = t.vdd_rail[1]
            else:
                ty = track_y[net]
                metal = [min(metal[0], ty - 0.16), max(metal[1], ty + 0.16)]
                d.via1(cell, xc, ty)
            d.box(cell, "met1", xc - STRIP / 2, metal[0], xc + STRIP / 2, metal[1])

        # tracks
        ends = {}
        for net, ty in track_y.items():
            xs = [xc for xc, name in strips if name == net]
            ends[net] = (min(xs) - 0.16, max(xs) + 0.16, ty)
        return x1, ends

    def draw(self, min_width):
        d, t, cell = self.drawing, self.template, self.cell
        x_dev = 0.9
        n_end, n_tracks = self.device("n", x_dev)
        p_end, p_tracks = self.device("p", x_dev)

        # input: gate bars joined on met1, met2 stub to the left edge
        d.box(cell, "met1", 0.24, t.n_bar[0], 0.56, t.p_bar[1])
        d.via1(cell, 0.4, t.middle)
        d.box(cell, "met2", 0.0, t.middle - 0.16, 0.56, t.middle + 0.16)

        # output: tracks to a met2 vertical, stub to the right edge
        self.x_out = snap(max(n_end, p_end) + 0.35)
        x_out = self.x_out
        for net, (x0, x1, ty) in list(n_tracks.items()) + list(p_tracks.items()):
            end = x_out + VERTICAL if net == "d" else x1
            d.box(cell, "met2", x0, ty - TRACK / 2, end, ty + TRACK / 2)
        self.y_n = n_tracks["d"][2]
        self.y_p = p_tracks["d"][2]
        d.box(cell, "met2", x_out, self.y_n - TRACK / 2, x_out + VERTICAL, self.y_p + TRACK / 2)
        self.width = snap(max(x_out + VERTICAL + 0.5, min_width))
        d.box(cell, "met2", x_out, t.middle - 0.16, self.width, t.middle + 0.16)
        self.x_out_centre = x_out + VERTICAL / 2

        # rails, taps and well
        w = self.width
        d.box(cell, "met1", 0.0, t.vss_rail[0], w, t.vss_rail[1])
        d.box(cell, "met1", 0.0, t.vdd_rail[0], w, t.vdd_rail[1])
        for (y0, y1), implant in (((0.095, 0.505), "psdm"), (t.ntap, "nsdm")):
            d.box(cell, "tap", 0.2, y0, w - 0.2, y1)
            d.box(cell, implant, 0.0, y0 - 0.125, w, y1 + 0.125)
            yc = (y0 + y1) / 2
            d.cuts_x(cell, "licon1", yc, 0.2, w - 0.2, LICON, LICON_PITCH, 0.12)
            d.box(cell, "li1", 0.2, y0 + 0.04, w - 0.2, y1 - 0.04)
            d.cuts_x(cell, "mcon", yc, 0.2, w - 0.2, MCON, MCON_PITCH, 0.0)
        d.box(cell, "nwell", 0.0, t.well_bottom, w, t.well_top)


def build(path):
    d = Drawing()
    lines = [dict(SHORT_CELL), dict(LONG_CELL, lvt=True)]
    specs = [DRIVER["first"], DRIVER["second"], BUFFER["first"], BUFFER["second"]] + lines
    t = Template(specs, [BUFFER["cap_out"]], [DRIVER["cap"], BUFFER["cap_mid"]])
    mim_room = lambda cap: cap[0] + 0.28 + 2 * MIM_CLEAR

    driver_in = Column(d, t, "ddlp_driver_in", DRIVER["first"], mim_room(DRIVER["cap"]))
    driver_out = Column(d, t, "ddlp_driver_out", DRIVER["second"])
    buffer_in = Column(d, t, "ddlp_buffer_in", BUFFER["first"], mim_room(BUFFER["cap_mid"]))
    buffer_out = Column(d, t, "ddlp_buffer_out", BUFFER["second"], mim_room(BUFFER["cap_out"]))
    short = Column(d, t, "ddlp_short", lines[0], SHORT_CELL["cap"][0] + 0.28 + MIM_CLEAR)
    long = Column(d, t, "ddlp_long", lines[1], LONG_CELL["cap"][0] + 0.28 + MIM_CLEAR)

    # MIMS OVER THE DRIVER AND BUFFER COLUMNS
    # The plate hangs off a rail; the top plate lands 1.3 um clear of it.
    def local_mim(column, cap, rail):
        cell = column.cell
        width, length = cap
        x0 = (column.width - width) / 2
        if rail == "vdd":
            y1 = t.vdd_rail[0] - 0.1 - 0.14
            y0 = y1 - length
            landing = column.y_n
            tab = (y1 + 0.14, t.vdd_rail[1])
            if y0 - 0.14 < landing + 0.25 + MIM_CLEAR:
                raise ValueError(f"{column.cell.name}: no room for a {cap} MIM")
        else:
            y0 = t.vss_rail[1] + 0.1 + 0.14
            y1 = y0 + length
            landing = column.y_p
            tab = (t.vss_rail[0], y0 - 0.14)
            if y1 + 0.14 > landing - 0.25 - MIM_CLEAR:
                raise ValueError(f"{column.cell.name}: no room for a {cap} MIM")
        d.mim(cell, x0, y0, width, length)
        d.box(cell, "met3", x0 + width / 2 - 0.5, tab[0], x0 + width / 2 + 0.5, tab[1])
        rail_y = sum(t.vdd_rail if rail == "vdd" else t.vss_rail) / 2
        for dx in (-0.25, 0.25):
            d.via2(cell, x0 + width / 2 + dx, rail_y)
            d.via1(cell, x0 + width / 2 + dx, rail_y)
        d.box(cell, "met2", x0 + width / 2 - 0.45, rail_y - 0.2, x0 + width / 2 + 0.45, rail_y + 0.2)
        xo = column.x_out_centre
        d.via2(cell, xo, landing)
        d.via3(cell, xo, landing)
        top = y0 if rail == "vdd" else y1
        d.box(cell, "met4", xo - 0.25, landing, xo + 0.25, top)
        d.box(cell, "met4", min(xo - 0.25, x0), top - 0.5 if rail == "vdd" else top,
              max(xo + 0.25, x0 + 0.5), top if rail == "vdd" else top + 0.5)

    local_mim(driver_in, DRIVER["cap"], "vdd")
    local_mim(buffer_in, BUFFER["cap_mid"], "vdd")
    local_mim(buffer_out, BUFFER["cap_out"], "vss")

    top = d.cell("ddlp")
    place = lambda column, x, y: top.insert(db.DCellInstArray(column.cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    # FLOORPLAN
    # Short row at the bottom, driver row in the middle, long row on top, all
    # the same template height; the line MIM rows sit outside the two lines.
    gap = 1.5
    y_short = 0.0
    y_driver = y_short + t.height + gap
    y_long = y_driver + t.height + gap
    x_vss, x_vdd = 0.0, 1.5           # global supply verticals, met2, 1 um wide
    x_driver = 3.0
    place(driver_in, x_driver, y_driver)
    place(driver_out, x_driver + driver_in.width, y_driver)
    x_head = x_driver + driver_in.width + driver_out.width
    x_lines = x_head + 1.5

    pitch = {"short": short.width, "long": long.width}
    rows = {"short": (short, SHORT_CELLS, y_short), "long": (long, LONG_CELLS, y_long)}
    line_end = max(x_lines + pitch[key] * rows[key][1] for key in rows)
    x_buffer = line_end
    right_edge = x_buffer + buffer_in.width + buffer_out.width + 1.0

    # head: equal wires up and down from the driver's output
    d.box(top, "met2", x_head, y_short + t.middle - 0.2, x_head + VERTICAL, y_long + t.middle + 0.2)
    for y in (y_short, y_long):
        d.box(top, "met2", x_head, y + t.middle - 0.16, x_lines, y + t.middle + 0.16)

    # input on met1 under the supply verticals
    d.box(top, "met1", -0.5, y_driver + t.middle - 0.16, x_driver + 0.56, y_driver + t.middle + 0.16)
    d.label(top, "met1.label", "in", -0.3, y_driver + t.middle)

    for key, (column, count, y) in rows.items():
        for index in range(count):
            place(column, x_lines + index * pitch[key], y)
        last = x_lines + count * pitch[key]
        if last < x_buffer:
            d.box(top, "met2", last, y + t.middle - 0.16, x_buffer, y + t.middle + 0.16)
            for rail in (t.vss_rail, t.vdd_rail):
                d.box(top, "met1", last, y + rail[0], x_buffer, y + rail[1])
        place(buffer_in, x_buffer, y)
        place(buffer_out, x_buffer + buffer_in.width, y)
        out = "sd" if key == "short" else "ld"
        x_stub = x_buffer + buffer_in.width + buffer_out.width
        d.box(top, "met2", x_stub, y + t.middle - 0.16, right_edge, y + t.middle + 0.16)
        d.label(top, "met2.label", out, right_edge - 0.2, y + t.middle)

    # rails to the supply verticals, gaps between columns filled
    for y in (y_short, y_driver, y_long):
        x_end = x_driver if y == y_driver else x_lines
        for rail, x_via in ((t.vss_rail, x_vss), (t.vdd_rail, x_vdd)):
            d.box(top, "met1", x_vss, y + rail[0], x_end, y + rail[1])
            for dx in (0.25, 0.75):
                d.via1(top, x_via + dx, y + (rail[0] + rail[1]) / 2)

    # LINE MIM ROWS
    # Each line cell's MIM sits over or under it; a shorted dummy closes each
    # end of each row so every active MIM has the same neighbours.
    bus = {}
    for key, (column, count, y) in rows.items():
        width, length = (SHORT_CELL if key == "short" else LONG_CELL)["cap"]
        up = key == "long"
        sign = 1 if up else -1
        edge = y + t.height if up else y
        landing = edge + sign * 0.7
        plate_near = landing + sign * (0.25 + MIM_CLEAR)
        cap_near = plate_near + sign * 0.14
        cap_far = cap_near + sign * length
        plate_far = cap_far + sign * 0.14
        inner = plate_far + sign * 1.0          # vdd bus
        outer = inner + sign * 1.5              # vss bus
        bus[key] = {"vdd": sorted((inner, inner + sign * 1.0)), "vss": sorted((outer, outer + sign * 1.0))}
        for index in range(-1, count + 1):
            x_cell = x_lines + index * pitch[key]
            x0 = x_cell + (pitch[key] - width) / 2
            d.mim(top, x0, min(cap_near, cap_far), width, length)
            if 0 <= index < count:
                plate = "vdd" if index % 2 == 0 else "vss"
                xo = x_cell + column.x_out_centre
                y_via = y + (column.y_p if up else column.y_n)
                d.via2(top, xo, y_via)
                d.box(top, "met3", xo - 0.25, y_via, xo + 0.25, landing)
                d.via3(top, xo, landing)
                d.box(top, "met4", xo - 0.25, landing, xo + 0.25, cap_near + sign * 0.5)
                d.box(top, "met4", min(xo - 0.25, x0), cap_near, max(xo + 0.25, x0 + 0.5), cap_near + sign * 0.5)
            else:
                plate = "vss"
                yv = plate_far + sign * 0.45
                d.via3(top, x0 + width / 2, yv)
                d.box(top, "met4", x0 + width / 2 - 0.25, cap_far, x0 + width / 2 + 0.25, yv)
            y_bus = bus[key][plate]
            d.box(top, "met3", x0 + width / 2 - 0.5, plate_far, x0 + width / 2 + 0.5, y_bus[1] if up else y_bus[0])
            for dx in (-0.25, 0.25):
                d.via2(top, x0 + width / 2 + dx, (y_bus[0] + y_bus[1]) / 2)
        x_row_end = x_lines + (count + 1) * pitch[key]
        for plate, x_global in (("vdd", x_vdd), ("vss", x_vss)):
            y_bus = bus[key][plate]
            d.box(top, "met2", x_global, y_bus[0], x_row_end, y_bus[1])

    # supply verticals: vdd stops at the inner buses so the outer vss buses can pass
    low_vss, high_vss = bus["short"]["vss"][0], bus["long"]["vss"][1]
    low_vdd, high_vdd = bus["short"]["vdd"][0], bus["long"]["vdd"][1]
    d.box(top, "met2", x_vss, low_vss, x_vss + 1.0, high_vss)
    d.box(top, "met2", x_vdd, low_vdd, x_vdd + 1.0, high_vdd)
    d.label(top, "met2.label", "vss", x_vss + 0.5, y_driver + t.height / 2)
    d.label(top, "met2.label", "vdd", x_vdd + 0.5, y_driver + t.height / 2)

    top.flatten(True)
    d.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ddlp.py OUTPUT.gds")
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    build(sys.argv[1])
