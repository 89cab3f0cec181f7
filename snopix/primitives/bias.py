"""The array's bias cell pfm_bias in the two-row frame: the PMOS mirror MBP, MBC with poly
dummies and the VBP decap MCP in the n-well row, the NMOS diode MBN and the VBN decap MCN
on one strip in the substrate row.

Every gate of a row is VBP (PMOS) or VBN (NMOS), so each row's gates hang from one poly bar
on its contact row, contacted at the foot of the diode's drain column. VBN runs as one Metal1
column from MBC's drain straight down to MBN's."""

from ..devices import Diffusion, Gate, Strip, gate_to_row, pad_size, place
from ..route import LayoutError, grid_x, half, poly_contact, rule, snap_up, upper, wire
from .common import Built, fingers_strip, nm_size
from .matched import dummy_poly, dummy_room, main_strip, order
from .rows import draw_frame, link_gates, margin, plan_rows, well_margin

PORTS = ["VBP", "VBN", "VDD", "VSS"]


def layout(canvas, sizes, pitch):
    width, height = pitch
    mirror, diode = nm_size(sizes["mirror"]), nm_size(sizes["diode"])
    vbp_decap, vbn_decap = nm_size(sizes["vbp_decap"]), nm_size(sizes["vbn_decap"])
    for key, size in (("mirror", mirror), ("diode", diode)):
        if size.fingers != 1:
            raise LayoutError(f"the bias cell draws {key} with one finger", key=f"{key}.fingers")
    if sizes["ratio"] != 1:
        raise LayoutError(f"the bias cell's mirror is drawn one to one, one unit for MBP and one for MBC, "
                          f"not 1:{sizes['ratio']}", key="ratio")

    # strips
    pair = main_strip("p", order([1, 1]), mirror, ["MBP", "MBC"], ["VBP", "VBP"], ["VBP", "VBN"])
    for item in pair.items:
        if isinstance(item, Diffusion) and item.net == "S":
            item.net = "VDD"
    # the VBP drain on a grid column, which carries the VBP pin
    pair.items[0].snap = True
    p_decap = Strip("p", fingers_strip("MCP", vbp_decap, "VBP", "VDD", "VDD"))
    n_row = Strip("n", fingers_strip("MCN", vbn_decap, "VBN", "VSS", "VSS")
                  + [Gate("MBN", "VBN", diode.width, diode.length), Diffusion("VBN")])

    # x: the decap from the left well edge, then the mirror between its dummy lines, and MBN's
    # drain right under MBC's, so that VBN drops on one column; where the NMOS row is the longer
    # one, the mirror moves right until the NMOS row fits
    place(p_decap, well_margin())
    place(n_row, 0)
    reach = n_row.items[-1].x - n_row.left
    place(pair, 0)
    span = pair.items[-1].x - pair.left
    place(pair, max(p_decap.right + rule("Gat_d") + dummy_room(pair), margin() + reach - span))
    p_end = pair.right + dummy_room(pair) + well_margin()
    if p_end > width:
        raise LayoutError(f"the pitch width is {(p_end - width) / 1000:.2f} um short of the rows")
    vbn_x = pair.items[-1].x
    place(n_row, vbn_x - reach)

    rows = plan_rows(width, height, [n_row], [p_decap, pair])
    draw_frame(canvas, rows, [n_row], [p_decap, pair])
    dummy_poly(canvas, pair, "left")
    dummy_poly(canvas, pair, "right")

    # gate bars on the contact rows, the NMOS bar on to MBN's drain
    p_gates = p_decap.gates + pair.gates
    for gate in p_gates:
        gate_to_row(canvas, gate, pair if gate in pair.gates else p_decap, rows.p_contacts)
    link_gates(canvas, p_gates[0], p_gates[-1], rows.p_contacts)
    for gate in n_row.gates:
        gate_to_row(canvas, gate, n_row, rows.n_contacts)
    link_gates(canvas, n_row.gates[0], n_row.gates[-1], rows.n_contacts)
    pad = pad_size()
    canvas.box("GatPoly", n_row.gates[-1].right, rows.n_contacts - half(pad), vbn_x + upper(pad),
               rows.n_contacts + upper(pad))

    # each bar's contact sits at the foot of its diode's drain column, clear of the other pads
    vbp_drain = pair.items[0]
    wire(canvas, "Metal1", vbp_drain.x, vbp_drain.bottom, vbp_drain.x, rows.p_contacts)
    poly_contact(canvas, vbp_drain.x, rows.p_contacts, horizontal=False)
    canvas.pin("VBP", "Metal1", vbp_drain.x, rows.p_contacts)

    # VBN: one column from MBC's drain to MBN's, its pin on the next grid column at the right
    vbn_drain = n_row.items[-1]
    half_contact = half(rule("Cnt_a"))
    canvas.box("Metal1", vbn_x - half_contact, vbn_drain.top, vbn_x + upper(rule("Cnt_a")), pair.items[-1].bottom)
    poly_contact(canvas, vbn_x, rows.n_contacts, horizontal=False)
    vbn_pin = snap_up(vbn_x, grid_x())
    wire(canvas, "Metal1", vbn_x, rows.n_contacts, vbn_pin, rows.n_contacts)
    canvas.pin("VBN", "Metal1", vbn_pin, rows.n_contacts)

    # the outline, so that the cell spans its pitch
    canvas.box("prBoundary", 0, 0, width, height)
    return Built(width, height, PORTS, rows)
