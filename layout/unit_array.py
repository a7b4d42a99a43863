"""Amris unit array and cascodes"""
from pathlib import Path

import kit

# R reference, T I10, O I1, D dummy; every column holds one R and one T
PATTERN = [
    "DRTRTRTRTRTOTRTRTRTRTRD",
    "DTRTRTRTRTRORTRTRTRTRTD",
]

GROUPS = {"R": "tap", "T": "tap10", "O": "tap1"}
CASCODES = [("tap", "res", 10), ("tap10", "i10", 10), ("tap1", "i1", 1)]
PIN_ORDER = ["vdda", "gate", "vbpo", "res", "i10", "i1"]
THICK_OXIDE = (44, 0)

# unit of two 3u/7u devices on one shared middle diffusion, width along x
UNIT_W = 3.0
DEVICE_L = 7.68
SHARE = 7.38
UNIT_H = SHARE + DEVICE_L
PITCH = 4.0
BAR = 0.15

# cascode fingers
FINGER_W = 2.0
FINGER_PITCH = 1.38
CASCODE_GAP = 4.5
CASCODE_PITCH = 5.0

# The gate strip sits 0.18 um off the active and its contact 0.25 um, for Cnt.e and Gat.d.
STRIP = (-0.58, -0.18)
GATE_X = -0.43

# frame
RING = 1.0
EDGE = 0.24
INSET = 0.08
MARGIN = 1.4
X0 = EDGE + RING + MARGIN
Y0 = EDGE + RING + 1.0
CHANNEL = 2.4
TRACKS = {"tap": 0.5, "tap10": 1.2, "tap1": 1.9}
BUS = 0.3
PIN_W = 1.2
PIN_H = 2.5


def row_y(row):
    return Y0 + row * (UNIT_H + CHANNEL)


def unit_places():
    """Letter, row and lower-left corner of each unit's active."""
    return [(letter, row, X0 + column * PITCH, row_y(row))
            for row, text in enumerate(PATTERN) for column, letter in enumerate(text)]


def centroid_offsets():
    """Distance (um) of each group's centroid from the centre of the array."""
    centres = [(letter, x + UNIT_W / 2, y + UNIT_H / 2) for letter, _, x, y in unit_places()]
    xs = [x for _, x, _ in centres]
    ys = [y for _, _, y in centres]
    middle_x, middle_y = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    offsets = {}
    for group in "RTO":
        points = [(x, y) for letter, x, y in centres if letter == group]
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        offsets[group] = ((x - middle_x) ** 2 + (y - middle_y) ** 2) ** 0.5
    return offsets


