"""The two-row frame shared by the logic primitives: VSS rail and substrate tie at the bottom,
an NMOS row, three routing rows, a PMOS row in the n-well, and the VDD rail with its well tie."""

from dataclasses import dataclass

import klayout.db as kdb

from ..devices import draw_strip, gate_to_row, pad_size, tap_row
from ..route import LayoutError, grid_x, grid_y, half, poly_contact, rule, snap_up, upper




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
    return snap_up(half(rule("Act_b")), 5)


def well_margin():
    """Distance that PMOS Activ keeps from the cell edge, where the n-well of a lone cell ends."""
    return rule("NW_c")


def plan_rows(width, height, n_strips, p_strips):
    """Work out the rows of a cell of the given size (nm) for its NMOS and PMOS strips."""
    pad = pad_size()
    half_contact = half(rule("Cnt_a"))
    edge = margin()

    # substrate tie and VSS rail
    tap_bottom = edge
    tap_top = tap_bottom + pad
    tap_psd_top = tap_top + rule("pSD_c1")
    vss_top = max(tap_bottom + half(pad) + half_contact + rule("M1_c1"), grid_y() + half(rule("M1_a")))

    # NMOS row, clear of the tie's Activ and pSD
    n_width = max(gate.width for strip in n_strips for gate in strip.gates)
    n_height = max(strip.height for strip in n_strips)
    # a via landing on a contact column may reach below the pad by this much
    overhang = half(rule("V1_a") + 2 * rule("V1_c")) - half(rule("Mn_a"))
    n_centre = max(
        tap_psd_top + rule("pSD_j") + half(n_width),
        max(tap_top + rule("Act_b"), tap_psd_top + rule("pSD_d")) + half(n_height),
        vss_top + rule("M1_b") + overhang + half(n_height),
    )
    n_top = n_centre - half(n_height) + n_height
    n_contacts = snap_up(n_top + rule("Cnt_e") + half_contact, grid_y())

    # well tie and VDD rail, the tie kept NW.e inside the top edge
    well_tie_top = height - rule("NW_e")
    well_tie_bottom = well_tie_top - pad
    vdd_bottom = min(well_tie_bottom + half(pad) - half_contact - rule("M1_c1"), height - grid_y() - half(rule("M1_a")))

    # PMOS row: pads keep Act.b to the tie, the gate's pSD keeps pSD.d1 to it
    p_width = max(gate.width for strip in p_strips for gate in strip.gates)
    p_height = max(strip.height for strip in p_strips)
    top_limit = min(
        vdd_bottom - rule("M1_b") - overhang - upper(p_height),
        well_tie_bottom - rule("Act_b") - upper(p_height),
        well_tie_bottom - rule("pSD_d1") - rule("pSD_i") - upper(p_width),
        well_tie_bottom - rule("pSD_d1") - rule("pSD_c") - upper(p_height),
    )
    # the PMOS poly contacts sit on a grid row below the strip
    p_contacts = ((top_limit - half(p_height) - rule("Cnt_e") - half_contact) // grid_y()) * grid_y()
    p_centre = p_contacts + rule("Cnt_e") + half_contact + half(p_height)
    p_bottom = p_centre - half(p_height)

    middle = n_contacts + grid_y()
    if p_contacts - n_contacts < 2 * grid_y():
        need = 2 * grid_y() - (p_contacts - n_contacts)
        raise LayoutError(f"the pitch height is {need / 1000:.2f} um short of the devices and routing rows")

    nwell_bottom = p_bottom - rule("NW_c")
    if nwell_bottom < n_top + rule("NW_d"):
        raise LayoutError("the n-well cannot keep NW.c and NW.d between the rows")

    return Rows(width, height, vss_top, vdd_bottom, n_centre, p_centre, n_contacts, middle, p_contacts, nwell_bottom)


def draw_frame(canvas, rows: Rows, n_strips, p_strips, well=True):
    width, height = rows.width, rows.height
    edge = margin()
    pad = pad_size()

    canvas.box("Metal1", 0, 0, width, rows.vss_top)
    tap_row(canvas, "ptap", edge, width - edge, edge)
    canvas.box("pSD", 0, 0, width, edge + pad + rule("pSD_c1"))

    canvas.box("Metal1", 0, rows.vdd_bottom, width, height)
    # the well tie keeps NW.e to the well's edge, which is the cell's edge in a lone cell
    if well:
        tap_row(canvas, "ntap", rule("NW_e"), width - rule("NW_e"), height - rule("NW_e") - pad)
        canvas.box("NWell", 0, rows.nwell_bottom, width, height)

    for strip in n_strips:
        draw_strip(canvas, strip, rows.n_centre)
    for strip in p_strips:
        draw_strip(canvas, strip, rows.p_centre)

    # pSD over the PMOS row, across the cell so that abutted cells merge it
    if p_strips:
        p_width = max(gate.width for strip in p_strips for gate in strip.gates)
        p_height = max(strip.height for strip in p_strips)
        low = min(rows.p_centre - half(p_width) - rule("pSD_i"), rows.p_centre - half(p_height) - rule("pSD_c"))
        high = max(rows.p_centre + upper(p_width) + rule("pSD_i"), rows.p_centre + upper(p_height) + rule("pSD_c"))
        canvas.box("pSD", 0, low, width, high)

    # rail connections of contacted diffusions
    for strip in n_strips + p_strips:
        for item in strip.contacts:
            half_size = half(rule("Cnt_a"))
            if item.net == "VSS":
                canvas.box("Metal1", item.x - half_size, rows.vss_top, item.x + half_size, item.bottom)
            elif item.net == "VDD":
                canvas.box("Metal1", item.x - half_size, item.top, item.x + half_size, rows.vdd_bottom)

    # supply pins on the rails, on the grid
    x = snap_up(half(width) - half(grid_x()), grid_x())
    canvas.pin("VSS", "Metal1", x, grid_y())
    canvas.pin("VDD", "Metal1", x, height - grid_y())


def landing_clearance():
    """Distance from a poly contact's Metal1 landing centre to the centre of a minimum
    Metal1 wire beside it."""
    return half(rule("Cnt_a") + 2 * rule("M1_c1")) + rule("M1_b") + half(rule("M1_a"))


def gate_contact(canvas, gate, strip, y, avoid=(), landing=None):
    """Poly from a gate to a contact at row y, with its Metal1 landing. The contact sits over
    the gate where it fits, and else moves along the row on a poly bar, keeping Gat.b to other
    poly, M1.b to other Metal1 and the via landing of width landing clear of the x in avoid.
    A gate that carries a pin keeps its contact on the routing grid."""
    gate_to_row(canvas, gate, strip, y)
    pad = pad_size()
    landing = landing or half(rule("V1_a")) + rule("V1_c1")
    band = kdb.Box(0, y - pad, canvas.cell.bbox().right, y + pad)
    own = kdb.Region(kdb.Box(gate.left, band.bottom, gate.right, band.top))
    poly = (canvas.region("GatPoly") & kdb.Region(band)).merged().not_interacting(own)
    metal = canvas.region("Metal1") & kdb.Region(band.enlarged(0, pad))
    for line in avoid:
        metal.insert(kdb.Box(line - half(rule("M1_a")), band.bottom, line + upper(rule("M1_a")), band.top))
    cap = half(rule("Cnt_a")) + rule("M1_c1")
    width = canvas.cell.bbox().right

    def fits(x):
        bar = kdb.Region(kdb.Box(min(x - half(pad), gate.left), y - half(pad), max(x + upper(pad), gate.right), y + upper(pad)))
        if not bar.sized(rule("Gat_b") - 1).interacting(poly).is_empty():
            return False
        land = kdb.Region(kdb.Box(x - max(cap, landing), y - landing, x + max(cap, landing), y + landing))
        if not land.sized(rule("M1_b") - 1).interacting(metal).is_empty():
            return False
        return max(cap, landing) + half(rule("M1_b")) <= x <= width - max(cap, landing) - half(rule("M1_b"))

    step = grid_x() if gate.snap else 5
    origin = gate.contact_x
    for distance in range(0, 4000, step):
        for x in (origin - distance, origin + distance):
            if fits(x):
                if x != origin or gate.length < pad:
                    canvas.box("GatPoly", min(x - half(pad), gate.left), y - half(pad),
                               max(x + upper(pad), gate.right), y + upper(pad))
                poly_contact(canvas, x, y)
                gate.contact_x = x
                return x, y
    raise LayoutError(f"no room for the contact of {gate.name} on its row")


def link_gates(canvas, first, second, y, thickness=None):
    """A poly bridge at row y between two gates' poly lines."""
    thickness = thickness or pad_size()
    canvas.box("GatPoly", first.left, y - half(thickness), second.right, y + thickness - half(thickness))

