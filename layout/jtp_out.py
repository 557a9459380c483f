#!/usr/bin/env python3
"""Draw jtp_out, the output array with its replica and end dummies, on SKY130."""

import argparse
import math

import gdstk

OUTPUT_FINGERS = 160
FIXED_REPLICA_FINGERS = 4
LOW_REPLICA_FINGERS = 16
WIDTH = 5.0
LENGTH = 0.6

# Buses are sized with the kit's average-current limit for met3 (6.8 mA/um at
# Tj = 90 C, sky130_fd_sc_hd__nom.tlef) applied to the peak drain current,
# which is well above the average and rms. The peak is 36.5 mA at ff_cold and
# -4 dBm of drive (schematic array), so 40 mA keeps a margin.
PEAK_CURRENT_MA = 40.0
MET3_MA_PER_UM = 6.8

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
PORT_LAYERS = {"met1": 68, "met2": 69, "met3": 70}

# All lengths below are in nm. The row is drawn with its diffusion at 0 to W,
# the drain side (outer) up and the channel side (inner) down.
CUT = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200)}
GATE_TO_CONTACT = 70
COLUMN_HALF = 85 + 60                 # contact half width plus diffusion past it
ISLAND_SPACE = 400
CHANNEL = 1535                        # row to channel centre line, at least
HEAD = (230, 400)                     # poly contact, from the diffusion edge
HEAD_LI = (230, 600)
HEAD_MCON = (360, 530)
GATE_BAR = (300, 620)
NPC_BAR = (130, 500)
SOURCE_VIA2 = [(-1000, -800), (-600, -400)]
SOURCE_MET2_END = -1085
DRAIN_BUS_START = 1200
DRAIN_VIA2 = [(1400, 1600), (1800, 2000)]
DRAIN_MET2_END = 2085
SIDE_SPACE = 800                      # end columns to the frame, room for the line vias
LINE_ENTRY = 360                      # frame to the line vias
FRAME = 600
RING = 600
GAP = 500

# The replica lines run in met1 along the channel, under the replica columns
# in met2. Each source line is as wide as its finger count, so in the low
# setting every replica finger sees the same wire drop.
REP_LINE_WIDTH = 400
SOURCE_LINE_PER_FINGER = 75
LINE_SPACE = 200


def ends(width, pair):
    """A span beside the outer diffusion edge and its mirror beside the inner one."""
    low, high = pair
    return [(width + low, width + high), (-high, -low)]


def bus_width(current_ma):
    """Narrowest met3 width, on a 0.5 um step, that carries current_ma."""
    return 500 * math.ceil(current_ma / MET3_MA_PER_UM * 2)


def row_plan(outputs, fixed, low):
    """Islands of one row (column nets and finger gates): outputs, replica group, outputs."""
    half = outputs // 2
    left, right = (half, half) if half % 2 == 0 else (half - 1, half + 1)

    def finger(island, gate, other):
        columns, gates = island
        gates.append(gate)
        columns.append(other if columns[-1] == "src" else "src")

    before = (["src"], [])
    finger(before, "src", "src")
    for _ in range(left):
        finger(before, "gate", "drain")

    # replica pairs about their source columns, low outside fixed
    side = ["src_low"] * (low // 4)
    group = (["rep"], [])
    for net in side + ["src_fixed"] * (fixed // 2) + side:
        group[0].extend([net, "rep"])
        group[1].extend(["rep", "rep"])

    after = (["src"], [])
    for _ in range(right):
        finger(after, "gate", "drain")
    finger(after, "src", "src")
    return [before, group, after]


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.mirror = None

    def rect(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = self.mirror - y1, self.mirror - y0
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1):
        """As many cuts as fit in the box, centred in it."""
        size, space = CUT[layer]
        columns = max(1, (x1 - x0 + space) // (size + space))
        rows = max(1, (y1 - y0 + space) // (size + space))
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 10 * 5
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 10 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y, box):
        number = PORT_LAYERS[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=5))
        x0, y0, x1, y1 = box
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=16))


