"""Draw integrator 1's capacitor array (caps1) and its OTA (ota1) with klayout.db and the kit's PCells.

Run as: klayout -zz -r layout/integrator1.py, with KLAYOUT_PATH at the kit's klayout folder.
Writes build/layout/caps1.gds and ota1.gds, and pictures of them into the folder PNG names."""

import os

import klayout.db as db

UM = 1000

ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
NSD, PSD, SALBLOCK, EXTBLOCK = (7, 0), (14, 0), (28, 0), (111, 0)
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
# input of the row above, each group with a cs_a shield wherever it meets the other. cc_b has a cs_b
# line on one side over its whole length and on the other as far as the row's last cs_b drop, and
# crosses every cs_a patch over a cs_b strip, because its coupling to cs_a scales the whole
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
    line_end = {}    # (gap_row, k) -> right end of a line that starts at its left bus
    for (gap_row, net), xs in tm2_reach.items():
        ly = gap_y(gap_row, GAP_LINES.index(net))
        if net in RIGHT_BUSES:
            bx = x_right_bus[net]
            draw.rect(TOPMETAL2, min(xs) - 1.0, ly, bx + TM1_BUS_W, ly + TM2_W)
        else:
            bx = x_left_bus[net]
            draw.rect(TOPMETAL2, bx, ly, max(xs) + 1.0, ly + TM2_W)
            line_end[(gap_row, GAP_LINES.index(net))] = max(xs) + 1.0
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
        line_end[(gap_row, 6)] = reach + 1.0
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
                    # a via only where its summing-node line reaches over it; the line above cc_b
                    # reaches as far as cc_b, the one below only to the last summing-node drop
                    landed = [k for k in (4, 6) if line_end.get((gap_row, k), -1.0) >= lx3 + 0.5]
                    if not landed:
                        raise RuntimeError(f"summing-node strip at x {lx2:.2f} um, gap row {gap_row}: no line over it")
                    for k in landed:
                        ly = gap_y(gap_row, k)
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


# ota1: rows of abutted kit devices left of a metal3 channel with one column a net, resistors right
# of it and capacitors above; the inputs run between the supply columns, away from the output and
# the first-stage nodes
COLUMNS = ["vss", "inn", "vdd", "inp", "tail", "d1", "d2", "m1", "m2", "out", "ib", "tg", "pg", "dz"]
PORTS = ["vdd", "vss", "inp", "inn", "out", "ib"]
COLUMN_PITCH, COLUMN_W = 1.0, 0.4
TRACK_W, PAD, LEVEL_PITCH = 0.28, 0.31, 0.6
RES_PITCH = 1.0
TIE_TOP = 0.97


class Segment:
    def __init__(self, ng, gate, drain, source, side="top", gap=0.0, dummy=False):
        self.ng, self.gate, self.drain, self.source = ng, gate, drain, source
        self.side, self.gap, self.dummy = side, gap, dummy


