#!/usr/bin/env python3
"""Amris core layout"""
import argparse
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kit  # noqa: E402
import ota  # noqa: E402
import unit_array  # noqa: E402

ROOT = HERE.parent
GDS = ROOT / "build" / "gds" / "amris_core.gds"

# OTA pin names as the core's nets
OTA_NETS = {"inp": "fb", "inn": "vref", "out": "gate"}
GROUP_NAMES = {"R": "reference", "T": "i10", "O": "i1"}
PORTS = ["vdda", "vssa", "vref", "fb", "res", "i10", "i1", "gate", "vbn", "vbnc", "vbp", "vbpc", "vbpo"]

# channel between the array (below) and the OTA (above), one Metal4 track per net
# bottom to top, so that each net's Metal3 drops cross no other net's
TRACKS = ["vbpo", "i10", "i1", "res", "gate", "vdda", "vssa", "fb", "vref", "vbn", "vbnc", "vbp", "vbpc"]
TRACK_WIDTH_UM = {"vdda": 2.0, "vssa": 2.0}
SIGNAL_WIDTH_UM = 0.8
TRACK_SPACE_UM = 1.0
CHANNEL_MARGIN_UM = 1.5
EDGE_UM = 2.0
OTA_SHIFT_UM = 0.0

# largest distance of a unit group's centroid from the array's centre
CENTROID_LIMIT_UM = 0.05


def track_positions(bottom):
    """Centre line and width of each track, from bottom up."""
    positions = {}
    y = bottom + CHANNEL_MARGIN_UM
    for net in TRACKS:
        width = TRACK_WIDTH_UM.get(net, SIGNAL_WIDTH_UM)
        positions[net] = (y + width / 2, width)
        y += width + TRACK_SPACE_UM
    return positions, y - TRACK_SPACE_UM + CHANNEL_MARGIN_UM


def drops(pins, offset, nets):
    """Metal3 drop of each pin: net, box in core coordinates."""
    result = []
    for pin, box in pins.items():
        net = nets.get(pin, pin)
        result.append((net, box.moved(offset[0], offset[1])))
    return result


def check_crossings(array_drops, ota_drops, tracks):
    """Raise where an array drop and an OTA drop of two nets would touch."""
    for net_a, box_a in array_drops:
        top_a = tracks[net_a][0] + tracks[net_a][1] / 2
        for net_o, box_o in ota_drops:
            if net_a == net_o:
                continue
            bottom_o = tracks[net_o][0] - tracks[net_o][1] / 2
            apart = box_a.left > box_o.right + 0.5 or box_o.left > box_a.right + 0.5
            if not apart and top_a + 0.5 > bottom_o:
                raise RuntimeError(f"drops of {net_a} and {net_o} touch near x = {box_a.center().x:.2f} um")


def draw(layout):
    core = layout.create_cell("amris_core")

    # place the blocks
    array_cell, array_pins = unit_array.draw(layout)
    ota_cell, ota_pins = ota.draw(layout)
    array_box = array_cell.dbbox()
    ota_box = ota_cell.dbbox()
    width = max(array_box.width(), ota_box.width()) + 2 * EDGE_UM
    array_origin = (EDGE_UM + (width - 2 * EDGE_UM - array_box.width()) / 2 - array_box.left, EDGE_UM - array_box.bottom)
    kit.place(core, array_cell, *array_origin)
    array_top = EDGE_UM + array_box.height()
    tracks, channel_top = track_positions(array_top)
    ota_origin = (EDGE_UM + (width - 2 * EDGE_UM - ota_box.width()) / 2 - ota_box.left + OTA_SHIFT_UM,
                  channel_top - ota_box.bottom)
    kit.place(core, ota_cell, *ota_origin)

    # drop each pin to its track
    array_drops = drops(array_pins, array_origin, {})
    ota_drops = drops(ota_pins, ota_origin, OTA_NETS)
    check_crossings(array_drops, ota_drops, tracks)
    reach = {net: [] for net in TRACKS}
    for net, box in array_drops + ota_drops:
        y, track_width = tracks[net]
        x = box.center().x
        kit.rect(core, "Metal3", box.left, min(box.bottom, y), box.right, max(box.top, y))
        columns = max(1, math.floor((box.width() - 0.4) / 0.41) + 1)
        rows = max(1, math.floor((track_width - 0.4) / 0.41) + 1)
        kit.via(core, x, y, "Metal3", "Metal4", columns=min(columns, 4), rows=min(rows, 4))
        reach[net].append(x)

    # run the tracks, ports out to the left edge
    for net, (y, track_width) in tracks.items():
        xs = reach[net]
        if not xs:
            raise RuntimeError(f"net {net} has no pin")
        left = 0.0 if net in PORTS else min(xs) - 0.5
        kit.wire(core, "Metal4", [(left + track_width / 2, y), (max(xs), y)], track_width)
        if net in PORTS:
            kit.label(core, "Metal4", net, 0.0, y - track_width / 2, 1.0, y + track_width / 2)

    offsets = {GROUP_NAMES[group]: distance for group, distance in unit_array.centroid_offsets().items()}
    return core, offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Amris core.")
    parser.add_argument("--out", type=Path, default=GDS)
    parser.add_argument("--check", action="store_true", help="check the centroids only, write nothing")
    args = parser.parse_args(argv)

    layout = kit.new_layout()
    core, offsets = draw(layout)
    box = core.dbbox()
    if args.check:
        off = {group: distance for group, distance in offsets.items() if distance > CENTROID_LIMIT_UM}
        for group, distance in offsets.items():
            print(f"{group} centroid {distance:.4f} um from the array's centre, limit {CENTROID_LIMIT_UM} um")
        for group, distance in off.items():
            print(f"centroid off: {group} {distance:.4f} um from the array's centre")
        return 1 if off else 0

    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    print(f"wrote {args.out}")
    print(f"core {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    for group, distance in offsets.items():
        print(f"{group} centroid {distance:.4f} um from the array's centre")
    return 0


if __name__ == "__main__":
    sys.exit(main())