def draw_row(draw, islands, width, length, shift, channel):
    """One row of fingers, its gate heads and bars, and its column metal."""
    pitch = length + 170 + 2 * GATE_TO_CONTACT
    columns, fingers = [], []
    x = shift
    for number, (nets, gates) in enumerate(islands):
        if number:
            x += 2 * COLUMN_HALF + ISLAND_SPACE
        start = x
        for index, net in enumerate(nets):
            left_gate = gates[index - 1] if index else None
            right_gate = gates[index] if index < len(gates) else None
            columns.append((x, net, {left_gate, right_gate} - {None} == {net}))
            if index < len(gates):
                fingers.append((x + pitch // 2, gates[index]))
                x += pitch
        draw.rect("diff", start - COLUMN_HALF, 0, x + COLUMN_HALF, width)

    # gates, contacted at both ends
    for centre, _ in fingers:
        draw.rect("poly", centre - length // 2, -HEAD[1] - 80, centre + length // 2, width + HEAD[1] + 80)
        for low, high in ends(width, HEAD):
            draw.rect("licon", centre - 85, low, centre + 85, high)

    # Head bars in li, one run for each gate net. Replica and dummy runs are
    # tied down to their own column and get no mcon under the met1 gate bar.
    runs = []
    for centre, gate in fingers:
        if runs and runs[-1][2] == gate:
            runs[-1][1] = centre
        else:
            runs.append([centre, centre, gate])
    for first, last, gate in runs:
        stubs = [x for x, net, stub in columns if stub and net == gate and first - pitch < x < last + pitch]
        low, high = min([first - 165] + [x - 85 for x in stubs]), max([last + 165] + [x + 85 for x in stubs])
        for y0, y1 in ends(width, HEAD_LI):
            draw.rect("li", low, y0, high, y1)
        if gate == "gate":
            for centre, _ in fingers:
                if first <= centre <= last:
                    for y0, y1 in ends(width, HEAD_MCON):
                        draw.rect("mcon", centre - 85, y0, centre + 85, y1)

    # sources, drains and the replica columns
    for x, net, stub in columns:
        draw.cuts("licon", x - 85, 100, x + 85, width - 100)
        reach = HEAD_LI[0] + 100 if stub else -20
        draw.rect("li", x - 85, -reach, x + 85, width + reach)
        draw.cuts("mcon", x - 85, 200, x + 85, width - 200)
        draw.rect("met1", x - 160, 140, x + 160, width - 140)
        draw.cuts("via1", x - 75, 200, x + 75, width - 200)
        if net == "drain":
            draw.rect("met2", x - 200, 115, x + 200, width + DRAIN_MET2_END)
            for y0, y1 in DRAIN_VIA2:
                draw.rect("via2", x - 100, width + y0, x + 100, width + y1)
        elif net == "src":
            draw.rect("met2", x - 200, SOURCE_MET2_END, x + 200, width - 115)
            for y0, y1 in SOURCE_VIA2:
                draw.rect("via2", x - 100, y0, x + 100, y1)
        else:
            draw.rect("met2", x - 200, -channel, x + 200, width - 115)

    low, high = columns[0][0] - COLUMN_HALF, columns[-1][0] + COLUMN_HALF
    draw.rect("nsdm", low - 125, -125, high + 125, width + 125)
    draw.rect("hvntm", low - 185, -185, high + 185, width + 185)
    return columns, fingers


def draw_array(outputs, fixed, low, width_um, length_um):
    width, length = round(width_um * 1000), round(length_um * 1000)
    if width % 5 or length % 10:
        raise SystemExit("width must be on the 5 nm grid and length on a 10 nm step")
    if outputs % 2:
        raise SystemExit("the output needs an even number of fingers")
    # Both rows carry half of each replica group, split evenly about the centre
    # in pairs that share a source column.
    if fixed % 4 or low % 8 or not fixed or not low:
        raise SystemExit("the replica needs a multiple of 4 fixed fingers and of 8 low-setting ones")
    library = gdstk.Library("jtp_out")
    cell = library.new_cell("jtp_out")
    draw = Drawing(cell)
    pitch = length + 170 + 2 * GATE_TO_CONTACT

    # replica lines, stacked about the channel centre
    lines = [("src_fixed", SOURCE_LINE_PER_FINGER * fixed), ("rep", REP_LINE_WIDTH),
             ("src_low", SOURCE_LINE_PER_FINGER * low)]
    stack = sum(line_width for _, line_width in lines) + LINE_SPACE * (len(lines) - 1)
    channel = max(CHANNEL, 5 * math.ceil((GATE_BAR[1] + LINE_SPACE + stack / 2) / 5))
    line_y = {}
    y = -channel + stack // 2
    for net, line_width in lines:
        line_y[net] = (y - line_width, y)
        y -= line_width + LINE_SPACE

    # rows A (up) and B (mirrored), replica centroids on x = 0
    upper = 2 * math.ceil(outputs / 4)
    rows = []
    for number, row_outputs in enumerate((upper, outputs - upper)):
        islands = row_plan(row_outputs, fixed // 2, low // 2)
        before, group = len(islands[0][1]), len(islands[1][1])
        shift = -(before * pitch + 2 * COLUMN_HALF + ISLAND_SPACE + group * pitch // 2)
        draw.mirror = -2 * channel if number else None
        rows.append(draw_row(draw, islands, width, length, shift, channel))
    draw.mirror = None

    def row_y(number, y):
        return -2 * channel - y if number else y

    every = [x for columns, _ in rows for x, _, _ in columns]
    left = min(every) - COLUMN_HALF - SIDE_SPACE - FRAME
    right = max(every) + COLUMN_HALF + SIDE_SPACE + FRAME
    # Each row's drain bus carries half the peak and the riser all of it.
    row_bus = bus_width(PEAK_CURRENT_MA / 2)
    riser_bus = bus_width(PEAK_CURRENT_MA)
    frame_low = width + DRAIN_BUS_START + row_bus + GAP
    top = frame_low + FRAME
    bottom = row_y(1, top)

    # gate bars, frame and feeds
    for number in (0, 1):
        for y0, y1 in ends(width, GATE_BAR) + [(frame_low, top)]:
            a, b = sorted((row_y(number, y0), row_y(number, y1)))
            draw.rect("met1", left, a, right, b)
        for y0, y1 in ends(width, NPC_BAR):
            a, b = sorted((row_y(number, y0), row_y(number, y1)))
            draw.rect("npc", left + FRAME, a, right - FRAME, b)
    draw.rect("met1", left, bottom, left + FRAME, top)
    draw.rect("met1", right - FRAME, bottom, right, top)

    # substrate tap ring, vss only
    x0, y0, x1, y1 = (left - GAP - RING, bottom - GAP - RING, right + GAP + RING, top + GAP + RING)
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
    for a, b, c, d in sides:
        for layer in ("tap", "li", "met1"):
            draw.rect(layer, a, b, c, d)
        draw.rect("psdm", a - 125, b - 125, c + 125, d + 125)
        draw.cuts("licon", a + 120, b + 120, c - 120, d - 120)
        draw.cuts("mcon", a + 60, b + 60, c - 60, d - 60)
    draw.rect("hvi", x0 - GAP, y0 - GAP, x1 + GAP, y1 + GAP)

    # drain buses and the riser to the drain pad
    riser = x1 + GAP + 100
    drains = [x for columns, _ in rows for x, net, _ in columns if net == "drain"]
    for number in (0, 1):
        a, b = sorted((row_y(number, width + DRAIN_BUS_START), row_y(number, width + DRAIN_BUS_START + row_bus)))
        draw.rect("met3", min(drains) - 300, a, riser + riser_bus, b)
    drain_low = row_y(1, width + DRAIN_BUS_START + row_bus)
    drain_high = width + DRAIN_BUS_START + row_bus
    draw.rect("met3", riser, drain_low, riser + riser_bus, drain_high)

    # source strap toward the downbond and gate feed to the left
    edge = x0 - GAP - 1000
    sources = [x for columns, _ in rows for x, net, _ in columns if net == "src"]
    source_width = bus_width(PEAK_CURRENT_MA)
    draw.rect("met3", edge, -channel - source_width // 2, max(sources) + 300, -channel + source_width // 2)
    feed = (width // 2 - 500, width // 2 + 500)
    draw.rect("met2", edge, feed[0], left + FRAME, feed[1])
    draw.cuts("via1", left + 100, feed[0] + 100, left + FRAME - 100, feed[1] - 100)

    # The replica lines change from met1 to met2 inside the frame, because the
    # frame and the ring are met1.
    entry = left + FRAME + LINE_ENTRY
    for net, (line_bottom, line_top) in line_y.items():
        taps = [x for x, column_net, _ in rows[0][0] if column_net == net]
        draw.rect("met1", entry - 200, line_bottom, max(taps) + 200, line_top)
        for x in [entry] + taps:
            draw.cuts("via1", x - 75, line_bottom + 60, x + 75, line_top - 60)
        draw.rect("met2", edge, line_bottom, entry + 200, line_top)

    # ports
    draw.label("met3", "drain", riser + riser_bus // 2, (drain_low + drain_high) // 2,
               (riser, drain_high - riser_bus, riser + riser_bus, drain_high))
    draw.label("met2", "gate", edge + 500, width // 2, (edge, feed[0], edge + 1000, feed[1]))
    for net, (line_bottom, line_top) in line_y.items():
        draw.label("met2", net, edge + 500, (line_bottom + line_top) // 2, (edge, line_bottom, edge + 1000, line_top))
    draw.label("met3", "src", edge + 500, -channel + 1300, (edge, -channel + 800, edge + 1000, -channel + 1800))
    draw.label("met1", "vss", x0 + RING // 2, y0 + RING // 2, (x0, y0, x0 + RING, y0 + RING))
    return library, cell


def draw_png(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [("hvi", "#f2f2e6", 1.0), ("tap", "#c8a0d8", 1.0), ("diff", "#8fd18f", 1.0),
               ("poly", "#d9534f", 0.8), ("li", "#6fa8dc", 0.45), ("met1", "#3d5fbf", 0.35),
               ("met2", "#d98c2b", 0.45), ("met3", "#7a4fa3", 0.3),
               ("licon", "#202020", 1.0), ("via2", "#505050", 1.0)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, (whole, centre) = plt.subplots(2, 1, figsize=(11, 10), dpi=100,
                                           gridspec_kw={"height_ratios": [1, 1.2]})
    for axes, limits in ((whole, (x0 - 9, x1, y0, y1)), (centre, (-12, 12, y0 + 3, y1 - 3))):
        for name, colour, alpha in colours:
            if name in ("licon", "via2") and axes is whole:
                continue
            number, datatype = LAYERS[name]
            shapes = [p.points for p in cell.polygons if p.layer == number and p.datatype == datatype]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
        axes.set_xlim(*limits[:2])
        axes.set_ylim(*limits[2:])
        axes.set_aspect("equal")
    # The left edge's ports are closer than a line of text, so their names are
    # spread out beside the cell with a leader to each.
    edge = sorted((label for label in cell.labels if label.origin[0] < x0 + 1), key=lambda label: -label.origin[1])
    spread = []
    for label in edge:
        spread.append(min(label.origin[1], spread[-1] - 1.6) if spread else label.origin[1])
    lift = sum(label.origin[1] - y for label, y in zip(edge, spread)) / max(1, len(edge))
    for label, y in zip(edge, spread):
        whole.annotate(label.text, label.origin, xytext=(x0 - 1.5, y + lift), fontsize=7, ha="right",
                       va="center", arrowprops={"arrowstyle": "-", "linewidth": 0.5})
    for label in cell.labels:
        if label not in edge:
            whole.annotate(label.text, label.origin, fontsize=8, ha="center", va="center")
    whole.set_title("jtp_out")
    centre.set_title("centre: replica group, replica lines and source channel")
    centre.set_xlabel("um")
    whole.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/jtp_out.gds")
    parser.add_argument("--png")
    parser.add_argument("--fingers", type=int, default=OUTPUT_FINGERS)
    parser.add_argument("--fixed", type=int, default=FIXED_REPLICA_FINGERS)
    parser.add_argument("--low", type=int, default=LOW_REPLICA_FINGERS)
    parser.add_argument("--width", type=float, default=WIDTH)
    parser.add_argument("--length", type=float, default=LENGTH)
    options = parser.parse_args()
    library, cell = draw_array(options.fingers, options.fixed, options.low, options.width, options.length)
    library.write_gds(options.gds)
    if options.png:
        draw_png(cell, options.png)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"jtp_out: {options.fingers} + {options.fixed} + {options.low} fingers of {options.width}/{options.length} um, "
          f"{x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
