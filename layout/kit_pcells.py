import atexit
import collections
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

# The kit's PyCell library writes each preprocessed module under a fixed name in the temporary
# folder and deletes it after loading, so two runs at once (the planted faults' builds) raced on
# the same file. Each run takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="kite_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYTHON, os.path.join(PYTHON, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)


def resistors(schematic):
    """(name, w, l, b) of each rhigh in the schematic, sizes in um."""
    found = []
    for line in open(schematic):
        match = re.match(r"X(\w+)\s+\w+\s+\w+\s+\w+\s+rhigh\s+(.*)", line.split(";")[0])
        if match:
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", match[2]))
            found.append((match[1], values["w"], values["l"], int(values.get("b", 0))))
    return found


# Magic's own bent rhigh extracts with both ends on one node, and it draws neither EXTBlock
# nor nSD, so every rhigh comes from the kit's PCell. Each cell is turned by 180 degrees so
# that a bent resistor has both contacts on top, with its lower left corner at the origin.
def rhigh(schematic, gds, tcl):
    layout = pya.Layout()
    layout.dbu = 0.001
    pin = layout.layer(8, 2)
    lines = []
    for name, w, l, b in resistors(schematic):
        pcell = layout.create_cell("rhigh", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": b, "ps": "0.18u"})
        box = pcell.dbbox().transformed(pya.DTrans(2, False, 0, 0))
        place = pya.DTrans(2, False, -box.left, -box.bottom)
        cell = layout.create_cell(f"res_{name}")
        cell.insert(pya.DCellInstArray(pcell.cell_index(), place))
        pads = sorted((shape.dbbox().transformed(place).center() for shape in pcell.shapes(pin).each()),
                      key=lambda point: -point.x)  # the PCell's first contact ends up on the right
        size = cell.dbbox()
        lines.append(f"set rcell({name}) {{{size.width():.3f} {size.height():.3f} "
                     + " ".join(f"{point.x:.3f} {point.y:.3f}" for point in pads) + "}")
    layout.write(gds)
    with open(tcl, "w") as out:
        out.write("# written by layout/kit_pcells.py: width height x1 y1 x2 y2 of each rhigh cell\n")
        out.write("\n".join(lines) + "\n")


def mim(gds):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mim_unit")
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": "1.15u", "l": "1.15u"})
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    layout.write(gds)


# violations by rule, exit 1 if there is one
def report(*reports):
    found = collections.Counter()
    for name in reports:
        root = ElementTree.parse(name).getroot()
        found.update(item.findtext("category").strip("'\"") for item in root.iterfind("items/item"))
        print(f"{name}: {len(list(root.iterfind('.//categories/category')))} rules, "
              f"{len(list(root.iterfind('items/item')))} violations")
    for rule, count in sorted(found.items()):
        print(f"  {rule}: {count}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    commands = {"rhigh": rhigh, "mim": mim, "report": report}
    if len(sys.argv) < 2 or sys.argv[1] not in commands:
        sys.exit("usage: kit_pcells.py rhigh SCHEMATIC OUT.gds OUT.tcl | mim OUT.gds | report REPORT.lyrdb ...")
    commands[sys.argv[1]](*sys.argv[2:])
