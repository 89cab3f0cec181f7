"""The two-row frame shared by the logic primitives: VSS rail and substrate tie at the bottom,
an NMOS row, three routing rows, a PMOS row in the n-well, and the VDD rail with its well tie."""

from dataclasses import dataclass

from ..devices import draw_strip, gate_to_row, pad_size, tap_row
from ..route import grid_x, grid_y, poly_contact, rule, snap_up, wire


from .common import LayoutError


@dataclass
class Rows:
    width: int
    height: int
    vss_top: int
    vdd_bottom: int
    n_centre: int
    p_centre: int
    n_contacts: int
    middle: int
    p_contacts: int
    nwell_bottom: int


def margin():
    """Distance that Activ keeps from the cell edge, so that abutted cells keep Act.b."""
    return snap_up(rule("Act_b") // 2, 5)


def well_margin():
    """Distance that PMOS Activ keeps from the cell edge, where the n-well of a lone cell ends."""
    return rule("NW_c")


def plan_rows(width, height, n_strips, p_strips):
    """Work out the rows of a cell of the given size (nm) for its NMOS and PMOS strips."""
    pad = pad_size()
    half_contact = rule("Cnt_a") // 2
    edge = margin()

    # substrate tie and VSS rail
    tap_bottom = edge
    tap_top = tap_bottom + pad
    tap_psd_top = tap_top + rule("pSD_c1")
    vss_top = max(tap_bottom + pad // 2 + half_contact + rule("M1_c1"), grid_y() + rule("M1_a") // 2)

    # NMOS row, clear of the tie's Activ and pSD
    n_width = max(gate.width for strip in n_strips for gate in strip.gates)
    n_height = max(strip.height for strip in n_strips)
    n_centre = max(
        tap_psd_top + rule("pSD_j") + n_width // 2,
        max(tap_top + rule("Act_b"), tap_psd_top + rule("pSD_d")) + n_height // 2,
    )
    n_top = n_centre - n_height // 2 + n_height
    n_contacts = snap_up(n_top + rule("Cnt_e") + half_contact, grid_y())

    # well tie and VDD rail, the tie kept NW.e inside the top edge
    well_tie_top = height - rule("NW_e")
    well_tie_bottom = well_tie_top - pad
    vdd_bottom = min(well_tie_bottom + pad // 2 - half_contact - rule("M1_c1"), height - grid_y() - rule("M1_a") // 2)

    # PMOS row: pads keep Act.b to the tie, the gate's pSD keeps pSD.d1 to it
    p_width = max(gate.width for strip in p_strips for gate in strip.gates)
    p_height = max(strip.height for strip in p_strips)
    top_limit = min(
        well_tie_bottom - rule("Act_b") - p_height // 2,
        well_tie_bottom - rule("pSD_d1") - rule("pSD_i") - p_width // 2,
        well_tie_bottom - rule("pSD_d1") - rule("pSD_c") - p_height // 2,
    )
    # the PMOS poly contacts sit on a grid row below the strip
    p_contacts = ((top_limit - p_height // 2 - rule("Cnt_e") - half_contact) // grid_y()) * grid_y()
    p_centre = p_contacts + rule("Cnt_e") + half_contact + p_height // 2
    p_bottom = p_centre - p_height // 2

    middle = n_contacts + grid_y()
    if p_contacts - n_contacts < 2 * grid_y():
        need = 2 * grid_y() - (p_contacts - n_contacts)
        raise LayoutError(f"the pitch height is {need / 1000:.2f} um short of the devices and routing rows")

    nwell_bottom = p_bottom - rule("NW_c")
    if nwell_bottom < n_top + rule("NW_d"):
        raise LayoutError("the n-well cannot keep NW.c and NW.d between the rows")

    return Rows(width, height, vss_top, vdd_bottom, n_centre, p_centre, n_contacts, middle, p_contacts, nwell_bottom)


def draw_frame(canvas, rows: Rows, n_strips, p_strips):
    width, height = rows.width, rows.height
    edge = margin()
    pad = pad_size()

    canvas.box("Metal1", 0, 0, width, rows.vss_top)
    tap_row(canvas, "ptap", edge, width - edge, edge)
    canvas.box("pSD", 0, 0, width, edge + pad + rule("pSD_c1"))

    canvas.box("Metal1", 0, rows.vdd_bottom, width, height)
    # the well tie keeps NW.e to the well's edge, which is the cell's edge in a lone cell
    tap_row(canvas, "ntap", rule("NW_e"), width - rule("NW_e"), height - rule("NW_e") - pad)
    canvas.box("NWell", 0, rows.nwell_bottom, width, height)

    for strip in n_strips:
        draw_strip(canvas, strip, rows.n_centre)
    for strip in p_strips:
        draw_strip(canvas, strip, rows.p_centre)

    # pSD over the PMOS row, across the cell so that abutted cells merge it
    p_width = max(gate.width for strip in p_strips for gate in strip.gates)
    p_height = max(strip.height for strip in p_strips)
    low = min(rows.p_centre - p_width // 2 - rule("pSD_i"), rows.p_centre - p_height // 2 - rule("pSD_c"))
    high = max(rows.p_centre + p_width // 2 + rule("pSD_i"), rows.p_centre + p_height // 2 + rule("pSD_c"))
    canvas.box("pSD", 0, low, width, high)

    # rail connections of contacted diffusions
    for strip in n_strips + p_strips:
        for item in strip.contacts:
            half = rule("Cnt_a") // 2
            if item.net == "VSS":
                canvas.box("Metal1", item.x - half, rows.vss_top - 1, item.x + half, item.bottom + 1)
            elif item.net == "VDD":
                canvas.box("Metal1", item.x - half, item.top - 1, item.x + half, rows.vdd_bottom + 1)

    # supply pins on the rails, on the grid
    x = snap_up(width // 2 - grid_x() // 2, grid_x())
    canvas.pin("VSS", "Metal1", x, grid_y())
    canvas.pin("VDD", "Metal1", x, height - grid_y())


def gate_contact(canvas, gate, strip, y, net=None):
    """Poly from a gate to a contact at row y over the gate's centre, with its Metal1 landing."""
    gate_to_row(canvas, gate, strip, y)
    poly_contact(canvas, gate.contact_x, y)
    return gate.contact_x, y


def link_gates(canvas, first, second, y, thickness=None):
    """A poly bridge at row y between two gates' poly lines."""
    thickness = thickness or pad_size()
    canvas.box("GatPoly", first.left, y - thickness // 2, second.right, y + thickness - thickness // 2)


def vertical_metal1(canvas, x, y1, y2):
    wire(canvas, "Metal1", x, y1, x, y2)
