"""Build of every primitive and block

`python -m ditlay build` writes build/gds/CELL.gds and build/netlist/CELL.spice
for every size of every primitive and block, build/cdl/CELL.cdl for every cell
with a layout, and build/wells/CELL.spice for every cell that holds isolated
wells. A block with no layout yet gets its netlist and well table only. It
prints one line a cell as it goes.
"""

import sys
import time
from pathlib import Path

import hdl21 as h

from . import cdl, wells
from .blocks import attenuator, decoder, trcal_switch
from .primitives import arm, dc_block, guard_ring, ladder, logic, pair, resistor_array, switch_cell

# Primitive modules; each gives the sizes that the build writes as SIZES
PRIMITIVES = (switch_cell, arm, guard_ring, dc_block, resistor_array, pair, ladder, logic)

# Blocks built from the primitives, each with its sizes as SIZES too
BLOCKS = (decoder, attenuator, trcal_switch)


def cells():
    """(module, params) of every cell that the build writes."""
    return [(module, params) for module in PRIMITIVES + BLOCKS for params in module.SIZES]


def write_netlist(module, path):
    """Write an Hdl21 module and its submodules as a SPICE netlist."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        h.netlist(module, handle, fmt="spice")
    return path


def build(root="build"):
    """Write every GDS and netlist under root, one line a cell."""
    root = Path(root)
    for module, params in cells():
        start = time.monotonic()
        written = []

        # A block with no layout yet gives its wells from its arms' layouts
        canvas = None
        if hasattr(module, "layout"):
            canvas = module.layout(params)
            written.append(canvas.write(root / "gds" / f"{params.name}.gds"))
            cell_wells = canvas.wells
        else:
            cell_wells = module.well_list(params)
        netlist = write_netlist(module.netlist(params), root / "netlist" / f"{params.name}.spice")
        written.append(netlist)

        # CDL view for the kit's KLayout LVS, with the taps that the layout placed
        if canvas is not None:
            written.append(cdl.write(netlist, params.name, root / "cdl" / f"{params.name}.cdl",
                                     canvas.taps, canvas.ties, deep=module in BLOCKS))
        if cell_wells:
            written.append(wells.write_table(params.name, cell_wells, root / "wells" / f"{params.name}.spice"))
        files = " ".join(str(path) for path in written)
        print(f"built {params.name}: {files} ({time.monotonic() - start:.1f} s)", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] != ["build"] or len(argv) > 2:
        print("usage: python -m ditlay build [FOLDER]", file=sys.stderr)
        return 2
    build(*argv[1:])
    return 0
