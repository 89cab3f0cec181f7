"""Inverter whose pull-up is current-starved: VDD - MPS (VBP) - MP1 (IN) - OUT, MN1 (IN) to VSS."""

from ..devices import Diffusion, Gate, Strip, gate_to_row, pad_size, place
from ..route import grid_x, half, poly_contact, rule, snap_up, wire
from .common import Built, LayoutError, nm_size, single
from .rows import draw_frame, gate_contact, landing_clearance, margin, plan_rows, well_margin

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
        Gate("MPS", "VBP", pstarve.width, pstarve.length, snap=True, padded=True),
        Diffusion("a", contacted=False),
        Gate("MP1", "IN", pmos.width, pmos.length),
        Diffusion("OUT", snap=True),
    ])
    n_strip = Strip("n", [
        Diffusion("VSS"),
        Gate("MN1", "IN", nmos.width, nmos.length),
        Diffusion("OUT", snap=True),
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

    # the input is contacted right of the output column, so a short gate still fits
    clearance = landing_clearance()
    in_x = snap_up(out_x + clearance, grid_x())

    width, height = pitch
    content = max(n_strip.right + edge, p_strip.right + p_edge,
                  in_x + half(rule("Cnt_a") + 2 * rule("M1_c1")) + half(rule("M1_b")))
    if content > width:
        raise LayoutError(f"the pitch width is {(content - width) / 1000:.2f} um short of the devices")

    rows = plan_rows(width, height, [n_strip], [p_strip])
    draw_frame(canvas, rows, [n_strip], [p_strip])

    mps = p_strip.gate("MPS")
    gate_contact(canvas, mps, p_strip, rows.p_contacts)
    canvas.pin("VBP", "Metal1", mps.contact_x, rows.p_contacts)

    # shared input poly, bridged under the output wire to its contact on the middle row
    mn1 = n_strip.gate("MN1")
    gate_to_row(canvas, mn1, n_strip, rows.middle)
    gate_to_row(canvas, mp1, p_strip, rows.middle)
    link = pad_size()
    canvas.box("GatPoly", min(mn1.left, mp1.left), rows.middle - half(link), in_x, rows.middle + link - half(link))
    poly_contact(canvas, in_x, rows.middle)
    canvas.pin("IN", "Metal1", in_x, rows.middle)

    # output: drains joined by Metal1, with the pin on the wire
    n_out, p_out = n_strip.items[-1], p_strip.items[-1]
    wire(canvas, "Metal1", out_x, n_out.top - 80, out_x, p_out.bottom + 80)
    canvas.pin("OUT", "Metal1", out_x, rows.middle)
    return Built(width, height, PORTS, rows)