def draw(layout):
    cell = layout.create_cell("amris_array")
    rows = len(PATTERN)
    channel_y = row_y(0) + UNIT_H
    units_right = X0 + (max(map(len, PATTERN)) - 1) * PITCH + UNIT_W
    cascode_x = [units_right + CASCODE_GAP + k * CASCODE_PITCH for k in range(len(CASCODES))]
    width = cascode_x[-1] + FINGER_W + MARGIN + RING + EDGE
    height = row_y(rows - 1) + UNIT_H + 1.0 + RING + EDGE

    # place units from the pattern
    unit = kit.device(layout, "pmosHV", w="3u", l="7u", ng="1")
    gates = []
    for letter, row, x, y in unit_places():
        kit.place(cell, unit, x + UNIT_W, y, rotation=90)
        kit.place(cell, unit, x + UNIT_W, y + SHARE, rotation=90)
        kit.rect(cell, "GatPoly", x + STRIP[0], y + 0.34, x + STRIP[1], y + UNIT_H - 0.34)
        gate_y = y + DEVICE_L / 2 if row == 0 else y + UNIT_H - DEVICE_L / 2
        kit.poly_contact(cell, x + GATE_X, gate_y)
        gates.append(gate_y)

    # tie the outer bars of both rows to the ring
    ring_inside = EDGE + RING - INSET
    kit.rect(cell, "Metal1", ring_inside, ring_inside, units_right, row_y(0) + 2 * BAR)
    kit.rect(cell, "Metal1", ring_inside, row_y(rows - 1) + UNIT_H - 2 * BAR, width - ring_inside, height - ring_inside)

    # run a gate bus along each row
    gate_buses = sorted(set(gates))
    for y in gate_buses:
        kit.wire(cell, "Metal2", [(X0 + GATE_X, y), (units_right - UNIT_W + GATE_X, y)], BUS)

    # place cascodes with the source bar last, next to the channel
    variants = {}
    cascode_rows = []
    for (source, drain, fingers), x in zip(CASCODES, cascode_x):
        if fingers not in variants:
            variants[fingers] = kit.device(layout, "pmosHV", w=f"{FINGER_W * fingers:g}u", l="1u", ng=str(fingers))
        length = 0.3 + fingers * FINGER_PITCH
        y = channel_y - length
        kit.place(cell, variants[fingers], x + FINGER_W, y, rotation=90)
        kit.rect(cell, "GatPoly", x + STRIP[0], y + 0.34, x + STRIP[1], y + length - 0.34)
        bars = [y + BAR + k * FINGER_PITCH for k in range(fingers + 1)]
        cascode_rows.append((source, drain, x, bars[::-2], bars[-2::-2]))

    # draw the guard ring
    across = kit.device(layout, "ntap1", w=f"{width - 2 * EDGE:.2f}u", l=f"{RING:g}u")
    upright = kit.device(layout, "ntap1", w=f"{RING:g}u", l=f"{height - 2 * EDGE - 2 * RING:.2f}u")
    kit.place(cell, across, EDGE, EDGE)
    kit.place(cell, across, EDGE, height - EDGE - RING)
    kit.place(cell, upright, EDGE, EDGE + RING)
    kit.place(cell, upright, width - EDGE - RING, EDGE + RING)
    outside, inside = EDGE + INSET, EDGE + RING - INSET
    kit.rect(cell, "Metal1", outside, outside, width - outside, inside)
    kit.rect(cell, "Metal1", outside, height - inside, width - outside, height - outside)
    kit.rect(cell, "Metal1", outside, outside, inside, height - outside)
    kit.rect(cell, "Metal1", width - inside, outside, width - outside, height - outside)

    # fill well, implant and thick oxide
    kit.rect(cell, "NWell", 0, 0, width, height)
    core = kit.rect(cell, "pSD", X0 - 1.0, Y0 - 0.4, cascode_x[-1] + FINGER_W + 0.4, height - EDGE - RING - 0.6)
    cell.shapes(layout.layer(*THICK_OXIDE)).insert(core)

    # route units: dummies to vdda, gates to the buses, drains into the channel
    buses = {net: [] for net in GROUPS.values()}
    for (letter, row, x, y), gate_y in zip(unit_places(), gates):
        bars = [y + BAR, y + SHARE + BAR, y + UNIT_H - BAR]
        source_bar, middle_bar, drain_bar = bars if row == 0 else bars[::-1]
        if letter == "D":
            kit.rect(cell, "Metal1", x - 0.59, min(source_bar, drain_bar), x - 0.27, max(source_bar, drain_bar))
            for bar in (middle_bar, drain_bar):
                kit.rect(cell, "Metal1", x - 0.59, bar - BAR / 2 - 0.005, x + 0.5, bar + BAR / 2 + 0.005)
            continue
        kit.via(cell, x + GATE_X, gate_y, "Metal1", "Metal2")
        net = GROUPS[letter]
        stub_x = x + (0.8 if row == 0 else 2.2)
        track = channel_y + TRACKS[net]
        kit.wire(cell, "Metal1", [(stub_x, drain_bar), (stub_x, track)], BUS)
        kit.via(cell, stub_x, track, "Metal1", "Metal2")
        buses[net].append(stub_x)

    # comb the cascode sources to their tracks and the drains to Metal3
    vbpo_y = channel_y - 0.84
    outputs = {}
    for source, drain, x, source_bars, drain_bars in cascode_rows:
        kit.poly_contact(cell, x + GATE_X, vbpo_y)
        for bar in source_bars:
            kit.via(cell, x + 0.5, bar, "Metal1", "Metal2")
        for bar in drain_bars:
            kit.via(cell, x + 1.5, bar, "Metal1", "Metal2")
        kit.wire(cell, "Metal2", [(x + 0.5, min(source_bars)), (x + 0.5, channel_y + TRACKS[source])], BUS)
        if len(drain_bars) > 1:
            kit.wire(cell, "Metal2", [(x + 1.5, min(drain_bars)), (x + 1.5, max(drain_bars))], BUS)
        kit.via(cell, x + 1.5, max(drain_bars), "Metal2", "Metal3")
        buses[source].append(x + 0.5)
        outputs[drain] = (x + 1.5, max(drain_bars))

    # run the drain buses along the channel
    # Each track stops at its own cascode, so the combs further right cross no other track.
    for net, xs in buses.items():
        y = channel_y + TRACKS[net]
        kit.wire(cell, "Metal2", [(min(xs), y), (max(xs), y)], BUS)

    # join the cascode gates over their last fingers
    vbpo_x = cascode_x[0] - 3.5
    kit.wire(cell, "Metal1", [(vbpo_x, vbpo_y), (cascode_x[-1] + GATE_X, vbpo_y)], BUS)
    kit.via(cell, vbpo_x, vbpo_y, "Metal1", "Metal3")

    # join the gate buses
    gate_x = X0 + PITCH + GATE_X + PITCH / 2
    for y in gate_buses:
        kit.via(cell, gate_x, y, "Metal2", "Metal3")

    # tap vdda from the top ring
    vdda_x = EDGE + RING + 0.5
    kit.via(cell, vdda_x, height - EDGE - RING / 2, "Metal1", "Metal3")

    # bring every net to the top edge
    starts = {"vdda": (vdda_x, height - PIN_H), "gate": (gate_x, gate_buses[0]), "vbpo": (vbpo_x, vbpo_y), **outputs}
    pins = {}
    for net in PIN_ORDER:
        x, y = starts[net]
        kit.rect(cell, "Metal3", x - PIN_W / 2, y - 0.2, x + PIN_W / 2, height)
        pins[net] = kit.db.DBox(x - PIN_W / 2, height - PIN_H, x + PIN_W / 2, height)
    return cell, pins


def main():
    root = Path(__file__).resolve().parent.parent
    folder = root / "build" / "array"
    folder.mkdir(parents=True, exist_ok=True)

    # draw the array
    print("array: drawing amris_array")
    layout = kit.new_layout()
    cell, pins = draw(layout)

    # label the pins in a wrapper
    top = layout.create_cell("amris_array_top")
    top.insert(kit.db.DCellInstArray(cell.cell_index(), kit.db.DTrans()))
    for net, box in pins.items():
        kit.label(top, "Metal3", net, box.left, box.bottom, box.right, box.top)

    # write and report
    path = folder / "amris_array.gds"
    layout.write(str(path))
    box = cell.dbbox()
    print(f"array: wrote {path.relative_to(root)}")
    print(f"array: cell {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    for group, offset in centroid_offsets().items():
        print(f"array: centroid of {group} {offset:.3f} um from the centre")


if __name__ == "__main__":
    main()
