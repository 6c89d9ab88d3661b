# Kit PCell to GDS

import contextlib
import io
import os
import re
import sys


def fail(message):
    sys.stderr.write(f"pcell.py: {message}\n")
    sys.exit(1)


def main():
    if len(sys.argv) < 5:
        fail("usage: pcell.py OUTPUT.gds CELL DEVICE LAYER/DATATYPE [NAME=VALUE ...]")
    output, name, device_name, marker = sys.argv[1:5]

    # read the marker layer and the parameters
    found = re.fullmatch(r"(\d+)/(\d+)", marker)
    if not found:
        fail(f"the marker layer must be LAYER/DATATYPE, got '{marker}'")
    parameters = {}
    for item in sys.argv[5:]:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            fail(f"a parameter must be NAME=VALUE, got '{item}'")
        parameters[key] = value

    # load the kit's PCell library SG13_dev
    kit = os.environ.get("KLAYOUT_PATH", "")
    library = os.path.join(kit, "python")
    if not os.path.isdir(os.path.join(library, "sg13g2_pycell_lib")):
        fail(f"no sg13g2_pycell_lib under KLAYOUT_PATH '{kit}'")
    sys.path.append(library)
    sys.path.append(os.path.join(library, "pycell4klayout-api", "source", "python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    # refuse a parameter the PCell does not declare, since KLayout would drop it
    pcell = db.Library.library_by_name("SG13_dev").layout().pcell_declaration(device_name)
    if pcell is None:
        fail(f"the SG13_dev library has no {device_name} PCell")
    declared = {parameter.name for parameter in pcell.get_parameters()}
    for key in parameters:
        if key not in declared:
            fail(f"the {device_name} PCell has no parameter '{key}'")

    # draw the device and check that it holds its marker layer
    # A kit PCell prints a complaint about a bad parameter and draws anyway, so
    # anything it prints is an error.
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        device = layout.create_cell(device_name, "SG13_dev", parameters)
    if printed.getvalue().strip():
        # it rings the terminal bell before its message
        lines = [line.strip().strip("\a") for line in printed.getvalue().splitlines()]
        complaint = next((line for line in lines if line), repr(printed.getvalue()))
        fail(f"the {device_name} PCell printed '{complaint}'")
    if device is None:
        fail(f"KLayout could not draw the {device_name} PCell")
    layer = layout.find_layer(int(found.group(1)), int(found.group(2)))
    if layer is None or device.bbox_per_layer(layer).empty():
        fail(f"the {device_name} PCell drew nothing on its marker layer {marker}")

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
    print(f"pcell.py: wrote {name} to {output}")


main()
