# ----------------------------------------------------------------------------
# pcells.py  kit PCells brought into gdstk
# ----------------------------------------------------------------------------

import atexit
import os
import shutil
import sys
import tempfile

import gdstk

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"),
                os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

# The kit's library writes each preprocessed PCell module to a fixed name in
# the temporary folder and deletes it after loading, so two layout builds at
# once (sign-off builds its fault copies side by side) delete each other's
# file. Each process takes a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lyntap_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers the library SG13_dev

# ============================================================================
# Layers (layer, datatype)
# ============================================================================

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2      = (29, 0)
METAL3    = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3      = (49, 0)
METAL4    = (50, 0)
NWELL     = (31, 0)

_made = {}


def device(kind, **params):
    """One variant of a SG13_dev PCell as a gdstk cell, named after its parameters.

    Each variant is built once, in a layout of its own, because the kit's
    PCells must run one at a time.
    """
    name = kind + "".join(f"_{key}{value}" for key, value in sorted(params.items()))
    name = name.replace(".", "p")
    if name in _made:
        return _made[name]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(kind, "SG13_dev", {key: (value if isinstance(value, int) else str(value))
                                                  for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind} with {params}")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcell.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    cells = {item.name: item for item in library.cells}
    top = cells[layout.cell(cell.cell_index()).name]
    for item in library.cells:
        item.name = name if item is top else f"{name}__{item.name}"
    _made[name] = top
    return top


def every_cell(top):
    """The top cell and every cell below it, for a gdstk Library."""
    return [top, *top.dependencies(True)]


def write(top, path):
    """The top cell and every cell below it as a GDS file."""
    library = gdstk.Library()
    library.add(*every_cell(top))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
