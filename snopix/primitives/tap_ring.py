"""Substrate and well tie rings at the cell boundary, alone or around another primitive."""

from dataclasses import dataclass

import klayout.db as kdb

from ..devices import pad_size
from ..route import LayoutError, contact, grid_x, grid_y, half, rule, snap_up, via, wire
from .common import Built
from .rows import margin

SUPPLY = {"ptap": "VSS", "ntap": "VDD"}


@dataclass
class Band:
    """One tie ring: its kind and the distances of its layers from the cell boundary."""

    kind: str
    activ: tuple
    metal: tuple
    implant: tuple

    @property
    def supply(self):
        return SUPPLY[self.kind]


def metal_band(activ, outermost):
    """Metal1 of a ring: over its contacts and over the grid row nearest them, where its
    pin sits; the outermost ring's Metal1 runs to the boundary so that abutted rings merge."""
    centre = half(activ[0] + activ[1])
    row = round(centre / grid_y()) * grid_y()
    low = min(centre - half(rule("Cnt_a")), row - half(rule("M1_a")))
    high = max(centre + half(rule("Cnt_a")), row + half(rule("M1_a")))
    return (0 if outermost else low, high)


def bands(kind):
    """The tie rings of a guard-ring kind, outermost first, in nm from the boundary."""
    pad = pad_size()
    edge = margin()
    ptap_activ = (edge, edge + pad)
    ptap = Band("ptap", ptap_activ, metal_band(ptap_activ, True), (0, ptap_activ[1] + rule("pSD_c1")))
    if kind == "ptap":
        return [ptap]
    if kind == "ntap":
        activ = (rule("NW_e"), rule("NW_e") + pad)
        return [Band("ntap", activ, metal_band(activ, True), (0, activ[1] + rule("NW_e")))]
    if kind == "double":
        well = ptap_activ[1] + rule("NW_f")
        activ = (well + rule("NW_e"), well + rule("NW_e") + pad)
        return [ptap, Band("ntap", activ, metal_band(activ, False), (well, activ[1] + rule("NW_e")))]
    raise LayoutError(f"'{kind}' is not a ring kind", key="guard_ring")


def clearance(kind):
    """Distance from the boundary to the edge of a wrapped cell, kept by its wells, Activ and rails."""
    inner = bands(kind)[-1]
    if inner.kind == "ptap":
        # the wrapped cell's n-well and rails reach its edge
        return max(inner.activ[1] + rule("NW_f"), inner.metal[1] + rule("M1_b"))
    # the wrapped cell's NMOS and substrate tie keep their rules to the ring's n-well
    return max(inner.implant[1] + rule("NW_d") - margin(), inner.metal[1] + rule("M1_b"))


def offset(kind):
    """Grid-aligned offset of a wrapped cell, so that its pins stay on the routing grid."""
    distance = clearance(kind)
    return snap_up(distance, grid_x()), snap_up(distance, grid_y())


def loop(canvas, layer, width, height, inner, outer):
    """A closed band between two distances from the boundary."""
    thickness = outer - inner
    canvas.box(layer, inner, inner, width - inner, inner + thickness)
    canvas.box(layer, inner, height - outer, width - inner, height - inner)
    canvas.box(layer, inner, inner, inner + thickness, height - inner)
    canvas.box(layer, width - outer, inner, width - inner, height - inner)


def contact_loop(canvas, width, height, activ):
    """Contacts along the centre line of a ring's Activ, evenly spread on each side."""
    centre = half(activ[0] + activ[1])
    pitch = rule("Cnt_a") + rule("Cnt_b")
    for length, place in ((width, "x"), (height, "y")):
        start, stop = centre + pitch, length - centre - pitch
        if stop < start:
            continue
        count = (stop - start) // pitch + 1
        first = half(start + stop) - half((count - 1) * pitch)
        for k in range(count):
            along = first + k * pitch
            if place == "x":
                contact(canvas, along, centre)
                contact(canvas, along, height - centre)
            else:
                contact(canvas, centre, along)
                contact(canvas, width - centre, along)
    for x in (centre, width - centre):
        for y in (centre, height - centre):
            contact(canvas, x, y)


def draw_ring(canvas, kind, width, height):
    """Draw the rings of a guard-ring kind at the boundary of a width x height cell,
    with one supply pin on the bottom side of each ring."""
    for band in bands(kind):
        loop(canvas, "Activ", width, height, *band.activ)
        loop(canvas, "Metal1", width, height, *band.metal)
        loop(canvas, "pSD" if band.kind == "ptap" else "NWell", width, height, *band.implant)
        contact_loop(canvas, width, height, band.activ)
        row = snap_up(band.metal[0] + half(rule("M1_a")), grid_y())
        if row + half(rule("M1_a")) > band.metal[1]:
            raise LayoutError(f"the {band.kind} ring has no Metal1 on a grid row for its pin")
        canvas.pin(band.supply, "Metal1", pin_column(width), row)
    return bands(kind)


def pin_column(width):
    return snap_up(half(width) - half(grid_x()), grid_x())


def layout(canvas, pitch, kind, inner):
    width, height = pitch
    need = 2 * clearance(kind)
    for side, size, room in (("width", inner[0], width), ("height", inner[1], height)):
        short = size + need - room
        if short > 0:
            raise LayoutError(f"the pitch {side} is {short / 1000:g} um short of the ring around the inner size")
    rings = draw_ring(canvas, kind, width, height)
    return Built(width, height, [band.supply for band in rings])


def wrap(canvas, core, kind, pitch, core_rows):
    """Place a drawn core cell inside rings at the boundary, join its rails to the rings,
    and bridge its n-well to an n-well ring."""
    width, height = pitch
    dx, dy = offset(kind)
    rings = draw_ring(canvas, kind, width, height)
    canvas.cell.insert(kdb.CellInstArray(core.cell.cell_index(), kdb.Trans(dx, dy)))
    core_width, core_height = core_rows.width, core_rows.height

    for band in rings:
        x = pin_column(width)
        if band.kind == "ptap":
            # VSS rail of the core down to the ring, in Metal2 where an n-tap ring lies between
            ring_y = half(band.metal[0] + band.metal[1])
            rail_y = dy + half(core_rows.vss_top)
            if len(rings) == 1:
                wire(canvas, "Metal1", x, ring_y, x, rail_y)
            else:
                via(canvas, "Metal1", x, ring_y, horizontal=True)
                via(canvas, "Metal1", x, rail_y, horizontal=True)
                wire(canvas, "Metal2", x, ring_y, x, rail_y)
        else:
            # VDD rail of the core up to the ring's top side
            ring_y = height - half(band.metal[0] + band.metal[1])
            rail_y = dy + half(core_rows.vdd_bottom + core_height)
            wire(canvas, "Metal1", x, rail_y, x, ring_y)
            # n-well of the core joined to the ring's n-well over the core's well rows
            well = band.implant[1]
            canvas.box("NWell", well, dy + core_rows.nwell_bottom, dx, height - well)
            canvas.box("NWell", dx + core_width, dy + core_rows.nwell_bottom, width - well, height - well)
            canvas.box("NWell", dx, dy + core_height, dx + core_width, height - well)

    for net, places in core.pins.items():
        metal, x, y = places[0]
        canvas.pin(net, metal, x + dx, y + dy)
    return rings
