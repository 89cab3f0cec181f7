"""The pixel's comparator: a PMOS pair in the n-well band with its tail and starved pull-up,
two load mirrors of one diode and three cross-coupled fingers each, and the output NMOS.

From the bottom edge up: VDD rail, PMOS gate contacts, PMOS row (MS, MT, the pair and the
n-tap), load row a (MDA and MXB, gates A), the VSS line, load row b (MXA and MDB, gates B),
and MO with the p-tap at the left."""

from .. import tech
from ..devices import Diffusion, Gate, Strip, draw_strip, gate_to_row, pad_size, place, tap_row
from ..route import LayoutError, grid_x, grid_y, half, poly_contact, rule, snap_up, upper, via, via_stack, wire
from .common import Built, nm_size
from .matched import dummy_poly, dummy_room, main_strip, order

PORTS = ["IN", "REF", "OUT", "VBP", "VDD", "VSS"]


def load_strip(size, units, names, gate_net, drain_nets, reverse):
    strip = main_strip("n", order(units), size, names, [gate_net] * 2, drain_nets)
    for item in strip.items:
        if isinstance(item, Diffusion) and item.net == "S":
            item.net = "VSS"
    if reverse:
        strip.items.reverse()
    return strip


def gate_bar(canvas, strip, below):
    """Poly joining every gate of a strip on one side, Gat.d from its diffusion."""
    gates = strip.gates
    top = strip.centre_y - half(pad_size()) - rule("Gat_d")
    if not below:
        top = strip.centre_y + upper(pad_size()) + rule("Gat_d") + rule("Gat_a")
    canvas.box("GatPoly", gates[0].left, top - rule("Gat_a"), gates[-1].right, top)


def bar_contact(canvas, strip, gate, below):
    """Contact on a gate's poly next to its strip, Cnt.e from the diffusion."""
    reach = rule("Cnt_e") + half(rule("Cnt_a"))
    if below:
        y = strip.centre_y - half(pad_size()) - reach
    else:
        y = strip.centre_y + upper(pad_size()) + reach
    gate_to_row(canvas, gate, strip, y)
    poly_contact(canvas, gate.centre, y, horizontal=True)
    return gate.centre, y


def column(canvas, item, y):
    """Metal1 from a contacted diffusion's pad to the row y."""
    size = rule("Cnt_a")
    if y < item.bottom:
        canvas.box("Metal1", item.x - half(size), y - half(rule("M1_a")), item.x + upper(size), item.bottom)
    elif y > item.top:
        canvas.box("Metal1", item.x - half(size), item.top, item.x + upper(size), y + upper(rule("M1_a")))


