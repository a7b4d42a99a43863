"""Kit cells and drawing primitives for the Amris layout"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.tl as tl

# load the kit's PCells into plain klayout.db
# The kit's library logs through pya.Logger when psutil is missing, and klayout.db has none.
if not hasattr(db, "Logger"):
    db.Logger = tl.Logger
_KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_KIT_PYTHON, os.path.join(_KIT_PYTHON, "pycell4klayout-api", "source", "python")]
sys.modules.setdefault("pya", db)

# The kit's library writes its preprocessed modules to fixed names in the temp folder and deletes them,
# so two layout builds at once (the fault builds run side by side) remove each other's files. Give each
# process its own temp folder while the library loads.
with tempfile.TemporaryDirectory(prefix="amris_pcells_") as _folder:
    _shared, tempfile.tempdir = tempfile.tempdir, _folder
    try:
        import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
    finally:
        tempfile.tempdir = _shared

from layers import LAYERS, PIN_DATATYPE, TEXT_DATATYPE  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
VIA_UM = 0.19
PAD_UM = 0.4
POLY_CONTACT_UM = 0.16


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def device(layout, name, **params):
    """A kit PCell variant, parameters as strings such as '3u'."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(cell, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um."""
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(db.DCellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def wire(cell, name, points, width):
    """A Manhattan path through points (um), square ends that reach each end point by width/2."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A stack of vias centred on (x, y) from metal bottom up to metal top, with square pads."""
    low, high = METALS.index(bottom), METALS.index(top)
    pitch = VIA_UM + 0.22
    half_x = (columns - 1) * pitch / 2
    half_y = (rows - 1) * pitch / 2
    pad = PAD_UM / 2
    for level in range(low, high + 1):
        rect(cell, METALS[level], x - half_x - pad, y - half_y - pad, x + half_x + pad, y + half_y + pad)
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx = x - half_x + column * pitch
                cy = y - half_y + row * pitch
                rect(cell, VIAS[level], cx - VIA_UM / 2, cy - VIA_UM / 2, cx + VIA_UM / 2, cy + VIA_UM / 2)


def poly_contact(cell, x, y):
    """A gate contact centred on (x, y): poly pad, contact and Metal1 pad.

    The pad must lie at least 0.14 um from any active area (Cnt.e).
    """
    half = POLY_CONTACT_UM / 2
    rect(cell, "GatPoly", x - half - 0.07, y - half - 0.07, x + half + 0.07, y + half + 0.07)
    rect(cell, "Cont", x - half, y - half, x + half, y + half)
    rect(cell, "Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def label(cell, metal, net, x1, y1, x2, y2):
    """A port: pin shape and text on metal, over drawn metal of that net."""
    layout = cell.layout()
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
