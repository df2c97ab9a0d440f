"""GDS of a routed DEF with the cells' own GDS in place of their LEF abstracts.

klayout -b -r block/def2gds.py -rd def=DEF -rd map=MAP -rd lefs="TECHLEF LEF..." -rd gds="GDS..." -rd out=GDS
"""

import os
import sys

import pya


def fail(message):
    print(f"def2gds: {message}", file=sys.stderr)
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not value:
        fail(f"-rd {name}=... is missing")
    return value


def main():
    def_path, map_path, out_path = argument("def"), argument("map"), argument("out")
    lef_paths, gds_paths = argument("lefs").split(), argument("gds").split()

    # each cell's own layout, found by the FOREIGN name of its LEF macro
    cells = []
    for path in gds_paths:
        layout = pya.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
        cells.append(layout)

    config = pya.LEFDEFReaderConfiguration()
    config.map_file = os.path.abspath(map_path)
    config.read_lef_with_def = False
    config.lef_files = [os.path.abspath(path) for path in lef_paths]
    config.macro_resolution_mode = 2
    config.macro_layouts = cells
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False

    options = pya.LoadLayoutOptions()
    options.lefdef_config = config
    block = pya.Layout()
    try:
        block.read(def_path, options)
    except RuntimeError as error:
        fail(f"cannot read {def_path}: {error}")

    tops = block.top_cells()
    if len(tops) != 1:
        fail(f"{def_path} gave {len(tops)} top cells")

    # a macro without its layout would be an empty cell in the block
    held = {cell.name for layout in cells for cell in layout.each_cell()}
    for index in tops[0].called_cells():
        cell = block.cell(index)
        if cell.is_empty() and not cell.name.startswith("VIA"):
            fail(f"{cell.name} is empty in the block; no GDS among {sorted(held)} holds it")

    block.write(out_path)
    print(f"def2gds: wrote {out_path} with top cell {tops[0].name}")


main()