def layout(canvas, sizes, pitch):
    width, height = pitch
    pair, load = nm_size(sizes["pair"]), nm_size(sizes["load"])
    tail, output, starve = nm_size(sizes["tail"]), nm_size(sizes["output"]), nm_size(sizes["pullup"])
    ratio = sizes["ratio"]
    for key, size in (("pair", pair), ("load", load), ("tail", tail), ("output", output), ("pullup", starve)):
        if size.fingers != 1:
            raise LayoutError(f"the comparator draws {key} with one finger", key=f"{key}.fingers")
    if (1 + ratio) % 2:
        raise LayoutError(f"a diode and {ratio} cross-coupled fingers make an odd row, whose ends would be "
                          "a drain and a source", key="ratio")

    pad = pad_size()
    half_contact = half(rule("Cnt_a"))
    m1 = rule("M1_a")
    m1_space = rule("M1_b")
    poly_space = rule("Gat_b")

    # strips
    pmos = Strip("p", [
        Diffusion("OUT"),
        Gate("MS", "VBP", starve.width, starve.length),
        Diffusion("VDD"),
        Gate("MT", "VBP", tail.width, tail.length),
        Diffusion("TAIL"),
    ])
    pair_strip = main_strip("p", order([1, 1]), pair, ["MR", "MI"], ["REF", "IN"], ["B", "A"])
    for item in pair_strip.items:
        if isinstance(item, Diffusion) and item.net == "S":
            item.net = "TAIL"
    row_a = load_strip(load, [1, ratio], ["MDA", "MXB"], "A", ["A", "B"], reverse=False)
    row_b = load_strip(load, [1, ratio], ["MDB", "MXA"], "B", ["B", "A"], reverse=True)
    mo = Strip("n", [Diffusion("OUT"), Gate("MO", "A", output.width, output.length), Diffusion("VSS")])

    # x: the loads centred with a dummy line at each end, the PMOS row packed from the left
    place(row_a, 0)
    load_width = row_a.right - row_a.left
    load_left = half(width - load_width)
    if load_left - dummy_room(row_a) < half(poly_space):
        short = 2 * (half(poly_space) + dummy_room(row_a)) + load_width - width
        raise LayoutError(f"the pitch width is {short / 1000:.2f} um short of the load rows", key="pitch")
    place(row_a, load_left)
    place(row_b, load_left)
    mo_source_x = row_b.contacts[1].x
    place(mo, 0)
    place(mo, mo_source_x - mo.items[-1].x)
    if mo.left < load_left:
        raise LayoutError("the output device reaches past the load rows on the left", key="output.l")

    # taps as small as Act.d allows, the n-tap's contact on a grid column for the VDD pin
    tap_width = max(pad, snap_up(-(-int(tech.rule("Act_d") * 1e6) // pad), 10))
    p_margin = rule("pSD_c") + rule("pSD_d")
    ntap_contact = (width - rule("NW_e") - upper(tap_width)) // grid_x() * grid_x()
    ntap_left = ntap_contact - half(tap_width)
    pair_right = ntap_left - p_margin
    place(pair_strip, 0)
    pair_width = pair_strip.right - pair_strip.left
    place(pair_strip, pair_right - pair_width)
    pmos_right = pair_strip.left - dummy_room(pair_strip) - rule("Gat_d")
    place(pmos, 0)
    place(pmos, pmos_right - (pmos.right - pmos.left))
    if pmos.left < rule("NW_c"):
        short = rule("NW_c") - pmos.left
        raise LayoutError(f"the pitch width is {short / 1000:.2f} um short of the PMOS row", key="pitch")

    # y: rail, PMOS contacts, PMOS row
    rail_top = m1
    p_contacts = grid_y()
    if p_contacts - half(m1) - rail_top < m1_space:
        raise LayoutError("the PMOS contact row is too close to the VDD rail")
    p_centre = p_contacts + half_contact + rule("Cnt_e") + half(pad)
    p_top = p_centre + upper(pad)
    well_top = p_top + rule("NW_c")

    # load row a: clear of the well, and its bar contact clear of the PMOS poly
    p_poly_top = p_centre + max(upper(gate.width) for gate in pmos.gates + pair_strip.gates) + rule("Gat_c")
    reach = rule("Cnt_e") + half(rule("Cnt_a"))
    a_bottom = max(well_top + rule("NW_d"),
                   p_poly_top + poly_space + reach + half(pad),
                   p_top + 2 * m1_space + m1)
    a_centre = a_bottom + half(pad)
    a_top = a_bottom + pad

    # VSS line, load row b, MO
    vss_y = a_top + m1_space + half(m1)
    b_bottom = max(vss_y + upper(m1) + m1_space, a_top + 2 * rule("Gat_c") + poly_space)
    b_centre = b_bottom + half(pad)
    b_top = b_bottom + pad
    bar_top = b_top + rule("Gat_d") + rule("Gat_a")
    mo_bottom = bar_top + poly_space + rule("Gat_c") - half(pad) + half(output.width)
    mo_bottom = max(mo_bottom, b_top + rule("Gat_d") + rule("Gat_a") + rule("Gat_d"))
    mo_centre = mo_bottom + half(pad)
    mo_top = mo_bottom + pad
    mo_contacts = mo_top + reach
    cell_top = mo_contacts + half(pad) + half(poly_space)
    if cell_top > height:
        raise LayoutError(f"the pitch height is {(cell_top - height) / 1000:.2f} um short of the rows", key="pitch")

    # wells, implants, taps
    canvas.box("NWell", 0, 0, width, well_top)
    for strip, y in ((pmos, p_centre), (pair_strip, p_centre), (row_a, a_centre), (row_b, b_centre), (mo, mo_centre)):
        draw_strip(canvas, strip, y)
    for strip in (pair_strip, row_a, row_b):
        dummy_poly(canvas, strip, "left")
        dummy_poly(canvas, strip, "right")
    p_width = max(gate.width for gate in pmos.gates + pair_strip.gates)
    low = min(p_centre - half(p_width) - rule("pSD_i"), p_centre - half(pad) - rule("pSD_c"))
    high = max(p_centre + upper(p_width) + rule("pSD_i"), p_centre + upper(pad) + rule("pSD_c"))
    canvas.box("pSD", pmos.left - rule("pSD_c"), low, pair_strip.right + rule("pSD_c"), high)
    tap_row(canvas, "ntap", ntap_left, ntap_left + tap_width, p_centre - half(pad))
    canvas.box("Metal1", ntap_contact - half_contact, 0, ntap_contact + upper(rule("Cnt_a")), p_top)

    ptap_left = mo.right + rule("pSD_d")
    ptap_left = max(ptap_left + rule("pSD_c1"), mo.right + rule("Act_b"))
    tap_row(canvas, "ptap", ptap_left, ptap_left + tap_width, mo_bottom)
    ptap_contact = ptap_left + half(tap_width)
    implant = rule("pSD_c1")
    implant_width = tap_width + 2 * implant
    implant_height = snap_up(-(-int(tech.rule("pSD_k") * 1e6) // implant_width), 10)
    canvas.box("pSD", ptap_left - implant, mo_bottom - implant, ptap_left + tap_width + implant,
               mo_bottom - implant + max(implant_height, pad + 2 * implant))

    # VDD rail and its columns
    canvas.box("Metal1", 0, 0, width, rail_top)
    for item in pmos.diffusion("VDD"):
        canvas.box("Metal1", item.x - half_contact, 0, item.x + upper(rule("Cnt_a")), item.bottom)

    # PMOS gates: MS and MT on one bar, the pair on their own contacts, all below the row
    ms, mt = pmos.gates
    bar_top_p = p_centre - half(pad) - rule("Gat_d")
    canvas.box("GatPoly", ms.left, bar_top_p - rule("Gat_a"), mt.right, bar_top_p)
    vbp_x = grid_column_within(ms)
    for gate in (ms, mt):
        gate_to_row(canvas, gate, pmos, bar_top_p - rule("Gat_a"))
    poly_contact(canvas, vbp_x, p_contacts)
    canvas.pin("VBP", "Metal1", vbp_x, p_contacts)
    mr, mi = pair_strip.gates
    for gate, net in ((mr, "REF"), (mi, "IN")):
        x = grid_column_within(gate)
        gate_to_row(canvas, gate, pair_strip, p_contacts)
        poly_contact(canvas, x, p_contacts)
        canvas.pin(net, "Metal1", x, p_contacts)

    # TAIL on Metal2 across the pair's B drain
    tail_a = pmos.diffusion("TAIL")[0]
    tail_b = pair_strip.diffusion("TAIL")[0]
    via(canvas, "Metal1", tail_a.x, p_centre)
    via(canvas, "Metal1", tail_b.x, p_centre)
    wire(canvas, "Metal2", tail_a.x, p_centre, tail_b.x, p_centre)

    # row a: gates on a bar below, contact under the diode finger's neighbour, joined to A
    b_line = a_bottom - m1_space - upper(m1)
    gate_bar(canvas, row_a, below=True)
    first = row_a.gates[0]
    x, y = bar_contact(canvas, row_a, first, below=True)
    diode_a = row_a.items[0]
    column(canvas, diode_a, y)
    wire(canvas, "Metal1", diode_a.x, y, x, y)

    # B: row a's drains on a Metal1 line below row a, the pair's B drain up to it, row b's diode above
    b_drains = row_a.diffusion("B")
    wire(canvas, "Metal1", b_drains[0].x, b_line, b_drains[-1].x, b_line)
    for item in b_drains:
        column(canvas, item, b_line)
    pair_b = pair_strip.diffusion("B")[0]
    if not b_drains[0].x <= pair_b.x <= b_drains[-1].x:
        raise LayoutError("the pair's B drain lies outside row a's B line", key="pitch")
    column(canvas, pair_b, b_line)
    diode_b = row_b.items[-1]
    if diode_b.x != b_drains[-1].x:
        raise LayoutError("row b's diode is not above row a's last B drain", key="pitch")
    canvas.box("Metal1", diode_b.x - half_contact, b_drains[-1].top, diode_b.x + upper(rule("Cnt_a")), diode_b.bottom)
    gate_bar(canvas, row_b, below=False)
    last = row_b.gates[-1]
    x, y = bar_contact(canvas, row_b, last, below=False)
    column(canvas, diode_b, y)
    wire(canvas, "Metal1", x, y, diode_b.x, y)

    # VSS line between the load rows, MO's source up through row b's source
    sources = row_a.diffusion("VSS") + row_b.diffusion("VSS")
    xs = [item.x for item in sources]
    wire(canvas, "Metal1", min(xs), vss_y, max(xs), vss_y)
    for item in sources:
        column(canvas, item, vss_y)
    mo_source = mo.items[-1]
    canvas.box("Metal1", mo_source.x - half_contact, row_b.contacts[1].top, mo_source.x + upper(rule("Cnt_a")), mo_source.bottom)
    wire(canvas, "Metal1", mo_source.x, mo_centre, ptap_contact, mo_centre)
    cover = half_contact + rule("M1_c1")
    canvas.box("Metal1", ptap_contact - cover, mo_centre - half_contact, ptap_contact + cover, mo_centre + half_contact)
    vss_pin = snap_up(min(xs), grid_x()) + grid_x()
    via(canvas, "Metal1", vss_pin, vss_y)
    pin_y = round(vss_y / grid_y()) * grid_y()
    wire(canvas, "Metal2", vss_pin, vss_y, vss_pin, pin_y)
    canvas.pin("VSS", "Metal2", vss_pin, pin_y)

    # A: the diodes' columns joined on Metal1, row b's A drains and the pair's A drain on Metal2
    diode_b_a = row_b.items[0]
    canvas.box("Metal1", diode_a.x - half_contact, diode_a.top, diode_a.x + upper(rule("Cnt_a")), diode_b_a.bottom)
    a_drains = row_b.diffusion("A")
    pair_a = pair_strip.diffusion("A")[0]
    for item in a_drains:
        via(canvas, "Metal1", item.x, b_centre)
    via(canvas, "Metal1", pair_a.x, p_centre)
    wire(canvas, "Metal2", a_drains[0].x, b_centre, pair_a.x, b_centre)
    wire(canvas, "Metal2", pair_a.x, p_centre, pair_a.x, b_centre)

    # MO's gate from the A line, its drain to MS's on Metal3
    gate = mo.gates[0]
    gate_to_row(canvas, gate, mo, mo_contacts)
    poly_contact(canvas, gate.centre, mo_contacts)
    via(canvas, "Metal1", gate.centre, mo_contacts)
    wire(canvas, "Metal2", gate.centre, b_centre, gate.centre, mo_contacts)
    out_x = snap_up(mo.items[0].x, grid_x())
    out_p = pmos.items[0]
    for item, y in ((mo.items[0], mo_centre), (out_p, p_centre)):
        # as tall as the pad, so that no notch is left beside the via landing
        canvas.box("Metal1", item.x - half_contact, item.bottom, out_x + half(rule("V1_a")) + rule("V1_c1"), item.top)
        via_stack(canvas, "Metal1", "Metal3", out_x, y)
    wire(canvas, "Metal3", out_x, p_centre, out_x, mo_centre)
    canvas.pin("OUT", "Metal3", out_x, round(half(p_centre + mo_centre) / grid_y()) * grid_y())

    canvas.pin("VDD", "Metal1", ntap_contact, p_contacts)

    # the outline, so that the cell spans its pitch
    canvas.box("prBoundary", 0, 0, width, height)
    # where the pixel reaches into the cell: the PMOS row, and the p-tap that ties VSS
    return Built(width, height, PORTS, rows={"pmos_y": p_centre, "pmos_top": p_top,
                                             "ptap": (ptap_contact, mo_centre)})


def grid_column_within(gate):
    """The grid column nearest the gate's centre where a poly contact fits over the gate."""
    low = gate.left + half(pad_size())
    high = gate.right - upper(pad_size())
    columns = range(snap_up(low, grid_x()), high + 1, grid_x())
    if not columns:
        raise LayoutError(f"{gate.name} has no grid column for its contact", key="pitch")
    return min(columns, key=lambda x: abs(x - gate.centre))
