"""OTA and compensation capacitor"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import device, place, poly_contact, rect, via, wire  # noqa: E402

CELL = "amris_ota_cc"
PINS = ["vdda", "vssa", "inp", "inn", "out", "vbn", "vbnc", "vbp", "vbpc", "res"]
COLUMNS = PINS[:-1] + ["fold", "folda", "diode"]
LOCAL = {"ThickGateOx": (44, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0)}

TRACK = 0.8
COLUMN = 0.9
STUB = 0.16
CUT = 0.19
CUT_PAD = 0.29


def local_rect(cell, name, x1, y1, x2, y2):
    number, datatype = LOCAL[name]
    cell.shapes(cell.layout().layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))


def stub(cell, x, y1, y2):
    rect(cell, "Metal1", x - STUB / 2, y1, x + STUB / 2, y2)


def via1(cell, x, y):
    half = CUT_PAD / 2
    rect(cell, "Metal1", x - half, y - half, x + half, y + half)
    rect(cell, "Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect(cell, "Metal2", x - half, y - half, x + half, y + half)


def gate(cell, x1, x2, edge, up=True):
    """Poly extension and contact beyond a gate's end; returns the contact centre."""
    sign = 1 if up else -1
    rect(cell, "GatPoly", x1, edge, x2, edge + sign * 0.6)
    centre = (round((x1 + x2) / 2, 3), round(edge + sign * 0.45, 3))
    poly_contact(cell, *centre)
    return centre


def strip(cell, name, x1, y1, x2, y2):
    """A tap strip from the kit's PCell with Metal1 over its whole length."""
    width, length = round(x2 - x1, 2), round(y2 - y1, 2)
    place(cell, device(cell.layout(), name, w=f"{width}u", l=f"{length}u"), x1, y1)
    rect(cell, "Metal1", x1 + 0.08, y1 + 0.16, x2 - 0.08, y2 - 0.16)


def ring(cell, x1, y1, x2, y2):
    """A ptap ring one micron wide; the sides sit between the bottom and top strips."""
    strip(cell, "ptap1", x1, y1, x2, y1 + 1)
    strip(cell, "ptap1", x1, y2 - 1, x2, y2)
    strip(cell, "ptap1", x1, y1 + 1, x1 + 1, y2 - 1)
    strip(cell, "ptap1", x2 - 1, y1 + 1, x2, y2 - 1)
    rect(cell, "Metal1", x1 + 0.08, y1 + 0.16, x1 + 0.92, y2 - 0.16)
    rect(cell, "Metal1", x2 - 0.92, y1 + 0.16, x2 - 0.08, y2 - 0.16)


class Routes:
    """Metal2 tracks per (net, y) and Metal3 columns per net."""

    def __init__(self, cell, x):
        self.cell = cell
        self.columns = {net: round(x + 0.2 + COLUMN * i, 3) for i, net in enumerate(COLUMNS)}
        self.tracks = {}
        self.spans = {net: [] for net in COLUMNS}

    def drop(self, net, x, start, y):
        """A Metal1 stub from a terminal at start to the net's track at y."""
        stub(self.cell, x, min(start, y), max(start, y))
        via1(self.cell, x, y)
        self.tracks.setdefault((net, round(y, 3)), []).append(x)

    def link(self, net, x, y, top="Metal1"):
        """A Metal2 run from a via stack at (x, y) to the net's column."""
        if top == "Metal1":
            via1(self.cell, x, y)
        else:
            via(self.cell, x, y, "Metal2", top)
        self.tracks.setdefault((net, round(y, 3)), []).append(x)

    def finish(self):
        for (net, y), xs in self.tracks.items():
            if net in self.columns:
                xs = xs + [self.columns[net]]
                via(self.cell, self.columns[net], y, "Metal2", "Metal3")
                self.spans[net].append(y)
            if max(xs) > min(xs):
                wire(self.cell, "Metal2", [(min(xs), y), (max(xs), y)], 0.4)
        for net, ys in self.spans.items():
            if len(ys) > 1:
                x = self.columns[net]
                wire(self.cell, "Metal3", [(x, min(ys)), (x, max(ys))], 0.4)


