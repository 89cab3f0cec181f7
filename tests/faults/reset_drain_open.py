"""Deliberate test bug: removes the via between the VR pin and M1A's drain contact in a built
pixel GDS, which leaves the reset switch's drain open. LVS must see it."""

import sys

import klayout.db as kdb

from snopix import tech


def main(path):
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    pins = [text for text in kdb.Texts(top.shapes(layout.find_layer(*tech.layer("Metal2.pin")))).each()
            if text.string == "VR"]
    if len(pins) != 1:
        sys.exit(f"{path}: {len(pins)} VR pins on Metal2, not one")
    point = pins[0].position()
    vias = top.shapes(layout.find_layer(*tech.layer("Via1")))
    hits = [shape for shape in vias.each() if shape.bbox().contains(point)]
    if not hits:
        sys.exit(f"{path}: no Via1 under the VR pin at ({point.x}, {point.y})")
    for shape in hits:
        vias.erase(shape)
    layout.write(path)
    print(f"removed {len(hits)} Via1 under VR in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
