"""Matched devices of one type on one strip with a common source and shared drains, dummies
at both ends, and every net brought out on Metal2 tracks beside the strip."""

from .. import tech
from ..devices import Diffusion, Gate, Strip, contact_to_gate, gate_to_row, pad_size, place
from ..route import LayoutError, grid_x, grid_y, half, poly_contact, rule, snap_up, upper, via, wire
from .common import Built, nm_size
from .rows import draw_frame, margin, plan_rows, well_margin

BODY = {"nmos": "VSS", "pmos": "VDD"}


def order(units):
    """Device index of each gate along the strip. A drain diffusion between two gates serves
    one device, so gates come in pairs, and a lone finger is possible only at a strip end."""
    total = sum(units)
    odd = [index for index, count in enumerate(units) if count % 2]
    ends = 2 if total % 2 == 0 else 1
    if len(odd) > ends:
        raise LayoutError("more devices with an odd finger count than strip ends", key="ratios")
    if ends == 2 and not odd:
        odd = [0, 0]
    left = odd[0]
    right = odd[1] if ends == 2 else None

    remaining = list(units)
    remaining[left] -= 1
    if right is not None:
        remaining[right] -= 1
    pairs = [count // 2 for count in remaining]
    totals = [max(count, 1) for count in pairs]

    # spread each device's pairs in proportion to its count
    sequence = [left]
    while any(pairs):
        previous = sequence[-1]
        candidates = [index for index, count in enumerate(pairs) if count]
        best = max(candidates, key=lambda index: (pairs[index] / totals[index], pairs[index], index != previous, -index))
        sequence += [best, best]
        pairs[best] -= 1
    if right is not None:
        sequence.append(right)
    return sequence


def main_strip(kind, sequence, size, names, gate_nets, drain_nets):
    """Drain, gate, source, gate, drain, ...: diffusion k is a drain where k is even."""
    items = [Diffusion(drain_nets[sequence[0]])]
    count = {}
    for index, device in enumerate(sequence):
        count[device] = count.get(device, 0) + 1
        items.append(Gate(f"{names[device]}{count[device]}", gate_nets[device], size.width, size.length))
        items.append(Diffusion(drain_nets[device] if index % 2 else "S"))
    return Strip(kind, items)


def dummy(kind, size, supply, name):
    return Strip(kind, [Diffusion(supply), Gate(name, supply, size.width, size.length), Diffusion(supply)])


def dummy_poly(canvas, strip, side):
    """A poly line on field beside a strip end, at the gate pitch, as tall as the gates."""
    low, high = dummy_span(strip)
    line = dummy_width(strip)
    if side == "left":
        right = strip.left - rule("Gat_d")
        canvas.box("GatPoly", right - line, low, right, high)
    else:
        left = strip.right + rule("Gat_d")
        canvas.box("GatPoly", left, low, left + line, high)


def dummy_span(strip):
    gate = strip.gates[0]
    return strip.centre_y - half(gate.width) - rule("Gat_c"), strip.centre_y + upper(gate.width) + rule("Gat_c")


def dummy_width(strip):
    """At least Gat.a, and wide enough for the minimum poly area (Gat.e) at the gates' height."""
    gate = strip.gates[0]
    tall = gate.width + 2 * rule("Gat_c")
    return max(rule("Gat_a"), snap_up(-(-int(tech.rule("Gat_e") * 1e6) // tall), 10))


def dummy_room(strip):
    return rule("Gat_d") + dummy_width(strip)


def layout(canvas, device_type, device, units, names, gate_nets, drain_nets, ports, pitch, key, dummies="device"):
    """Draw the strip and its tracks; the nets are routed in the order of ports."""
    size = nm_size(device)
    kind = "n" if device_type == "nmos" else "p"
    supply = BODY[device_type]

    # every gate and diffusion column carries a via landing beside a minimum wire
    spacing = half(size.length) + contact_to_gate(size.width, pad_size())
    need = half(rule("V1_a")) + rule("V1_c1") + rule("M1_b") + half(rule("M1_a"))
    if spacing < need:
        raise LayoutError(f"{size.length / 1000:g} um leaves {spacing / 1000:g} um between a gate column and "
                          f"a diffusion column, under the {need / 1000:g} um that a via landing needs beside a wire",
                          key=f"{key}.l")

    sequence = order(units)
    strip = main_strip(kind, sequence, size, names, gate_nets, drain_nets)
    left = dummy(kind, size, supply, "MDL")
    right = dummy(kind, size, supply, "MDR")

    edge = margin() if kind == "n" else well_margin()
    width, height = pitch
    if dummies == "poly":
        # poly lines on field in place of dummy devices, where a row has no room for them
        place(strip, edge + dummy_room(strip))
        strips = [strip]
        end = strip.right + dummy_room(strip)
    else:
        place(left, edge)
        place(strip, left.right + rule("Act_b"))
        place(right, strip.right + rule("Act_b"))
        strips = [left, strip, right]
        end = right.right
    if end + edge > width:
        raise LayoutError(f"the pitch width is {(end + edge - width) / 1000:.2f} um short of the devices")

    rows = plan_rows(width, height, strips, strips)
    if kind == "n":
        # no n-well without PMOS: DRC would see it as a net of its own beside the next cell's well
        draw_frame(canvas, rows, strips, [], well=False)
        first, step = rows.n_contacts, grid_y()
        limit = rows.vdd_bottom - rule("M1_b") - half(rule("V1_a")) - rule("V1_c1")
    else:
        draw_frame(canvas, rows, [], strips)
        first, step = rows.p_contacts, -grid_y()
        limit = rows.vss_top + rule("M1_b") + half(rule("V1_a")) + rule("V1_c1")

    # gate contacts on the first row, dummies tied to their outer diffusion
    for gate in strip.gates:
        gate_to_row(canvas, gate, strip, first)
        poly_contact(canvas, gate.centre, first, horizontal=False)
    if dummies == "poly":
        dummy_poly(canvas, strip, "left")
        dummy_poly(canvas, strip, "right")
    for end in strips:
        if end is strip:
            continue
        outer = end.items[0] if end is left else end.items[-1]
        gate = end.gates[0]
        gate_to_row(canvas, gate, end, first)
        poly_contact(canvas, gate.centre, first, horizontal=False)
        wire(canvas, "Metal1", outer.x, pad_edge(outer, kind), outer.x, first)
        wire(canvas, "Metal1", outer.x, first, gate.centre, first)

    columns = {}
    for item in strip.contacts:
        columns.setdefault(item.net, []).append((item.x, pad_edge(item, kind)))
    for gate in strip.gates:
        columns.setdefault(gate.net, []).append((gate.centre, first))

    tracks = assign_tracks(columns, ports, width, first, step, limit)
    for net, (row, low, high, pin_x) in tracks.items():
        for x, start in columns[net]:
            if start != row:
                wire(canvas, "Metal1", x, start, x, row)
            via(canvas, "Metal1", x, row)
        wire(canvas, "Metal2", low, row, high, row)
        canvas.pin(net, "Metal2", pin_x, row)
    return Built(width, height, ports + ["VDD", "VSS"], rows)


def pad_edge(item, kind):
    return item.top if kind == "n" else item.bottom


def assign_tracks(columns, nets, width, first, step, limit):
    """Metal2 segments on grid rows away from the strip, each net on the nearest row where
    it keeps Mn.b to the segments already there. Each segment holds a pin on a grid column
    and is long enough for Mn.d."""
    space = rule("Mn_b")
    end = half(rule("Mn_a"))
    shortest = snap_up(-(-int(tech.rule("Mn_d") * 1e6) // rule("Mn_a")), 10) + 20
    placed = {}
    tracks = {}
    for net in nets:
        xs = [x for x, _ in columns[net]]
        low, high = min(xs), max(xs)
        grid = [x for x in range(snap_up(low, grid_x()), high + 1, grid_x())]
        centre = half(low + high)
        pin_x = min(grid, key=lambda x: abs(x - centre)) if grid else round(centre / grid_x()) * grid_x()
        low, high = min(low, pin_x) - end, max(high, pin_x) + end
        if high - low < shortest:
            grow = shortest - (high - low)
            low, high = low - half(grow), high + grow - half(grow)
        if pin_x < grid_x() or pin_x > width - grid_x():
            raise LayoutError(f"the pin of {net} has no grid column inside the cell")
        low, high = max(low, space), min(high, width - space)
        row = first
        while any(not (low >= other_high + space or high <= other_low - space) for other_low, other_high in placed.get(row, [])):
            row += step
        if (row - limit) * step > 0:
            need = abs(row - limit)
            raise LayoutError(f"the pitch height is {need / 1000:.2f} um short of the tracks of the nets")
        placed.setdefault(row, []).append((low, high))
        tracks[net] = (row, low, high, pin_x)
    return tracks
