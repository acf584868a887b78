# Resistor blocking layer
#
# Magic writes the kit's rppd without its EXTBlock layer (111/0), so the
# resistor would not extract as a device. Add it over each rppd cell's body.
import sys

import klayout.db as db

EXTBLOCK = (111, 0)
BODY = (128, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    block = layout.layer(*EXTBLOCK)
    body = layout.layer(*BODY)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(body))
        if region.is_empty():
            sys.exit(f"extblock: {cell.name} has no resistor body")
        cell.shapes(block).insert(region.bbox())
        count += 1
    layout.write(path)
    print(f"extblock: {count} rppd cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
