# Variants of a kit cell for the originality check tests
"""Write test layouts, made from one kit cell, into a folder.

    make_variants.py KIT_GDS KIT_CELL FOLDER

Each file holds one cell named candidate. Nothing is written in the project.
"""

import os
import sys

import klayout.db as db


def flat_copy(kit, name, target):
    """Copy a kit cell, flattened, into a new layout as candidate."""
    source = kit.cell(name)
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("candidate")
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        region = db.Region(source.begin_shapes_rec(index))
        if not region.is_empty():
            cell.shapes(layout.layer(info)).insert(region)
    return layout, cell


def write(layout, folder, name):
    layout.write(os.path.join(folder, name + ".gds"))
    print(f"make_variants: wrote {name}.gds", flush=True)


def main(kit_path, kit_cell, folder):
    kit = db.Layout()
    kit.read(kit_path)
    os.makedirs(folder, exist_ok=True)

    # Plain copy
    layout, cell = flat_copy(kit, kit_cell, folder)
    write(layout, folder, "copy")

    # Copy turned, mirrored and moved
    layout, cell = flat_copy(kit, kit_cell, folder)
    cell.transform(db.Trans(1, True, 1230, -4560))
    write(layout, folder, "turned")

    # Diffusion one grid step wider
    layout, cell = flat_copy(kit, kit_cell, folder)
    for pair in [(65, 20), (65, 44)]:
        index = layout.find_layer(*pair)
        if index is not None:
            region = db.Region(cell.shapes(index)).sized(5)
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)
    write(layout, folder, "diffusion_grown")

    # Met1 one grid step wider, diffusion and poly equal
    layout, cell = flat_copy(kit, kit_cell, folder)
    index = layout.find_layer(68, 20)
    region = db.Region(cell.shapes(index)).sized(5)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    write(layout, folder, "met1_grown")

    # No compared layer at all
    layout = db.Layout()
    cell = layout.create_cell("candidate")
    cell.shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 460, 2720))
    write(layout, folder, "nwell_only")

    # Not a GDS file
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    print("make_variants: wrote garbled.gds", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:4])
