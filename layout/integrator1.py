"""Draw integrator 1's capacitor array (caps1) with klayout.db and the kit's PCells.

Run as: klayout -zz -r layout/integrator1.py, with KLAYOUT_PATH at the kit's klayout folder.
Writes build/layout/caps1.gds, and a picture of it where PNG names a file."""

import os

import klayout.db as db

UM = 1000

METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
PIN, TEXT = 2, 25

# unit: cap_cmim 18.2 um square, 0.5 pF
UNIT = 18.2
M5_OVER = 0.6
TM1_IN = 0.28

# common centroid: rows 3 to 5 are rows 2 to 0 turned by 180 degrees
HALF_PLAN = ["ILILILI", "LICSCIL", "ICISILI"]
PLAN = HALF_PLAN + [row[::-1] for row in reversed(HALF_PLAN)]
NETS = {"S": ("cs_a", "cs_b"), "I": ("ci_a", "ci_b"), "L": ("cl_a", "cl_b"), "C": ("cc_a", "cc_b")}

# The summing node (cs_b, cc_a) and the ota input (cc_b) are held in p1, so any coupling from them to
# the ota output, the floating plate or the lift plate (ci_a, ci_b, cl_b, cl_a) moves charge into C_I1
# every cycle: some 0.1 to 0.6 mV of offset a fF. The driven top plate cs_a is the only safe
# neighbour, because its coupling to them adds to C_S1, so cs_a shields every line of theirs and
# every line runs only as far as its last unit.

# metal4 channel left of each column: ci_a and cl_a take the unit on their left and leave upwards,
# cs_a and cc_a the unit on their right and leave downwards
CHANNEL = ["cs_a", "cl_a", "ci_a", "cs_a", "cc_a", "cs_a"]
RIGHTWARD = {"cl_a": 1, "ci_a": 2}
LEFTWARD = {"cc_a": 4, "cs_a": 5}
M4_W, M4_PITCH = 1.0, 2.0
PITCH_X = 35.0

# topmetal2 lines in the gap above each row: floating plates of the row below, summing node and ota
# input of the row above, each group with a cs_a shield wherever it meets the other. cc_b runs
# between two cs_b lines over a cs_b strip, because its coupling to cs_a scales the whole
# integrator gain through C_C1 (26 fF gave 16 %)
GAP_LINES = ["shield", "ci_b", "cl_b", "shield", "cs_b", "cc_b", "cs_b", "shield"]
TM2_W, TM2_PITCH = 2.0, 4.0
GAP_BASE = 2.2
PITCH_Y = UNIT + GAP_BASE + len(GAP_LINES) * TM2_PITCH + 1.6

TM1_BUS_W, TM1_BUS_PITCH = 2.0, 5.0
M3_W, M3_PITCH = 1.0, 2.0
LEFT_BUSES = ["cs_b", "cc_b"]
RIGHT_BUSES = ["ci_b", "cl_b"]
BOTTOM_BUSES = ["cs_a", "cc_a"]
TOP_BUSES = ["cl_a", "ci_a"]


