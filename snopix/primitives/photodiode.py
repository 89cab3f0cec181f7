"""The photodiode D1 (the kit's dantenna) under a Metal5 shield with one aperture."""

from ..devices import dantenna
from ..route import LayoutError, grid_x, grid_y, half, rule, upper, via_stack, wire
from .common import Built
from .tap_ring import bands, draw_ring, pin_column

PORTS = ["PD", "VSS"]
TRANSPARENT = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def shield_inset():
    """Each cell's shield is its own plate, a full Metal5 spacing from its neighbours' plates."""
    return rule("Mn_b")


def diode_clearance(kind):
    """Distance from the boundary that the diode's n+ Activ keeps from the rings."""
    inner = bands(kind)[-1]
    if inner.kind == "ptap":
        return max(inner.activ[1] + rule("Act_b"), inner.implant[1] + rule("pSD_d"))
    return inner.implant[1] + rule("NW_d")


def layout(canvas, description, pitch):
    kind = description.guard_ring
    if kind not in ("ptap", "double"):
        raise LayoutError("the diode's anode is the substrate, so the cell needs a ptap or double ring",
                          key="guard_ring")
    width, height = pitch
    diode_w, diode_l = (int(round(value * 1000)) for value in description.diode)
    aperture_w, aperture_l = (int(round(value * 1000)) for value in description.aperture)
    if aperture_w > diode_w or aperture_l > diode_l:
        raise LayoutError("the aperture is larger than the diode", key="aperture")

    draw_ring(canvas, kind, width, height)

    # diode centred in the cell
    x0 = half(width - diode_w)
    y0 = half(height - diode_l)
    clear = diode_clearance(kind)
    for side, size, room in (("width", diode_w, width), ("height", diode_l, height)):
        short = size + 2 * clear - room
        if short > 0:
            raise LayoutError(f"the pitch {side} is {short / 1000:g} um short of the diode, which keeps "
                              f"{clear / 1000:g} um to the ring")
    activ, metal = dantenna(canvas, x0, y0, diode_w, diode_l, contacts="edge")

    # aperture over the diode's centre
    centre_x, centre_y = half(activ[0] + activ[2]), half(activ[1] + activ[3])
    aperture = (centre_x - half(aperture_w), centre_y - half(aperture_l),
                centre_x + upper(aperture_w), centre_y + upper(aperture_l))
    if aperture[0] < metal[2]:
        raise LayoutError("the aperture reaches over the diode's contact column, whose Metal1 would shade it",
                          key="aperture")

    # cathode pin on a grid column near the contact column, clear of the ring and the aperture
    column = half(metal[0] + metal[2])
    pin_y = round(half(metal[1] + metal[3]) / grid_y()) * grid_y()
    reach = half(rule("M1_a"))
    ring_edge = bands(kind)[-1].metal[1] + rule("M1_b")
    candidates = sorted({column // grid_x() * grid_x(), -(-column // grid_x()) * grid_x()},
                        key=lambda x: abs(x - column))
    fits = [x for x in candidates if x - reach >= ring_edge and max(x, column) + reach <= aperture[0]]
    if not fits:
        raise LayoutError("no grid column for the PD pin between the ring and the aperture")
    pin_x = fits[0]
    if pin_x != column:
        wire(canvas, "Metal1", column, pin_y, pin_x, pin_y)
    canvas.pin("PD", "Metal1", pin_x, pin_y)

    # shield over the whole cell with its one aperture
    inset = shield_inset()
    canvas.box("Metal5", inset, inset, width - inset, aperture[1])
    canvas.box("Metal5", inset, aperture[3], width - inset, height - inset)
    canvas.box("Metal5", inset, aperture[1], aperture[0], aperture[3])
    canvas.box("Metal5", aperture[2], aperture[1], width - inset, aperture[3])

    # shield tied to the ptap ring on the ring's bottom side
    ring = bands(kind)[0]
    stack_y = inset + half(rule("Mn_a") + 2 * rule("Mn_c"))
    stack_x = pin_column(width) + 2 * grid_x()
    if stack_y + half(rule("V1_a")) + rule("V1_c") > ring.metal[1]:
        raise LayoutError("the shield's via stack does not fit on the ring's Metal1")
    via_stack(canvas, "Metal1", "Metal5", stack_x, stack_y)

    # nothing in the light path, and no fill there at tape-out
    for layer in ["NoMetFiller"] + [metal_name + ".nofill" for metal_name in TRANSPARENT]:
        canvas.box(layer, *aperture)
    # a double ring adds the n-tap ring's VDD
    return Built(width, height, PORTS + (["VDD"] if kind == "double" else []))
