# abtrack_hd block stream

# Reads the routed DEF with the technology and cell LEF, puts each cell's
# GDS in place of its LEF abstract, and writes the block's GDS.
#   python3 block/stream.py DEF MAP OUT --lef LEF... --gds GDS...

import argparse
import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    print("stream: cannot import the klayout module", file=sys.stderr)
    sys.exit(2)


def fail(message):
    print(f"stream: {message}", file=sys.stderr)
    sys.exit(1)


def masters(path):
    """Return the cell names that the DEF's COMPONENTS section places."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if match is None:
        fail(f"no COMPONENTS section in {path}")
    names = re.findall(r"^\s*-\s+\S+\s+(\S+)", match.group(2), re.M)
    if len(names) != int(match.group(1)):
        fail(f"{path} lists {match.group(1)} components and places {len(names)}")
    return set(names)


def main():
    parser = argparse.ArgumentParser(description="Write a routed block's GDS")
    parser.add_argument("def_file")
    parser.add_argument("map_file")
    parser.add_argument("out")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args()

    # Read the cells' GDS first, so that the DEF reader finds them
    print(f"stream: reading {len(arguments.gds)} cell layouts")
    layout = db.Layout()
    for path in arguments.gds:
        try:
            layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
    cells = {cell.name for cell in layout.each_cell()}

    # Read the DEF with its LEF, taking cell contents from the GDS already read
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # Give the reader absolute paths, which it otherwise takes from the DEF's folder
    config.map_file = os.path.abspath(arguments.map_file)
    config.lef_files = [os.path.abspath(path) for path in arguments.lef]
    config.read_lef_with_def = False
    config.create_other_layers = False
    config.macro_resolution_mode = 2
    options.lefdef_config = config
    print(f"stream: reading {arguments.def_file}", flush=True)
    try:
        layout.read(arguments.def_file, options)
    except RuntimeError as error:
        fail(f"cannot read {arguments.def_file}: {error}")

    # Check the top cell and that every instance has its layout
    top = layout.cell(arguments.top)
    if top is None:
        fail(f"no cell {arguments.top} in {arguments.def_file}")
    used = masters(arguments.def_file)
    missing = sorted(name for name in used if name not in cells)
    if missing:
        fail(f"no GDS for {', '.join(missing)}")
    empty = sorted(name for name in used if layout.cell(name).bbox().empty())
    if empty:
        fail(f"empty layout for {', '.join(empty)}")

    # Drop the kit's cells that the block does not use
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()

    layout.write(arguments.out)
    print(f"stream: wrote {arguments.out} with {len(used)} kinds of cell")


main()
