# Variants of kit cells for the originality check tests
"""Write test layouts, made from two kit cells, into a folder.

    make_variants.py KIT_GDS TAP_CELL LOGIC_CELL FOLDER

TAP_CELL is the kit tap, which is symmetric and has no poly and no 65/20 diffusion.
LOGIC_CELL is a kit logic cell with poly and 65/20 diffusion and no mirror symmetry.
Each file holds one cell named candidate, except fine_kit.gds, which holds LOGIC_CELL
under its own name at half the kit's database unit. Nothing is written in the project.
"""

import os
import sys

import klayout.db as db

# Layers compared by check_original.py
COMPARED = {
    "diffusion": [(65, 20), (65, 44)],
    "poly": [(66, 20)],
    "met1": [(68, 20)],
}

# Mirror about the y axis, then move off the origin
MIRROR = db.Trans(db.Trans.M90, 2345, -6785)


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


def write(layout, folder, name, options=None):
    layout.write(os.path.join(folder, name + ".gds"), options or db.SaveLayoutOptions())
    print(f"make_variants: wrote {name}.gds", flush=True)


def replace_layer(layout, cell, pair, change):
    """Replace one layer of a flat cell with a changed copy of itself."""
    index = layout.find_layer(*pair)
    if index is None:
        raise RuntimeError(f"make_variants: the cell has no layer {pair[0]}/{pair[1]}")
    region = change(db.Region(cell.shapes(index)))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def compared_regions(layout, cell):
    result = {}
    for name, pairs in COMPARED.items():
        region = db.Region()
        for pair in pairs:
            index = layout.find_layer(*pair)
            if index is not None:
                region += db.Region(cell.begin_shapes_rec(index))
        result[name] = region.merged()
    return result


def at_origin(shapes):
    """Move the layers so that their common lower left corner is the origin."""
    box = db.Box()
    for region in shapes.values():
        box += region.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    return {name: region.transformed(shift) for name, region in shapes.items()}


def same(first, second):
    return all((first[name] ^ second[name]).is_empty() for name in COMPARED)


def main(kit_path, tap_cell, logic_cell, folder):
    kit = db.Layout()
    kit.read(kit_path)
    os.makedirs(folder, exist_ok=True)
    for name in (tap_cell, logic_cell):
        if kit.cell(name) is None:
            raise RuntimeError(f"make_variants: {kit_path} has no cell {name}")

    # Plain copy
    layout, cell = flat_copy(kit, tap_cell, folder)
    write(layout, folder, "copy")

    # Copy turned, mirrored and moved
    layout, cell = flat_copy(kit, tap_cell, folder)
    cell.transform(db.Trans(1, True, 1230, -4560))
    write(layout, folder, "turned")

    # Diffusion one grid step wider
    layout, cell = flat_copy(kit, tap_cell, folder)
    for pair in [(65, 20), (65, 44)]:
        index = layout.find_layer(*pair)
        if index is not None:
            region = db.Region(cell.shapes(index)).sized(5)
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)
    write(layout, folder, "diffusion_grown")

    # Met1 one grid step wider, diffusion and poly equal
    layout, cell = flat_copy(kit, tap_cell, folder)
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

    # Check the logic cell's layers
    for pair in [(65, 20), (66, 20)]:
        index = kit.find_layer(*pair)
        if index is None or db.Region(kit.cell(logic_cell).begin_shapes_rec(index)).is_empty():
            raise RuntimeError(f"make_variants: {logic_cell} has no {pair[0]}/{pair[1]}")

    # Logic cell mirrored and moved
    layout, cell = flat_copy(kit, logic_cell, folder)
    cell.transform(MIRROR)
    mirrored = compared_regions(layout, cell)

    # Refuse a logic cell that some rotation of its mirror image matches, because the
    # mirrored case would then pass with the four unmirrored orientations alone.
    reference = at_origin(compared_regions(kit, kit.cell(logic_cell)))
    for rotation in range(4):
        turn = db.Trans(rotation, False, 0, 0)
        turned = at_origin({name: region.transformed(turn) for name, region in mirrored.items()})
        if same(turned, reference):
            raise RuntimeError(
                f"make_variants: {logic_cell} mirrored and turned by {90 * rotation} degrees "
                "equals itself; choose a cell with no mirror symmetry"
            )
    write(layout, folder, "mirrored")
    print(f"make_variants: no rotation of mirrored.gds matches {logic_cell}", flush=True)

    # Poly one grid step wider, diffusion and met1 equal
    layout, cell = flat_copy(kit, logic_cell, folder)
    replace_layer(layout, cell, (66, 20), lambda region: region.sized(5))
    write(layout, folder, "poly_grown")

    # 65/20 diffusion one grid step wider, poly and met1 equal
    layout, cell = flat_copy(kit, logic_cell, folder)
    replace_layer(layout, cell, (65, 20), lambda region: region.sized(5))
    write(layout, folder, "diff_grown")

    # Poly alone moved one grid step right
    layout, cell = flat_copy(kit, logic_cell, folder)
    replace_layer(layout, cell, (66, 20), lambda region: region.moved(5, 0))
    write(layout, folder, "poly_moved")

    # Kit file at half the database unit, same geometry
    layout, cell = flat_copy(kit, logic_cell, folder)
    cell.name = logic_cell
    options = db.SaveLayoutOptions()
    options.dbu = kit.dbu / 2
    write(layout, folder, "fine_kit", options)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: make_variants.py KIT_GDS TAP_CELL LOGIC_CELL FOLDER")
    main(*sys.argv[1:5])
