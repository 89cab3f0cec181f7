"""The PFM pixel: the comparator cell along the lower edge, D1 in the upper right corner under
the Metal5 shield, and X3, the reset pair and the output pair in the upper left.

The comparator's n-well band runs along the lower edge. MP3 sits in a second well on the upper
edge, which the mirrored pixel above shares, because the comparator's PMOS row has no room for
it. D1 is anchored to the upper right corner, so a larger D1 grows to the left and downwards
into the room kept free beside it."""

import klayout.db as kdb

from .. import describe, tech
from ..devices import Diffusion, Gate, Strip, dantenna, draw_strip, gate_to_row, pad_size, place, tap_row
from ..route import (Canvas, LayoutError, finish, grid_x, half, nm, poly_contact, rule, snap_up, upper, via,
                     via_stack, wire)
from . import comparator
from .common import Built, nm_size

PORTS = ["PD", "VR", "VTH", "VBP", "ROW", "COL", "VDD", "VSS"]
KEEP_OUT_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4"]
NO_FILL = ["NoMetFiller"] + [name + ".nofill" for name in
                             ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")]

# rows of the upper left block, in nm
ROW_CONTACT_Y = 4200
COL_PIN_Y = 4620
RESET_Y = 5880
SHIELD_TIE_Y = 6720
VSS_PIN_Y = 6300
PD_ROUTE_Y = 5040
VSS_X = 2400


def comparator_cell(layout, description):
    """The comparator drawn from its own description, as a cell of the pixel's layout."""
    path = description.matched["comparator"]
    try:
        inner = describe.load(path)
    except describe.DescriptionError as error:
        raise LayoutError(f"the comparator description is refused ({error})", key="comparator") from None
    if inner.kind != "comparator":
        raise LayoutError(f"{path} describes a {inner.kind}, not a comparator", key="comparator")
    canvas = Canvas(layout, inner.cell)
    sizes = dict(inner.devices, **inner.matched)
    built = comparator.layout(canvas, sizes, inner.pitch_nm)
    finish(canvas)
    return canvas, built


def pin_box(canvas, metal, box, net, x, y):
    """A top-level copy of a sub-cell's pin metal with the pixel's label on it."""
    canvas.box(metal, *box)
    canvas.pin(net, metal, x, y)


def layout(canvas, description, pitch):
    width, height = pitch
    sizes = description.devices
    reset, select, pulldown = (nm_size(sizes[key]) for key in ("reset", "select", "pulldown"))
    inverter_p, inverter_n = nm_size(sizes["inverter_p"]), nm_size(sizes["inverter_n"])
    feedback_n = nm_size(sizes["feedback_n"])
    for key, size in (("reset", reset), ("select", select), ("pulldown", pulldown),
                      ("inverter_p", inverter_p), ("inverter_n", inverter_n), ("feedback_n", feedback_n)):
        if size.fingers != 1:
            raise LayoutError(f"the pixel draws {key} with one finger", key=f"{key}.fingers")
    if select.width != pulldown.width:
        raise LayoutError("the output pair shares one strip, so select and pulldown need one width", key="select.w")

    pad = pad_size()
    half_contact = half(rule("Cnt_a"))
    reach = rule("Cnt_e") + half_contact
    # a gate contact beside the short gates of a strip keeps its Metal1 clear of the pads' Metal1
    pad_reach = half_contact + rule("M1_b")

    # comparator along the lower edge
    sub, built = comparator_cell(canvas.layout, description)
    if built.width > width:
        raise LayoutError(f"the pitch width is {(built.width - width) / 1000:.2f} um short of the comparator")
    if built.width != width:
        raise LayoutError(f"the comparator is {built.width / 1000:g} um wide, not the pixel's "
                          f"{width / 1000:g} um", key="comparator")
    canvas.cell.insert(kdb.CellInstArray(sub.cell.cell_index(), kdb.Trans()))
    pins = {net: places[0] for net, places in sub.pins.items()}

    # D1 in the upper right corner
    diode_w, diode_l = (nm(value) for value in description.diode)
    aperture_w, aperture_l = (nm(value) for value in description.aperture)
    if aperture_w > diode_w or aperture_l > diode_l:
        raise LayoutError("the aperture is larger than the diode", key="aperture")
    edge = half(rule("Act_b"))
    diode_x, diode_y = width - edge - diode_w, height - edge - diode_l
    try:
        activ, column = dantenna(canvas, diode_x, diode_y, diode_w, diode_l, contacts="edge")
    except ValueError as error:
        raise LayoutError(str(error), key="diode") from None
    centre_x, centre_y = half(activ[0] + activ[2]), half(activ[1] + activ[3])
    aperture = (centre_x - half(aperture_w), centre_y - half(aperture_l),
                centre_x + upper(aperture_w), centre_y + upper(aperture_l))
    margin = nm(description.matched["keep_out"])
    keep_out = (aperture[0] - margin, aperture[1] - margin, aperture[2] + margin, aperture[3] + margin)
    if keep_out[0] < column[2] + rule("M1_b"):
        raise LayoutError("the keep-out reaches over D1's contact column", key="aperture")
    column_x = half(column[0] + column[2])

    # upper left: X3 (MP3, the NMOS stack MN4 and MN3 and the feedback MN5), reset pair, output pair
    mp3 = Strip("p", [Diffusion("RST"), Gate("MP3", "REL", inverter_p.width, inverter_p.length), Diffusion("VDD")])
    stack = Strip("n", [Diffusion("RST"), Gate("MN4", "REL", inverter_n.width, inverter_n.length), Diffusion("N1"),
                        Gate("MN3", "REL", inverter_n.width, inverter_n.length), Diffusion("VSS")])
    feedback = Strip("n", [Diffusion("N1"), Gate("MN5", "RST", feedback_n.width, feedback_n.length),
                           Diffusion("VDD")])
    well_left = max(rule("NW_d") - edge, 0)
    output = Strip("n", [Diffusion("COL"), Gate("M3", "ROW", select.width, select.length),
                         Diffusion("DRAIN", contacted=False), Gate("M2", "RST", pulldown.width, pulldown.length),
                         Diffusion("VSS")])
    pair = Strip("n", [Diffusion("VR"), Gate("M1A", "RST", reset.width, reset.length),
                       Diffusion("MID", contacted=False), Gate("M1B", "RST", reset.width, reset.length),
                       Diffusion("PD")])
    # the output and reset pairs start where COL's and VR's contacts fall on a grid column
    place(output, grid_x() - rule("Cnt_c") - half_contact)
    place(pair, grid_x() - rule("Cnt_c") - half_contact)

    # X3's drains stand over the reset pair's gate contact, which takes RST on Metal2, and MN4's
    # gate under MP3's, so that one poly line carries REL through both
    m1a, m1b = pair.gates
    bar_x = half(m1a.left + m1b.right)
    start = bar_x - rule("Cnt_c") - half_contact
    if start < well_left + rule("NW_c"):
        raise LayoutError("the inverter's well reaches past the left edge", key="reset.l")
    place(mp3, start)
    place(stack, start, {1: mp3.gates[0].centre})
    if stack.gates[0].centre != mp3.gates[0].centre or stack.items[0].x != mp3.items[0].x:
        raise LayoutError("MN4 does not line up under MP3", key="inverter_n.l")
    # MN5's N1 stands over the stack's N1, clear of the REL line on its left
    place(feedback, max(stack.items[2].x - half_contact - rule("Cnt_c"), stack.gates[0].right + rule("Gat_d")))

    # y of each strip
    output_y = ROW_CONTACT_Y + pad_reach + half(output.height)
    output_top = output_y + upper(output.height)
    landing = max(rule("V1_a") + 2 * rule("V1_c"), rule("M1_a"))
    rst_contact_y = output_top + upper(landing) + rule("M1_b")
    pair_y = RESET_Y
    pair_top = pair_y + upper(pair.height)
    if pair_y - half(reset.width) - rule("Gat_c") < rst_contact_y + upper(pad) + rule("Gat_b"):
        raise LayoutError("the reset pair's poly reaches the output pair's gate contact", key="reset.w")
    pair_contact_y = pair_top + reach
    gate_contact_y = pair_contact_y + upper(pad) + rule("Gat_b") + half(pad)
    n_bottom = gate_contact_y + upper(landing) + rule("M1_b")
    stack_y = n_bottom + half(stack.height)
    n_top = stack_y + upper(stack.height)
    # MN5 above the stack, its gate's end cap Gat.b from MN3's, and its gate contact above it
    feedback_y = max(n_top + rule("Act_b") + half(feedback.height),
                     n_top + 2 * rule("Gat_c") + rule("Gat_b") + half(feedback_n.width))
    feedback_top = feedback_y + upper(feedback.height)
    # the contact's Metal1 runs along y, so it reaches M1.c1 further towards MN5's pads
    feedback_contact_y = feedback_top + pad_reach + rule("M1_c1")
    well_bottom = feedback_top + rule("NW_d")
    mp3_y = well_bottom + rule("NW_c") + half(mp3.height)
    p_top = mp3_y + upper(mp3.height)
    if p_top + rule("NW_c") > height:
        raise LayoutError(f"the pitch height is {(p_top + rule('NW_c') - height) / 1000:g} um short of the "
                          "inverter", key="pitch")

    for strip, y in ((mp3, mp3_y), (stack, stack_y), (feedback, feedback_y), (output, output_y), (pair, pair_y)):
        draw_strip(canvas, strip, y)

    # MP3's well on the upper edge, with its n-tap beside MP3
    tap_width = max(pad, snap_up(-(-int(tech.rule("Act_d") * 1e6) // pad), 10))
    ntap_left = mp3.right + rule("pSD_c") + rule("pSD_d")
    tap_row(canvas, "ntap", ntap_left, ntap_left + tap_width, mp3_y - half(pad))
    ntap_x = ntap_left + half(tap_width)
    well_right = ntap_left + tap_width + rule("NW_e")
    canvas.box("NWell", well_left, well_bottom, well_right, height)
    low = min(mp3_y - half(inverter_p.width) - rule("pSD_i"), mp3_y - half(pad) - rule("pSD_c"))
    canvas.box("pSD", mp3.left - rule("pSD_c"), low, mp3.right + rule("pSD_c"), height)
    if well_right + rule("NW_d") > activ[0]:
        raise LayoutError("the inverter's well reaches D1", key="diode")

    # REL: MP3's poly runs down into MN4's, and a bar below the stack joins MN4 and MN3
    gate = mp3.gates[0]
    mn4, mn3 = stack.gates
    gate_to_row(canvas, gate, mp3, stack_y)
    for item in (mn4, mn3):
        gate_to_row(canvas, item, stack, gate_contact_y)
    # as tall as the contact pad, so that no notch is left between the pad and the gates
    canvas.box("GatPoly", mn4.left, gate_contact_y - half(pad), mn3.right, gate_contact_y + upper(pad))
    rel_x = stack.items[2].x
    poly_contact(canvas, rel_x, gate_contact_y)
    drain_x = mp3.items[0].x
    canvas.box("Metal1", drain_x - half_contact, stack.items[0].top, drain_x + upper(rule("Cnt_a")), mp3.items[0].bottom)

    # N1 between the stack and MN5
    low_n1, high_n1 = stack.items[2], feedback.items[0]
    canvas.box("Metal1", min(low_n1.x, high_n1.x) - half_contact, low_n1.top,
               max(low_n1.x, high_n1.x) + upper(rule("Cnt_a")), high_n1.bottom)

    # MN5: gate from RST, drain up to MP3's source
    mn5 = feedback.gates[0]
    mn5_vdd = feedback.items[-1]
    mn5_x = min(mn5.centre, mn5_vdd.x - half_contact - rule("M1_b") - upper(rule("Cnt_a")))
    if mn5_x + upper(pad) < mn5.left + rule("Gat_a"):
        raise LayoutError("MN5's gate contact has no room beside its drain", key="feedback_n.l")
    gate_to_row(canvas, mn5, feedback, feedback_contact_y)
    poly_contact(canvas, mn5_x, feedback_contact_y, horizontal=False)
    wire(canvas, "Metal1", drain_x, feedback_contact_y, mn5_x, feedback_contact_y)
    canvas.box("Metal1", mn5_vdd.x - half_contact, mn5_vdd.top, mn5_vdd.x + upper(rule("Cnt_a")), mp3_y)

    # VDD: MP3's source to the n-tap, then on Metal4 to the comparator's n-tap column
    source_x = mp3.items[-1].x
    wire(canvas, "Metal1", source_x, mp3_y, ntap_x, mp3_y)
    canvas.box("Metal1", ntap_x - half(tap_width) + rule("Cnt_c") - rule("M1_c1"), mp3_y - half_contact - rule("M1_c1"),
               ntap_x + half(tap_width) - rule("Cnt_c") + rule("M1_c1"), mp3_y + half_contact + rule("M1_c1"))
    via_stack(canvas, "Metal1", "Metal4", ntap_x, mp3_y)
    vdd_metal, vdd_x, vdd_y = pins["VDD"]
    pmos_top = built.rows["pmos_top"]
    vdd_via_y = half(rule("M1_a") + pmos_top)
    canvas.box("Metal1", vdd_x - half_contact, rule("M1_a"), vdd_x + upper(rule("Cnt_a")), pmos_top)
    via_stack(canvas, "Metal1", "Metal4", vdd_x, vdd_via_y, horizontal=False)
    vdd_line = height - half(rule("Mn_b")) - upper(rule("Mn_a"))
    vdd_line = vdd_line // 5 * 5
    wire(canvas, "Metal4", ntap_x, mp3_y, ntap_x, vdd_line)
    wire(canvas, "Metal4", ntap_x, vdd_line, vdd_x, vdd_line)
    wire(canvas, "Metal4", vdd_x, vdd_via_y, vdd_x, vdd_line)
    canvas.pin("VDD", "Metal1", vdd_x, vdd_y)

    # RST: the inverter's drains down on Metal2 to the reset pair's and M2's gate contacts
    for item in (m1a, m1b):
        gate_to_row(canvas, item, pair, pair_contact_y)
    poly_contact(canvas, bar_x, pair_contact_y)
    m3, m2 = output.gates
    # the contact pads are wider than the gates, so each moves away from the other gate
    shift = max(0, half(pad) - half(m2.length))
    rst_gate_x = m2.centre + shift
    gate_to_row(canvas, m2, output, rst_contact_y)
    poly_contact(canvas, rst_gate_x, rst_contact_y)
    rst_x = drain_x
    if bar_x != rst_x:
        raise LayoutError("the reset pair's gate contact is not below the inverter's drains", key="reset.l")
    for y in (stack_y, pair_contact_y, rst_contact_y):
        via(canvas, "Metal1", rst_x, y, horizontal=False)
    wire(canvas, "Metal1", rst_gate_x, rst_contact_y, rst_x, rst_contact_y)
    wire(canvas, "Metal2", rst_x, rst_contact_y, rst_x, stack_y)

    # REL: the comparator's output on Metal3 up to X3's gate contact
    out_metal, out_x, out_y = pins["OUT"]
    via_stack(canvas, "Metal1", "Metal3", rel_x, gate_contact_y)
    wire(canvas, "Metal3", out_x, out_y, out_x, gate_contact_y)
    wire(canvas, "Metal3", out_x, gate_contact_y, rel_x, gate_contact_y)

    # ROW and COL
    row_gate_x = m3.centre - max(0, half(pad) - half(m3.length))
    gate_to_row(canvas, m3, output, ROW_CONTACT_Y)
    poly_contact(canvas, row_gate_x, ROW_CONTACT_Y)
    row_x = row_gate_x // grid_x() * grid_x()
    wire(canvas, "Metal1", row_gate_x, ROW_CONTACT_Y, row_x, ROW_CONTACT_Y)
    canvas.pin("ROW", "Metal1", row_x, ROW_CONTACT_Y)
    col = output.items[0]
    canvas.pin("COL", "Metal1", col.x, COL_PIN_Y)

    # VR on Metal2 over M1A's drain, so that the array's VR line meets it from above
    vr = pair.items[0]
    via(canvas, "Metal1", vr.x, pair_y, horizontal=False)
    canvas.pin("VR", "Metal2", vr.x, pair_y)

    # VSS: M2's and MN3's sources and the comparator's p-tap on one Metal1 tree
    vss_output = output.items[-1]
    ptap = built.rows["ptap"]
    wire(canvas, "Metal1", vss_output.x, output_y, ptap[0], output_y)
    wire(canvas, "Metal1", VSS_X, output_y, VSS_X, stack_y)
    wire(canvas, "Metal1", stack.items[-1].x, stack_y, VSS_X, stack_y)
    wire(canvas, "Metal1", ptap[0], ptap[1], ptap[0], output_y)
    canvas.pin("VSS", "Metal1", VSS_X, VSS_PIN_Y)

    # PD: the reset pair's source and the comparator's input to D1's contact column
    # a small D1 starts above the reset pair's row, so PD climbs to its lowest contact on Metal2
    pd = pair.items[-1]
    reach_down = column[1] + upper(rule("V1_a")) + rule("V1_c1")
    join_y = max(pair_y, snap_up(reach_down, 5))
    if join_y + upper(rule("V1_a")) + rule("V1_c1") > column[3]:
        raise LayoutError("D1's contact column is too short for the PD via", key="diode")
    via(canvas, "Metal1", pd.x, pair_y, horizontal=False)
    wire(canvas, "Metal2", pd.x, pair_y, column_x, pair_y)
    wire(canvas, "Metal2", column_x, pair_y, column_x, join_y)
    via_stack(canvas, "Metal1", "Metal4", column_x, join_y, horizontal=False)
    pd_pin_x = snap_up(pd.x + half(rule("V1_a")) + rule("Mn_c1") + half(rule("Mn_a")), grid_x())
    canvas.pin("PD", "Metal2", pd_pin_x, pair_y)
    in_metal, in_x, in_y = pins["IN"]
    in_via_y = built.rows["pmos_y"]
    wire(canvas, "Metal1", in_x, in_y, in_x, in_via_y)
    via_stack(canvas, "Metal1", "Metal4", in_x, in_via_y)
    wire(canvas, "Metal4", in_x, in_via_y, in_x, PD_ROUTE_Y)
    wire(canvas, "Metal4", in_x, PD_ROUTE_Y, column_x, PD_ROUTE_Y)
    wire(canvas, "Metal4", column_x, PD_ROUTE_Y, column_x, join_y)

    # VTH and VBP on the comparator's own pins
    for net, inner in (("VTH", "REF"), ("VBP", "VBP")):
        metal, x, y = pins[inner]
        pin_box(canvas, metal, (x - 290, y - half(rule("M1_a")), x + 290, y + upper(rule("M1_a"))), net, x, y)

    # shield: one Metal5 plate to the cell edges with D1's aperture, tied to VSS
    canvas.box("Metal5", 0, 0, width, aperture[1])
    canvas.box("Metal5", 0, aperture[3], width, height)
    canvas.box("Metal5", 0, aperture[1], aperture[0], aperture[3])
    canvas.box("Metal5", aperture[2], aperture[1], width, aperture[3])
    via_stack(canvas, "Metal1", "Metal5", VSS_X, SHIELD_TIE_Y, horizontal=False)

    # no fill over the keep-out
    for layer in NO_FILL:
        canvas.box(layer, *keep_out)

    check_diode_room(canvas, activ)
    canvas.box("prBoundary", 0, 0, width, height)
    return Built(width, height, PORTS, rows={"aperture": aperture, "keep_out": keep_out, "diode": activ})


def check_keep_out(canvas, keep_out):
    """No routing metal inside the keep-out, in the pixel or in its sub-cells."""
    area = kdb.Region(kdb.Box(*keep_out))
    for metal in KEEP_OUT_LAYERS:
        if not (canvas.region(metal) & area).is_empty():
            raise LayoutError(f"{metal} reaches into the light-path keep-out", key="aperture")


def check_diode_room(canvas, activ):
    """D1's Activ keeps its spacings from every other device's Activ, poly and implant."""
    diode = kdb.Region(kdb.Box(*activ))
    for layer, spacing in (("Activ", "Act_b"), ("GatPoly", "Gat_d"), ("pSD", "pSD_d")):
        others = canvas.region(layer).merged() - diode
        near = diode.separation_check(others, rule(spacing), False, kdb.Metrics.Euclidian)
        if not (diode & others).is_empty() or not near.is_empty():
            raise LayoutError(f"D1 comes within {spacing.replace('_', '.')} of the devices beside it", key="diode")
