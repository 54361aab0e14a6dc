# Originality check for cells with no device
"""Compare one cell with every cell of a kit library in diffusion, poly and met1.

The cell is a copy of a kit cell when all three layers are equal after the cell is
turned into one of the eight orientations and moved so that the lower left corner of
the three layers together meets the kit cell's. The check exits 1 on a copy and 2
when it cannot run.

    check_original.py LAYOUT CELL KIT_GDS [KIT_GDS ...]

LAYOUT is a GDS file or a Magic .mag file, which Magic writes to GDS first.
"""

import os
import subprocess
import sys
import tempfile

# Exit 2 without the klayout module, where Python's own exit status would be 1
try:
    import klayout.db as db
except ImportError as error:
    print(f"check_original: ERROR cannot import the klayout module: {error}", file=sys.stderr)
    sys.exit(2)

# Layers compared, as in the kit's GDS
LAYERS = {
    "diffusion": [(65, 20), (65, 44)],
    "poly": [(66, 20)],
    "met1": [(68, 20)],
}

ORIENTATIONS = [
    db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)
]


class CheckError(Exception):
    pass


def write_gds(mag_path, work):
    """Write a Magic cell to GDS with the kit's Magic technology."""
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")
    if not os.environ.get("PDK_ROOT") or not os.path.isfile(rcfile):
        raise CheckError("PDK_ROOT is not set or has no sky130A magicrc")
    cell = os.path.basename(mag_path)[: -len(".mag")]
    gds = os.path.join(work, cell + ".gds")
    script = os.path.join(work, "gds.tcl")
    with open(script, "w") as handle:
        handle.write(
            "locking disable\n"
            f"load {{{os.path.abspath(mag_path)[: -len('.mag')]}}}\n"
            f"gds write {{{gds}}}\n"
            "quit -noprompt\n"
        )

    # Give Magic a home of its own, because it crashes where HOME is unset
    home = os.path.join(work, "home")
    os.makedirs(home)
    environment = dict(os.environ, HOME=home)
    try:
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
            cwd=work, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=120,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"magic did not run: {error}")
    if run.returncode != 0 or "Creating new cell" in run.stdout or not os.path.isfile(gds):
        raise CheckError(f"magic wrote no GDS for {mag_path} (exit {run.returncode})")
    return gds


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")
    return layout


def regions(layout, cell):
    """Merged regions of the compared layers, flattened."""
    result = {}
    for name, pairs in LAYERS.items():
        region = db.Region()
        for layer, datatype in pairs:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                region += db.Region(cell.begin_shapes_rec(index))
        result[name] = region.merged()
    return result


def normalised(shapes):
    """Move the layers so that their common lower left corner is the origin."""
    box = db.Box()
    for region in shapes.values():
        box += region.bbox()
    if box.empty():
        return None
    shift = db.Trans(-box.left, -box.bottom)
    return {name: region.transformed(shift) for name, region in shapes.items()}, box.width(), box.height()


def equal(first, second):
    return all((first[name] ^ second[name]).is_empty() for name in LAYERS)


def main(arguments):
    if len(arguments) < 3:
        raise CheckError("usage: check_original.py LAYOUT CELL KIT_GDS [KIT_GDS ...]")
    layout_path, cell_name, kit_paths = arguments[0], arguments[1], arguments[2:]

    with tempfile.TemporaryDirectory(prefix="check_original.") as work:

        # Read the cell
        if layout_path.endswith(".mag"):
            if not os.path.isfile(layout_path):
                raise CheckError(f"no such file: {layout_path}")
            layout_path = write_gds(layout_path, work)
        layout = read_layout(layout_path)
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{layout_path} has no cell {cell_name}")
        scale = layout.dbu
        own = regions(layout, cell)
        if all(region.is_empty() for region in own.values()):
            raise CheckError(f"{cell_name} has no diffusion, poly or met1")

        # Turn the cell into each orientation
        turned = []
        for orientation in ORIENTATIONS:
            shapes = {name: region.transformed(orientation) for name, region in own.items()}
            turned.append(normalised(shapes))

        # Compare with every kit cell
        compared = 0
        copies = []
        for kit_path in kit_paths:
            kit = read_layout(kit_path)
            if abs(kit.dbu - scale) > 1e-12:
                raise CheckError(f"{kit_path} has a database unit of {kit.dbu}, not {scale}")
            print(f"check_original: comparing {cell_name} with {kit_path}", flush=True)
            for kit_cell in kit.each_cell():
                if kit_cell.name == cell_name:
                    continue
                compared += 1
                reference = normalised(regions(kit, kit_cell))
                if reference is None:
                    continue
                for candidate in turned:
                    if candidate[1:] == reference[1:] and equal(candidate[0], reference[0]):
                        copies.append(kit_cell.name)
                        break

    if compared == 0:
        raise CheckError("the kit files hold no cell to compare with")
    if copies:
        print(f"check_original: FAIL {cell_name} equals {', '.join(copies)} in diffusion, poly and met1")
        return 1
    print(f"check_original: PASS {cell_name} differs from all {compared} kit cells")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"check_original: ERROR {error}", file=sys.stderr)
        sys.exit(2)