class OtaDrawing(Drawing):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.taps = {}
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.pcells[key]

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(round(x * UM), round(y * UM)))))

    def cut(self, layer, x, y, size=0.19):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.cut(VIA1, x, y)
        for metal in (METAL1, METAL2):
            self.cut(metal, x, y, PAD)

    def tap(self, net, layer, x, y):
        self.taps.setdefault(net, []).append((layer, x, y))

    def row(self, kind, x0, y0, fw, l, segments, tracks, tie_top=None, levels=None, top=None):
        """Abutted fingers of one width and length; sources go down into the tie strip at tie_top or
        onto a metal2 track, drains onto tracks, gates onto metal1 bars above or below."""
        # the kit's fingers: a 0.16 um strip at the start of each pitch, the gate 0.34 um in
        pitch = l + 0.38
        levels = levels or {}
        x = x0
        bars, reach = {}, {}
        top = y0 + fw if top is None else top
        for seg in segments:
            x += seg.gap
            device = self.pcell(kind, w=f"{round(fw * seg.ng, 3)}u", l=f"{l}u", ng=seg.ng)
            self.place(device, x, y0)
            for j in range(seg.ng + 1):
                sx = x + j * pitch + 0.15
                net = seg.source if j % 2 == 0 else seg.drain
                if net in tracks:
                    self.via1(sx, y0 + tracks[net])
                    reach[net] = min(reach.get(net, sx), sx)
                elif tie_top is not None:
                    self.rect(METAL1, sx - 0.08, tie_top - 0.05, sx + 0.08, y0 + 0.1)
            centres = [x + j * pitch + 0.34 + l / 2 for j in range(seg.ng)]
            up = seg.side == "top"
            edge = y0 + fw if up else y0
            sign = 1 if up else -1
            self.rect(GATPOLY, centres[0] - l / 2, edge + sign * 0.12, centres[-1] + l / 2, edge + sign * 0.60)
            for cx in centres:
                self.cut(CONT, cx, edge + sign * 0.38, 0.16)
            bar = (centres[0] - 0.14, edge + sign * 0.25, centres[-1] + 0.14, edge + sign * 0.51)
            if seg.dummy:
                self.rect(METAL1, *bar)
                for j in range(seg.ng + 1):
                    sx = x + j * pitch + 0.15
                    self.rect(METAL1, sx - 0.08, edge, sx + 0.08, edge + sign * 0.51)
            else:
                bars.setdefault((seg.gate, seg.side), []).append(bar)
            x += seg.ng * pitch
        for net, sx in reach.items():
            self.tap(net, METAL2, sx, y0 + tracks[net])

        # gate bars, one a net and side, each led out on its own metal2 level
        for (net, side), pieces in bars.items():
            x0b = min(p[0] for p in pieces)
            x1b = max(p[2] for p in pieces)
            ya, yb = pieces[0][1], pieces[0][3]
            self.rect(METAL1, x0b, ya, x1b, yb)
            if (net, side) not in levels:
                continue
            xs = x1b - 0.155
            if side == "top":
                ly = top + 0.91 + levels[(net, side)] * LEVEL_PITCH
                self.rect(METAL1, xs - 0.155, yb - 0.1, xs + 0.155, ly)
            else:
                ly = y0 - 0.91 - levels[(net, side)] * LEVEL_PITCH
                self.rect(METAL1, xs - 0.155, ly, xs + 0.155, yb + 0.1)
            self.via1(xs, ly)
            self.tap(net, METAL2, xs, ly)
        return x

    def tie(self, kind, net, x0, x1, y):
        """A tap strip 1 um high; returns the top of its metal1."""
        self.place(self.pcell(kind, w=f"{round(x1 - x0, 3)}u", l="1u"), x0, y)
        self.tap(net, METAL1, x1 - 0.3, y + 0.5)
        return y + TIE_TOP

    def resistor(self, kind, x0, y0, length, segments, ends, level):
        """Straight segments in series, joined by metal1 at alternate ends; both ends at the bottom."""
        unit = self.pcell(kind, w="0.5u", l=f"{round(length / segments, 3)}u", b=0)
        for i in range(segments):
            self.place(unit, x0 + i * RES_PITCH, y0)
        span = length / segments

        # implants and blocks over the whole bank, as the kit's bent resistor has them, since
        # separate segments a pitch apart leave notches
        x1 = x0 + (segments - 1) * RES_PITCH
        for layer in (PSD, EXTBLOCK) + ((NSD,) if kind == "rhigh" else ()):
            self.rect(layer, x0 - 0.18, y0 - 0.61, x1 + 0.68, y0 + span + 0.61)
        self.rect(SALBLOCK, x0 - 0.2, y0, x1 + 0.7, y0 + span)
        for i in range(segments - 1):
            xa, xb = x0 + i * RES_PITCH + 0.02, x0 + (i + 1) * RES_PITCH + 0.48
            if i % 2 == 0:
                self.rect(METAL1, xa, y0 + span + 0.15, xb, y0 + span + 0.41)
            else:
                self.rect(METAL1, xa, y0 - 0.41, xb, y0 - 0.15)
        for k, (net, i) in enumerate(zip(ends, (0, segments - 1))):
            xs = x0 + i * RES_PITCH + 0.25
            ly = y0 - 1.2 - (level + k) * LEVEL_PITCH
            self.rect(METAL1, xs - 0.155, ly - 0.155, xs + 0.155, y0 - 0.15)
            self.via1(xs, ly)
            self.tap(net, METAL2, xs, ly)
        return x0 + segments * RES_PITCH

    def mim(self, x0, y0, size, top, bottom, track_bottom, track_top):
        """A cap_cmim whose plates drop on metal5 below it to their metal4 tracks."""
        self.place(self.pcell("cmim", w=f"{size}u", l=f"{size}u"), x0, y0)
        xb = x0 + 2.0
        self.rect(METAL5, xb - 0.5, track_bottom - 0.5, xb + 0.5, y0)
        self.via4(xb - 0.5, track_bottom - 0.5, xb + 0.5, track_bottom + 0.5)
        self.tap(bottom, METAL4, xb, track_bottom)

        xt = x0 + 6.0
        self.rect(TOPMETAL1, xt - 1.0, y0 - 4.0, xt + 1.0, y0 + 1.5)
        self.rect(METAL5, xt - 1.0, y0 - 4.0, xt + 1.0, y0 - 2.0)
        self.rect(TOPVIA1, xt - 0.21, y0 - 3.21, xt + 0.21, y0 - 2.79)
        self.rect(METAL5, xt - 0.5, track_top - 0.5, xt + 0.5, y0 - 2.5)
        self.via4(xt - 0.5, track_top - 0.5, xt + 0.5, track_top + 0.5)
        self.tap(top, METAL4, xt, track_top)

    def channel(self, x0):
        """Metal3 columns; every tap runs on its own layer to its net's column and steps down or up."""
        for k, net in enumerate(COLUMNS):
            cx = x0 + k * COLUMN_PITCH
            ys = []
            for layer, x, y in self.taps.get(net, []):
                width = 1.0 if layer == METAL4 else TRACK_W
                self.rect(layer, min(x, cx) - 0.155, y - width / 2, max(x, cx) + 0.155, y + width / 2)
                if layer == METAL4:
                    self.rect(METAL3, cx - 0.2, y - 0.5, cx + 0.2, y + 0.5)
                    self.vias(VIA3, 0.19, 0.22, cx - 0.1, y - 0.4, cx + 0.1, y + 0.4)
                else:
                    if layer == METAL1:
                        self.via1(cx, y)
                        self.rect(METAL2, cx - 0.155, y - 0.25, cx + 0.155, y + 0.25)
                    self.cut(VIA2, cx, y)
                    self.cut(METAL2, cx, y, PAD)
                    self.cut(METAL3, cx, y, PAD)
                ys.append(y)
            low, high = min(ys) - 0.5, max(ys) + 0.5
            self.rect(METAL3, cx - COLUMN_W / 2, low, cx + COLUMN_W / 2, high)
            if net in PORTS:
                self.pin(METAL3, net, cx - COLUMN_W / 2, high - 1.0, cx + COLUMN_W / 2, high)


