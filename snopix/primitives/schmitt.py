"""Current-starved inverting Schmitt trigger.

NMOS side: VSS - MNS (VBN) - MN1 (IN) - x - MN2 (IN) - OUT, feedback MN3 from x to VDD.
PMOS side: VDD - MPS (VBP) - MP1 (IN) - y - MP2 (IN) - OUT, feedback MP3 from y to VSS.
"""

from ..devices import Diffusion, Gate, Strip, gate_to_row, place
from ..route import grid_x, half, poly_contact, rule, snap_up, via, wire
from .common import Built, LayoutError, align, fingers_strip, nm_size, single
from .rows import draw_frame, gate_contact, landing_clearance, link_gates, margin, plan_rows, well_margin

PORTS = ["IN", "OUT", "VBN", "VBP", "VDD", "VSS"]
DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "nfeedback": "sg13_lv_nmos",
    "pfeedback": "sg13_lv_pmos",
    "nstarve": "sg13_lv_nmos",
    "pstarve": "sg13_lv_pmos",
}


def strips(sizes):
    nmos, pmos = nm_size(sizes["nmos"]), nm_size(sizes["pmos"])
    nstarve, pstarve = nm_size(sizes["nstarve"]), nm_size(sizes["pstarve"])
    for name, size in (("nmos", nmos), ("pmos", pmos), ("nstarve", nstarve), ("pstarve", pstarve)):
        single(name, size)

    n_main = [
        Diffusion("VSS"),
        Gate("MNS", "VBN", nstarve.width, nstarve.length, snap=True, padded=True),
        Diffusion("b", contacted=False),
        Gate("MN1", "IN", nmos.width, nmos.length),
        Diffusion("x"),
        Gate("MN2", "IN", nmos.width, nmos.length),
        Diffusion("OUT"),
    ]
    p_main = [
        Diffusion("VDD"),
        Gate("MPS", "VBP", pstarve.width, pstarve.length, snap=True, padded=True),
        Diffusion("a", contacted=False),
        Gate("MP1", "IN", pmos.width, pmos.length),
        Diffusion("y"),
        Gate("MP2", "IN", pmos.width, pmos.length),
        Diffusion("OUT"),
    ]
    n_feedback = fingers_strip("MN3", nm_size(sizes["nfeedback"]), "OUT", "VDD", "x")
    p_feedback = fingers_strip("MP3", nm_size(sizes["pfeedback"]), "OUT", "y", "VSS")
    return n_feedback, n_main, p_main, p_feedback


def layout(canvas, sizes, pitch):
    n_feedback_items, n_items, p_items, p_feedback_items = strips(sizes)
    n_feedback = Strip("n", n_feedback_items)
    n_main = Strip("n", n_items)
    p_main = Strip("p", p_items)
    p_feedback = Strip("p", p_feedback_items)
    edge = margin()

    # feedback NMOS on the left, its VDD contact runs up past the empty PMOS row
    place(n_feedback, edge)
    start = n_feedback.right + rule("Act_b")
    # keep the VDD drop of the feedback NMOS clear of the main PMOS strip's Metal1
    start = max(start, n_feedback.contacts[0].x + half(rule("Cnt_a")) + rule("M1_b") - rule("Cnt_c"))
    align([n_main, p_main], start)
    place(p_feedback, p_main.right + rule("Act_b"))

    width, height = pitch
    content = max(p_feedback.right + well_margin(), n_main.right + edge)
    if content > width:
        raise LayoutError(f"the pitch width is {(content - width) / 1000:.2f} um short of the devices")

    n_strips, p_strips = [n_feedback, n_main], [p_main, p_feedback]
    rows = plan_rows(width, height, n_strips, p_strips)
    draw_frame(canvas, rows, n_strips, p_strips)

    # starving gates
    mns, mps = n_main.gate("MNS"), p_main.gate("MPS")
    gate_contact(canvas, mns, n_main, rows.n_contacts)
    gate_contact(canvas, mps, p_main, rows.p_contacts)
    canvas.pin("VBN", "Metal1", mns.contact_x, rows.n_contacts)
    canvas.pin("VBP", "Metal1", mps.contact_x, rows.p_contacts)

    # input: shared poly of MN1/MP1 and MN2/MP2, bridged on the middle row
    pairs = [(n_main.gate(n), p_main.gate(p)) for n, p in (("MN1", "MP1"), ("MN2", "MP2"))]
    for ngate, pgate in pairs:
        gate_to_row(canvas, ngate, n_main, rows.middle)
        gate_to_row(canvas, pgate, p_main, rows.middle)
    first, second = pairs[0][0], pairs[1][0]
    link_gates(canvas, first, second, rows.middle)
    out_column = n_main.items[-1].x
    in_x = input_column(first, second, out_column)
    poly_contact(canvas, in_x, rows.middle)
    canvas.pin("IN", "Metal1", in_x, rows.middle)

    # output: the NMOS and PMOS drains joined on Metal1, then Metal2 to both feedback gates
    n_out, p_out = n_main.items[-1], p_main.items[-1]
    wire(canvas, "Metal1", out_column, n_out.top - 80, out_column, p_out.bottom + 80)
    # the feedback gates are contacted on the middle row, which Metal2 crosses to the output
    feedback = [(gate, n_feedback) for gate in n_feedback.gates] + [(gate, p_feedback) for gate in p_feedback.gates]
    drops = [item.x for item in n_feedback.diffusion("VDD") + p_feedback.diffusion("VSS")]
    for gate, strip in feedback:
        gate_contact(canvas, gate, strip, rows.middle, avoid=drops)
        via(canvas, "Metal1", gate.contact_x, rows.middle)
    via(canvas, "Metal1", out_column, rows.middle)
    xs = [gate.contact_x for gate, _ in feedback] + [out_column]
    wire(canvas, "Metal2", min(xs), rows.middle, max(xs), rows.middle)
    canvas.pin("OUT", "Metal2", (out_column + half(grid_x())) // grid_x() * grid_x(), rows.middle)

    # internal nodes x and y on Metal2 over their rows
    link(canvas, n_feedback.diffusion("x") + n_main.diffusion("x"), low=True)
    link(canvas, p_main.diffusion("y") + p_feedback.diffusion("y"), low=False)

    return Built(width, height, PORTS, rows)


def link(canvas, diffusions, low):
    """Join contacted diffusions of one net by Metal2 near the outer edge of their row."""
    offset = half(rule("Mn_a"))
    y = max(item.bottom for item in diffusions) + offset if low else min(item.top for item in diffusions) - offset
    for item in diffusions:
        via(canvas, "Metal1", item.x, y)
    xs = [item.x for item in diffusions]
    wire(canvas, "Metal2", min(xs), y, max(xs), y)


def input_column(first, second, out_column):
    """A grid column on the input bridge whose landing clears the output wire."""
    clearance = landing_clearance()
    step = grid_x()
    candidates = [x for x in range(snap_up(first.left, step), second.right + 1, step)
                  if abs(x - out_column) >= clearance]
    if not candidates:
        raise LayoutError("no grid column for the input contact between the input gates")
    middle = half(first.centre + second.centre)
    return min(candidates, key=lambda x: abs(x - middle))
