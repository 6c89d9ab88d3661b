# npn13G2 PCell to GDS

import os
import sys


def fail(message):
    sys.stderr.write(f"npn13g2.py: {message}\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        fail("usage: npn13g2.py OUTPUT.gds CELL")
    output, name = sys.argv[1:]

    # load the kit's PCell library SG13_dev
    kit = os.environ.get("KLAYOUT_PATH", "")
    library = os.path.join(kit, "python")
    if not os.path.isdir(os.path.join(library, "sg13g2_pycell_lib")):
        fail(f"no sg13g2_pycell_lib under KLAYOUT_PATH '{kit}'")
    sys.path.append(library)
    sys.path.append(os.path.join(library, "pycell4klayout-api", "source", "python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    # draw the kit's default device
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
    if device is None:
        fail("the SG13_dev library has no npn13G2 PCell")
    emitter = layout.find_layer(33, 0)
    if emitter is None or device.bbox_per_layer(emitter).empty():
        fail("the npn13G2 PCell drew no emitter window")

    # copy it into a plain cell, so the GDS holds no library reference
    # Timestamps are left out so that a redraw gives the same bytes.
    cell = layout.create_cell(name)
    cell.copy_tree(device)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    layout.write(output, options)
    print(f"npn13g2.py: wrote {name} to {output}")


main()