def draw(layout):
    cell = layout.create_cell(CELL)

    def nmos(w, l, ng, x, y):
        return place(cell, device(layout, "nmosHV", w=w, l=l, ng=ng), x, y)

    def pmos(w, l, ng, x, y):
        return place(cell, device(layout, "pmosHV", w=w, l=l, ng=ng), x, y)

    # plan the rows and channels
    base = 0.6
    row1 = base + 1.8
    row1_tracks = {net: row1 + 11.0 + TRACK * i
                   for i, net in enumerate(["mira", "mirb", "outlow", "diode", "vbnc", "vbp", "out"])}
    shared = row1 + 16.4
    row2_low = {"folda": shared + 1.6, "fold": shared + 2.4}
    row2 = shared + 3.0
    row2_tracks = {net: row2 + 11.0 + TRACK * i
                   for i, net in enumerate(["sinp", "sinn", "tail", "inp", "inn", "vbn"])}
    top_strip = row2 + 15.6
    cc_y = top_strip + 2.6
    tap_low = top_strip + 3.7
    out_track = tap_low + 1.6
    row_c = tap_low + 2.6
    cd_tracks = {"fold": row_c + 10.6, "vbpc": row_c + 11.4, "diode": row_c + 12.2}
    row_d = row_c + 12.8
    de_tracks = {"folda": row_d + 10.6, "fold": row_d + 11.4}
    row_e = row_d + 12.0
    vbp_track = row_e + 9.0
    tap_high = row_e + 9.8

    # plan the columns
    ring_left = 0.6
    inner = ring_left + 1.8
    cas1_x = inner
    mirror_x = cas1_x + 2.06 + 0.8
    stack_x = mirror_x + 33.82 + 0.8
    ring_right = stack_x + 3.82 + 1.8
    pair_pitch = 3.4
    tail_x = inner + pair_pitch * 10 - 0.72 + 1.0
    res_x = ring_right + 1.4
    res_pitch = 1.5
    pmos_x = 2.0
    pmos_width = 16 * 4.38 + 0.3
    well_left, well_right = pmos_x - 1.4, pmos_x + pmos_width + 1.4
    channel_x = max(res_x + 20 * res_pitch + 0.5, well_right + 1.0)
    r = Routes(cell, channel_x)
    island_x = channel_x + COLUMN * len(COLUMNS) + 1.5
    cap_x = island_x + 1.8
    cap_y = 1.0

    # place the mirror row
    # The four mirror devices share one diffusion, so mira1 and mirb1 need no wire; mncas2 and mnout
    # share their middle outlow column.
    nmos("20u", "0.5u", "2", cas1_x, row1)
    for i in range(4):
        nmos("8u", "8u", "1", mirror_x + 8.38 * i, row1)
    nmos("20u", "0.5u", "2", stack_x, row1)
    nmos("20u", "0.5u", "2", stack_x + 1.76, row1)

    # place the pair and tail
    pattern = "DABBAABBAD"
    for k in range(10):
        nmos("10u", "2u", "1", inner + pair_pitch * k, row2)
    nmos("6u", "4u", "1", tail_x, row2)

    # place the folding cascodes and sources
    pmos("160u", "4u", "16", pmos_x, row_c)
    pmos("160u", "4u", "16", pmos_x, row_d)
    fold1_x = pmos_x + 0.38
    fold2_x = fold1_x + 17.06 + 0.8
    pmos("16u", "8u", "2", fold1_x, row_e)
    pmos("16u", "8u", "2", fold2_x, row_e)

    # place the resistor segments
    for i in range(20):
        place(cell, device(layout, "rppd", w="1u", l="35u"), res_x + res_pitch * i, base + 0.8)

    # fill the gaps between segments
    # Cover the gaps with pSD, EXTBlock and SalBlock, since the 0.5 um gaps are below their spacing rules.
    res_right = res_x + res_pitch * 19 + 1.0
    rect(cell, "pSD", res_x - 0.18, base + 0.8 - 0.61, res_right + 0.18, base + 0.8 + 35.61)
    local_rect(cell, "EXTBlock", res_x - 0.2, base + 0.8 - 0.61, res_right + 0.2, base + 0.8 + 35.61)
    local_rect(cell, "SalBlock", res_x - 0.2, base + 0.8, res_right + 0.2, base + 0.8 + 35)

    # draw the rings and wells
    ring(cell, ring_left, base, ring_right, shared + 1)
    ring(cell, ring_left, shared, ring_right, top_strip + 1)
    local_rect(cell, "ThickGateOx", ring_left - 0.4, base - 0.4, ring_right + 0.4, top_strip + 1.4)
    strip(cell, "ntap1", pmos_x - 0.4, tap_low, pmos_x + pmos_width + 0.4, tap_low + 1)
    strip(cell, "ntap1", pmos_x - 0.4, tap_high, pmos_x + pmos_width + 0.4, tap_high + 1)
    rect(cell, "NWell", well_left, tap_low - 0.8, well_right, tap_high + 1.8)
    local_rect(cell, "ThickGateOx", well_left, tap_low - 0.8, well_right, tap_high + 1.8)

    # route the mirror row
    vss_low = base + 0.5
    for x, net in zip([0.15, 1.03, 1.91], ["mira", "diode", "mira"]):
        r.drop(net, cas1_x + x, row1 + 10, row1_tracks[net])
    for i in range(2):
        r.drop("vbnc", *gate(cell, cas1_x + 0.34 + 0.88 * i, cas1_x + 0.84 + 0.88 * i, row1 + 10), row1_tracks["vbnc"])
    for i, net in enumerate(["mira", None, "vssa", None, "mirb"]):
        x = mirror_x + 0.15 + 8.38 * i
        if net == "vssa":
            stub(cell, x, vss_low, row1)
        elif net:
            r.drop(net, x, row1 + 8, row1_tracks[net])
    for i in range(4):
        x1 = mirror_x + 0.34 + 8.38 * i
        r.drop("diode", *gate(cell, x1, x1 + 8, row1 + 8), row1_tracks["diode"])
    for i, net in enumerate(["outlow", "mirb", "outlow", "out", "outlow"]):
        r.drop(net, stack_x + 0.15 + 0.88 * i, row1 + 10, row1_tracks[net])
    for i, net in enumerate(["vbnc", "vbnc", "vbp", "vbp"]):
        x1 = stack_x + 0.34 + 0.88 * i
        r.drop(net, *gate(cell, x1, x1 + 0.5, row1 + 10), row1_tracks[net])

    # route the pair row
    vss_mid = shared + 0.5
    for k, kind in enumerate(pattern):
        x = inner + pair_pitch * k
        gate_x, gate_y = gate(cell, x + 0.34, x + 2.34, row2 + 10)
        if kind == "D":
            stub(cell, x + 0.15, vss_mid, gate_y + 0.08)
            rect(cell, "Metal1", x + 0.07, gate_y - 0.08, gate_x, gate_y + 0.08)
            stub(cell, x + 2.53, vss_mid, row2)
            continue
        source, drain, signal = ("sinp", "folda", "inp") if kind == "A" else ("sinn", "fold", "inn")
        r.drop(source, x + 0.15, row2 + 10, row2_tracks[source])
        r.drop(drain, x + 2.53, row2, row2_low[drain])
        r.drop(signal, gate_x, gate_y, row2_tracks[signal])
    r.drop("tail", tail_x + 0.15, row2 + 6, row2_tracks["tail"])
    stub(cell, tail_x + 4.53, vss_mid, row2)
    tail_gate = gate(cell, tail_x + 0.34, tail_x + 4.34, row2 + 6)
    stub(cell, tail_gate[0], tail_gate[1], row2_tracks["vbn"])

    # tie the tail gate to vbn
    r.link("vbn", tail_gate[0], row2_tracks["vbn"])

    # join the resistor chains
    res_top = base + 0.8 + 35
    for i in range(20):
        x = res_x + res_pitch * i
        if i % 2 == 0:
            rect(cell, "Metal1", x + 0.02, base + 0.8 - 0.43, x + res_pitch + 0.98, base + 0.8 - 0.13)
        elif i < 19:
            rect(cell, "Metal1", x + 0.02, res_top + 0.13, x + res_pitch + 0.98, res_top + 0.43)
    r.drop("sinp", res_x + 0.5, res_top + 0.28, row2_tracks["sinp"])
    r.drop("tail", res_x + res_pitch * 9.5 + 0.5, res_top + 0.28, row2_tracks["tail"])
    r.drop("sinn", res_x + res_pitch * 19 + 0.5, res_top + 0.28, row2_tracks["sinn"])

    # route the cascode rows
    # Both rows share their gate columns, so one stub carries vbpc across the channel between them.
    for i in range(17):
        x = pmos_x + 0.15 + 4.38 * i
        if i % 2 == 0:
            r.drop("fold", x, row_c + 10, cd_tracks["fold"])
            r.drop("folda", x, row_d + 10, de_tracks["folda"])
        else:
            r.drop("out", x, row_c, out_track)
            r.drop("diode", x, row_d, cd_tracks["diode"])
    for i in range(16):
        x1 = pmos_x + 0.34 + 4.38 * i
        gate(cell, x1, x1 + 4, row_c + 10)
        r.drop("vbpc", *gate(cell, x1, x1 + 4, row_d, up=False), cd_tracks["vbpc"])
        stub(cell, x1 + 2, row_c + 10.45, cd_tracks["vbpc"])

    # route the folding sources
    for x0, net in [(fold1_x, "folda"), (fold2_x, "fold")]:
        for i in (0, 2):
            stub(cell, x0 + 0.15 + 8.38 * i, row_e + 8, tap_high + 0.5)
        r.drop(net, x0 + 8.53, row_e, de_tracks[net])
        for i in range(2):
            x1 = x0 + 0.34 + 8.38 * i
            r.drop("vbp", *gate(cell, x1, x1 + 8, row_e + 8), vbp_track)

    # tie the supplies
    r.link("vssa", ring_right - 0.5, vss_low)
    r.link("vdda", pmos_x + pmos_width, tap_low + 0.5)
    r.link("vdda", pmos_x + pmos_width, tap_high + 0.5)

    # place the capacitor
    # The top plate comes down through TopVia1 onto a Metal5 island beside the plate.
    place(cell, device(layout, "cmim", w="57.7u", l="57.7u"), cap_x, cap_y)
    rect(cell, "Metal5", island_x - 0.31, cc_y - 0.31, island_x + 0.31, cc_y + 0.31)
    rect(cell, "TopVia1", island_x - 0.21, cc_y - 0.21, island_x + 0.21, cc_y + 0.21)
    rect(cell, "TopMetal1", island_x - 0.82, cc_y - 0.82, cap_x + 2.0, cc_y + 0.82)

    # tie the top plate to fold
    r.link("fold", island_x, cc_y, "Metal5")

    # draw the pins
    pins = {}
    for k, net in enumerate(PINS):
        x = cap_x + 1.0 + 4.0 * k
        if net == "res":
            top = 3.0
            via(cell, x + 0.5, top, "Metal3", "Metal5")
        else:
            top = 2.0 + TRACK * k
            r.link(net, x + 0.5, top, "Metal3")
        rect(cell, "Metal3", x, 0, x + 1.0, top + 0.2)
        pins[net] = db.DBox(x, 0, x + 1.0, 2.0)
    r.finish()

    # move the origin to the corner
    box = cell.dbbox()
    if box.left != 0 or box.bottom != 0:
        shift = db.DTrans(-box.left, -box.bottom)
        cell.transform(shift)
        pins = {net: pin.transformed(shift) for net, pin in pins.items()}
    return cell, pins


def main():
    layout = kit.new_layout()
    print(f"ota: drawing {CELL}")
    cell, pins = draw(layout)
    top = layout.create_cell(CELL + "_top")
    kit.place(top, cell, 0, 0)
    for net, box in pins.items():
        rect(top, "Metal3", box.left, box.bottom, box.right, box.top)
        kit.label(top, "Metal3", net, box.left, box.bottom, box.right, box.top)
    folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "ota")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, CELL + ".gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"ota: wrote {path}")
    print(f"ota: {CELL} is {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
