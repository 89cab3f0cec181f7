"""Inverter whose pull-up is current-starved: VDD - MPS (VBP) - MP1 (IN) - OUT, MN1 (IN) to VSS."""

from ..devices import Diffusion, Gate, Strip, pad_size, place
from ..route import grid_x, poly_contact, rule, snap_up, wire
from .common import Built, LayoutError, nm_size, single
from .rows import draw_frame, gate_contact, margin, plan_rows, well_margin

PORTS = ["IN", "OUT", "VBP", "VDD", "VSS"]
DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "pstarve": "sg13_lv_pmos",
}


def layout(canvas, sizes, pitch):
    nmos, pmos, pstarve = (nm_size(sizes[key]) for key in ("nmos", "pmos", "pstarve"))
    for key, size in (("nmos", nmos), ("pmos", pmos), ("pstarve", pstarve)):
        single(key, size)

    p_strip = Strip("p", [
        Diffusion("VDD"),
        Gate("MPS", "VBP", pstarve.width, pstarve.length, snap=True),
        Diffusion("a", contacted=False),
        Gate("MP1", "IN", pmos.width, pmos.length),
        Diffusion("OUT"),
    ])
    n_strip = Strip("n", [
        Diffusion("VSS"),
        Gate("MN1", "IN", nmos.width, nmos.length),
        Diffusion("OUT"),
    ])
    edge = margin()

    # the NMOS input gate sits under the PMOS one, and the drains share a column
    p_edge = well_margin()
    place(p_strip, p_edge)
    mp1 = p_strip.gate("MP1")
    place(n_strip, edge)
    offset = mp1.centre - n_strip.gate("MN1").centre
    if offset < 0:
        raise LayoutError("the NMOS input device needs more room than the starved pull-up", key="nmos.w")
    place(n_strip, edge + offset, {1: mp1.centre})
    out_x = max(n_strip.items[-1].x, p_strip.items[-1].x)
    place(n_strip, edge + offset, {1: mp1.centre, 2: out_x})
    place(p_strip, p_edge, {4: out_x})
    if n_strip.gate("MN1").centre != mp1.centre or n_strip.items[-1].x != p_strip.items[-1].x:
        raise LayoutError("the input gates or the drains of the starved inverter do not line up")
    clearance = (rule("Cnt_a") + 2 * rule("M1_c1")) // 2 + rule("M1_b") + rule("M1_a") // 2
    if out_x - (mp1.centre // grid_x()) * grid_x() < clearance:
        raise LayoutError("the input gate is too short for its contact beside the output wire", key="pmos.l")

    width, height = pitch
    content = max(n_strip.right + edge, p_strip.right + p_edge)
    if content > width:
        raise LayoutError(f"the pitch width is {(content - width) / 1000:.2f} um short of the devices")

    rows = plan_rows(width, height, [n_strip], [p_strip])
    draw_frame(canvas, rows, [n_strip], [p_strip])

    mps = p_strip.gate("MPS")
    gate_contact(canvas, mps, p_strip, rows.p_contacts)
    canvas.pin("VBP", "Metal1", mps.contact_x, rows.p_contacts)

    # shared input poly, contacted on the middle row at the grid column left of it
    mn1 = n_strip.gate("MN1")
    canvas.box("GatPoly", min(mn1.left, mp1.left), rows.n_centre, max(mn1.right, mp1.right), rows.p_centre)
    in_x = (mp1.centre // grid_x()) * grid_x()
    link = pad_size()
    canvas.box("GatPoly", in_x, rows.middle - link // 2, mp1.centre, rows.middle + link - link // 2)
    poly_contact(canvas, in_x, rows.middle)
    canvas.pin("IN", "Metal1", in_x, rows.middle)

    # output: drains joined by Metal1, pin beside the input on the middle row
    n_out, p_out = n_strip.items[-1], p_strip.items[-1]
    wire(canvas, "Metal1", out_x, n_out.top - 80, out_x, p_out.bottom + 80)
    out_pin = output_pin_column(out_x, mp1.centre, width)
    if out_pin != out_x:
        wire(canvas, "Metal1", out_x, rows.middle, out_pin, rows.middle)
    canvas.pin("OUT", "Metal1", out_pin, rows.middle)
    return Built(width, height, PORTS)


def output_pin_column(out_x, in_x, width):
    """The grid column nearest the output drains that clears the input landing."""
    step = grid_x()
    clearance = (rule("Cnt_a") + 2 * rule("M1_c1")) // 2 + rule("M1_b") + rule("M1_a") // 2
    candidate = snap_up(out_x, step)
    while candidate - in_x < clearance:
        candidate += step
    if candidate + rule("M1_a") // 2 + margin() > width:
        raise LayoutError("no grid column for the output pin inside the pitch")
    return candidate