def box(x0, y0, x1, y1):
    return db.Box(round(min(x0, x1) * UM), round(min(y0, y1) * UM), round(max(x0, x1) * UM), round(max(y0, y1) * UM))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(box(x0, y0, x1, y1))

    def vias(self, layer, size, space, x0, y0, x1, y1):
        pitch = size + space
        nx = max(1, int((x1 - x0 + space) // pitch))
        ny = max(1, int((y1 - y0 + space) // pitch))
        sx = (x0 + x1 - (nx * pitch - space)) / 2
        sy = (y0 + y1 - (ny * pitch - space)) / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def pin(self, metal, name, x0, y0, x1, y1):
        self.rect((metal[0], PIN), x0, y0, x1, y1)
        at = db.Trans(db.Vector(round((x0 + x1) / 2 * UM), round((y0 + y1) / 2 * UM)))
        self.cell.shapes(self.layout.layer(metal[0], TEXT)).insert(db.Text(name, at))

    def via3(self, x0, y0, x1, y1):
        self.rect(METAL3, x0, y0, x1, y1)
        self.rect(METAL4, x0, y0, x1, y1)
        self.vias(VIA3, 0.19, 0.22, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def via4(self, x0, y0, x1, y1):
        self.rect(METAL4, x0, y0, x1, y1)
        self.rect(METAL5, x0, y0, x1, y1)
        self.vias(VIA4, 0.19, 0.22, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def stack_m4_tm2(self, x0, y0):
        """Metal4 up to topmetal2 on a 1 x 2 um footprint."""
        self.via4(x0, y0, x0 + 1.0, y0 + 2.0)
        self.rect(TOPMETAL1, x0 - 0.5, y0 - 0.1, x0 + 1.5, y0 + 2.1)
        self.rect(TOPVIA1, x0 + 0.29, y0 + 0.79, x0 + 0.71, y0 + 1.21)
        self.rect(TOPVIA2, x0 + 0.05, y0 + 0.55, x0 + 0.95, y0 + 1.45)

    def topvia2(self, x0, y0, x1, y1):
        self.vias(TOPVIA2, 0.9, 1.06, x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)


def draw_caps1(layout):
    cell = layout.create_cell("caps1")
    draw = Drawing(layout, cell)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    rows, cols = len(PLAN) + 2, len(PLAN[0]) + 2
    gap = PITCH_X - UNIT - 2 * M5_OVER
    span = len(CHANNEL) * M4_PITCH - (M4_PITCH - M4_W)

    def line_x(channel, index):
        return (channel - 1) * PITCH_X + UNIT + M5_OVER + (gap - span) / 2 + index * M4_PITCH

    def gap_y(gap_row, k):
        return gap_row * PITCH_Y + UNIT - TM1_IN + GAP_BASE + k * TM2_PITCH

    y_top = (rows - 1) * PITCH_Y + UNIT + M5_OVER
    y_bottom_bus = {net: -M5_OVER - 2.0 - (k + 1) * M3_PITCH for k, net in enumerate(BOTTOM_BUSES)}
    y_top_bus = {net: y_top + 2.0 + k * M3_PITCH for k, net in enumerate(TOP_BUSES)}
    x_first = line_x(0, 0) - 1.0
    x_last = line_x(cols, len(CHANNEL) - 1) + M4_W + 1.0
    x_left_bus = {net: x_first - 4.0 - (k + 1) * TM1_BUS_PITCH for k, net in enumerate(LEFT_BUSES)}
    x_right_bus = {net: x_last + 4.0 + k * TM1_BUS_PITCH for k, net in enumerate(RIGHT_BUSES)}

    # units and their plate taps
    m4_reach = {}    # (channel, index) -> y of every tab
    tm2_reach = {}   # (gap_row, net) -> x of every drop
    for row in range(rows):
        for col in range(cols):
            x, y = col * PITCH_X, row * PITCH_Y
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(round(x * UM), round(y * UM)))))
            active = 0 < row < rows - 1 and 0 < col < cols - 1
            bottom, top = NETS[PLAN[row - 1][col - 1]] if active else ("cs_a", None)

            if bottom in RIGHTWARD:
                channel, index, x_plate = col + 1, RIGHTWARD[bottom], x + UNIT + M5_OVER
                y_tab = y + UNIT / 2 + 4.0
            else:
                channel, index, x_plate = col, LEFTWARD[bottom], x - M5_OVER
                y_tab = y + UNIT / 2 if active else y + 3.0
            lx = line_x(channel, index)
            draw.rect(METAL5, min(lx, x_plate), y_tab - 0.5, max(lx + M4_W, x_plate), y_tab + 0.5)
            draw.via4(lx, y_tab - 0.5, lx + M4_W, y_tab + 0.5)
            m4_reach.setdefault((channel, index), []).append(y_tab)

            if top is None:
                # dummy: top plate shorted to its bottom plate on cs_a
                draw.rect(TOPMETAL1, x - 3.1, y + 2.0, x + TM1_IN + 1.0, y + 4.0)
                draw.rect(TOPVIA1, x - 2.6, y + 2.79, x - 2.18, y + 3.21)
                continue
            xc = x + UNIT / 2
            if top in RIGHT_BUSES:
                gap_row = row
                ly = gap_y(gap_row, GAP_LINES.index(top))
                draw.rect(TOPMETAL1, xc - 1.0, y + UNIT - TM1_IN - 1.0, xc + 1.0, ly + TM2_W)
            else:
                gap_row = row - 1
                ly = gap_y(gap_row, GAP_LINES.index(top))
                draw.rect(TOPMETAL1, xc - 1.0, ly, xc + 1.0, y + TM1_IN + 1.0)
            draw.topvia2(xc - 1.0, ly, xc + 1.0, ly + TM2_W)
            tm2_reach.setdefault((gap_row, top), []).append(xc)

    # topmetal2 lines from their bus to the farthest drop
    spans = {}
    for (gap_row, net), xs in tm2_reach.items():
        ly = gap_y(gap_row, GAP_LINES.index(net))
        if net in RIGHT_BUSES:
            bx = x_right_bus[net]
            draw.rect(TOPMETAL2, min(xs) - 1.0, ly, bx + TM1_BUS_W, ly + TM2_W)
        else:
            bx = x_left_bus[net]
            draw.rect(TOPMETAL2, bx, ly, max(xs) + 1.0, ly + TM2_W)
        draw.topvia2(bx, ly, bx + TM1_BUS_W, ly + TM2_W)
        low, high = spans.get(net, (ly, ly + TM2_W))
        spans[net] = (min(low, ly), max(high, ly + TM2_W))
    for net, (low, high) in spans.items():
        bx = x_right_bus.get(net, x_left_bus.get(net))
        draw.rect(TOPMETAL1, bx, low, bx + TM1_BUS_W, high)
        draw.pin(TOPMETAL1, net, bx, low, bx + TM1_BUS_W, low + TM1_BUS_W)

    # cs_a shields in the gaps, each as long as the lines or plates it separates, tied to the
    # nearest cs_a channel line on its left
    def shield(gap_row, k, xa, xb):
        ly = gap_y(gap_row, k)
        lx = max(c for c in (line_x(channel, 3) for channel in range(cols + 1)) if c <= xa)
        draw.rect(TOPMETAL2, lx - 0.5, ly, xb, ly + TM2_W)
        draw.stack_m4_tm2(lx, ly)
        m4_reach.setdefault((int(round((lx - line_x(0, 3)) / PITCH_X)), 3), []).append(ly + 1.0)

    for gap_row in range(rows - 1):
        floating = [x for net in RIGHT_BUSES for x in tm2_reach.get((gap_row, net), [])]
        holding = [x for net in LEFT_BUSES for x in tm2_reach.get((gap_row, net), [])]
        if floating and holding and min(floating) < max(holding):
            shield(gap_row, 3, min(floating) - 3.0, max(holding) + 3.0)
        for col in range(1, cols - 1):
            x = col * PITCH_X
            below = PLAN[gap_row - 1][col - 1] if 0 < gap_row else ""
            above = PLAN[gap_row][col - 1] if gap_row < rows - 2 else ""
            if floating and below in ("S", "C") and x + UNIT > min(floating):
                shield(gap_row, 0, x - 1.0, x + UNIT + 1.0)
            if holding and above in ("I", "L") and x < max(holding):
                shield(gap_row, 7, x - 1.0, x + UNIT + 1.0)

    # second cs_b line above every cc_b line
    for (gap_row, net), xs in list(tm2_reach.items()):
        if net != "cc_b":
            continue
        ly = gap_y(gap_row, 6)
        reach = max(xs + tm2_reach.get((gap_row, "cs_b"), []))
        bx = x_left_bus["cs_b"]
        draw.rect(TOPMETAL2, bx, ly, reach + 1.0, ly + TM2_W)
        draw.topvia2(bx, ly, bx + TM1_BUS_W, ly + TM2_W)
        low, high = spans["cs_b"]
        spans["cs_b"] = (min(low, ly), max(high, ly + TM2_W))
        draw.rect(TOPMETAL1, bx, spans["cs_b"][0], bx + TM1_BUS_W, spans["cs_b"][1])

    # where a line of one group crosses a channel line of the other: a cs_a patch on metal5, and under
    # cc_b a cs_b strip on topmetal1 as well
    def crosses(channel, indexes, ly):
        for index in indexes:
            ys = m4_reach.get((channel, index))
            if not ys:
                continue
            low, high = (min(ys), y_top) if CHANNEL[index] in TOP_BUSES else (0.0, max(ys))
            if low - 1.0 < ly < high + 1.0:
                return True
        return False

    for gap_row in range(rows - 1):
        holding = [x for net in LEFT_BUSES for x in tm2_reach.get((gap_row, net), [])]
        floating = [x for net in RIGHT_BUSES for x in tm2_reach.get((gap_row, net), [])]
        has_n = (gap_row, "cc_b") in tm2_reach
        y4, y6 = gap_y(gap_row, 4), gap_y(gap_row, 6)
        for channel in range(cols + 1):
            lx0, lx3, lx5 = line_x(channel, 0), line_x(channel, 3), line_x(channel, 5)
            if holding and lx0 < max(holding) and crosses(channel, (1, 2), y4 + 4.0):
                draw.rect(METAL5, lx0, y4 - 1.0, lx3 + M4_W, y6 + TM2_W + 1.0)
                for lx in (lx0, lx3):
                    draw.via4(lx, y4 - 1.0, lx + M4_W, y6 + TM2_W + 1.0)
                    m4_reach.setdefault((channel, CHANNEL.index("cs_a") if lx == lx0 else 3), []).append(y4)
                if has_n:
                    lx2 = line_x(channel, 2)
                    draw.rect(TOPMETAL1, lx2 - 0.3, y4 + 0.05, lx3 + M4_W, y6 + TM2_W - 0.05)
                    for ly in (y4, y6):
                        draw.topvia2(lx2 + 0.2, ly, lx3 + 0.5, ly + TM2_W)
            for k in (1, 2):
                ly = gap_y(gap_row, k)
                if floating and lx5 > min(floating) and crosses(channel, (4,), ly):
                    draw.rect(METAL5, lx3, ly - 1.0, lx5 + M4_W, ly + TM2_W + 1.0)
                    for lx, index in ((lx3, 3), (lx5, 5)):
                        draw.via4(lx, ly - 1.0, lx + M4_W, ly + TM2_W + 1.0)
                        m4_reach.setdefault((channel, index), []).append(ly)

    # metal4 lines: from the bus to the farthest tab, patch or shield
    for (channel, index), ys in m4_reach.items():
        net = CHANNEL[index]
        lx = line_x(channel, index)
        if net in TOP_BUSES:
            by = y_top_bus[net]
            draw.rect(METAL4, lx, min(ys) - 0.5, lx + M4_W, by + M3_W)
        else:
            by = y_bottom_bus[net]
            draw.rect(METAL4, lx, by, lx + M4_W, max(ys) + 2.5)
        draw.via3(lx, by, lx + M4_W, by + M3_W)

    # metal3 buses
    for net, by in list(y_bottom_bus.items()) + list(y_top_bus.items()):
        xs = [line_x(channel, index) for channel, index in m4_reach if CHANNEL[index] == net]
        draw.rect(METAL3, min(xs) - 0.5, by, max(xs) + M4_W + 0.5, by + M3_W)
        draw.pin(METAL3, net, min(xs) - 0.5, by, min(xs) + 0.5, by + M3_W)
    return cell


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 720)


def main():
    out = os.environ.get("OUT", "build/layout")
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 1.0 / UM
    cell = draw_caps1(layout)
    gds = os.path.join(out, "caps1.gds")
    layout.write(gds)
    print(f"caps1: {cell.bbox().width() / UM:.1f} x {cell.bbox().height() / UM:.1f} um")
    if os.environ.get("PNG"):
        picture(gds, os.environ["PNG"])


main()