def draw_ota1(layout):
    cell = layout.create_cell("ota1")
    draw = OtaDrawing(layout, cell)
    x0 = 1.0

    # mirror and output sink over one substrate tie
    y_ptap = -1.6
    end_a = draw.row("nmos", x0, 0.0, 2.0, 3.0, [Segment(2, "d1", "m1", "vss"), Segment(2, "d1", "m2", "vss")],
                     {"m1": 1.6, "m2": 1.05}, y_ptap + TIE_TOP, {("d1", "top"): 0})
    end_a = draw.row("nmos", end_a + 2.0, 0.0, 1.0, 0.5, [Segment(6, "d2", "out", "vss")], {"out": 0.45},
                     y_ptap + TIE_TOP, {("d2", "top"): 1}, top=2.0)
    draw.tie("ptap1", "vss", x0 - 0.5, end_a + 0.8, y_ptap)
    draw.row("nmos", x0, 4.6, 4.0, 0.5,
             [Segment(4, "d1", "d1", "m1"), Segment(4, "d1", "d2", "m2", gap=1.5)],
             {"m1": 0.5, "d1": 1.3, "m2": 2.1, "d2": 2.9}, None, {("d1", "top"): 0})

    # input pair: two rows of four, common centroid, a dummy at each end tied to tail; d1, the
    # low-impedance side, takes the track next to the inn gates in both rows
    y1, fw, gap = 14.0, 2.5, 1.3
    y2 = y1 + fw + gap

    def pair_row(y, order, inn_side, inp_side, tracks):
        segments = [Segment(2, "tail", "tail", "tail", side=inp_side, dummy=True)]
        for name in order:
            if name == "a":
                segments.append(Segment(4, "inn", "d1", "tail", side=inn_side))
            else:
                segments.append(Segment(4, "inp", "d2", "tail", side=inp_side))
        segments.append(Segment(2, "tail", "tail", "tail", side=inp_side, dummy=True))
        return draw.row("pmos", x0, y, fw, 1.0, segments, tracks, None, {("inp", inp_side): 0})

    pair_end = pair_row(y1, "abba", "top", "bottom", {"tail": 0.45, "d2": 1.25, "d1": 2.05})
    pair_row(y2, "baab", "bottom", "top", {"d1": 0.45, "d2": 1.25, "tail": 2.05})

    # inn gates of both rows on one plate between them, fingers 2 to 17
    first_a, last_a = x0 + 2 * 1.38 + 0.70, x0 + 17 * 1.38 + 0.98
    draw.rect(METAL1, first_a, y1 + fw + 0.25, last_a, y2 - 0.25)
    draw.via1(last_a - 0.155, y1 + fw + gap / 2)
    draw.tap("inn", METAL2, last_a - 0.155, y1 + fw + gap / 2)

    # dummies tied to the well strips through their outer strips
    tie_low, tie_high = y1 - 2.6, y2 + fw + 1.6
    draw.tie("ntap1", "tail", x0 - 0.5, pair_end + 0.5, tie_low)
    draw.tie("ntap1", "tail", x0 - 0.5, pair_end + 0.5, tie_high)
    for sx in (x0 + 0.15, pair_end + 0.15):
        draw.rect(METAL1, sx - 0.08, tie_low + 0.9, sx + 0.08, y1)
        draw.rect(METAL1, sx - 0.08, y2 + fw, sx + 0.08, tie_high + 0.1)
    draw.rect(NWELL, x0 - 1.0, tie_low - 0.6, pair_end + 1.0, tie_high + 1.6)

    # bias diode, tail and output source share the vdd well
    y3 = 27.8
    vdd_end = draw.row("pmos", x0, y3, 2.0, 0.5,
                       [Segment(2, "ib", "ib", "vdd"), Segment(12, "tg", "tail", "vdd"),
                        Segment(12, "pg", "out", "vdd")],
                       {"ib": 0.4, "tail": 1.0, "out": 1.6}, y3 - 1.8 + TIE_TOP,
                       {("ib", "top"): 0, ("tg", "top"): 1, ("pg", "top"): 2})
    draw.tie("ntap1", "vdd", x0 - 0.5, vdd_end + 0.8, y3 - 1.8)
    draw.rect(NWELL, x0 - 1.0, y3 - 2.4, vdd_end + 1.0, y3 + 2.31)

    # channel, then resistors and capacitors
    column_x = max(pair_end, vdd_end, end_a) + 4.0
    xr = column_x + len(COLUMNS) * COLUMN_PITCH + 3.0

    # the rhigh bodies sit in a vdd well, as their bulk is in the schematic
    x_well = xr
    xr = draw.resistor("rhigh", xr, -6.0, 250.0, 10, ("ib", "tg"), 0) + 1.0
    xr = draw.resistor("rhigh", xr, -6.0, 600.0, 24, ("ib", "pg"), 2)
    draw.tie("ntap1", "vdd", x_well, xr - 1.0, -13.0)
    draw.rect(NWELL, x_well - 1.0, -13.5, xr, 20.5)
    xr += 4.0
    draw.resistor("rppd", xr, -6.0, 18.0, 2, ("d2", "dz"), 4)

    # capacitors in a row above, each plate on its own metal4 track
    y_caps, track = 44.0, [34.0 + k * 1.6 for k in range(6)]
    draw.mim(x0 + 1.0, y_caps, 36.5, "tg", "vdd", track[0], track[1])
    draw.mim(x0 + 40.5, y_caps, 32.7, "dz", "out", track[2], track[3])
    draw.mim(x0 + 76.2, y_caps, 20.0, "pg", "d2", track[4], track[5])
    draw.channel(column_x)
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
    for draw in (draw_caps1, draw_ota1):
        cell = draw(layout)
        gds = os.path.join(out, f"{cell.name}.gds")
        cell.write(gds)
        print(f"{cell.name}: {cell.bbox().width() / UM:.1f} x {cell.bbox().height() / UM:.1f} um")
        if os.environ.get("PNG"):
            picture(gds, os.path.join(os.environ["PNG"], f"{cell.name}_layout.png"))


main()
