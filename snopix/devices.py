"""Drawn devices: LV MOS strips with shared diffusion, substrate and well taps, and the dantenna."""

from dataclasses import dataclass

from . import tech
from .route import Canvas, contact, grid_x, half, nm, rule, snap_up, upper


@dataclass
class Gate:
    name: str
    net: str
    width: int
    length: int
    snap: bool = False
    padded: bool = False
    left: int = 0
    contact_x: int = 0

    @property
    def right(self):
        return self.left + self.length

    @property
    def centre(self):
        return self.left + half(self.length)


@dataclass
class Diffusion:
    net: str
    contacted: bool = True
    snap: bool = False
    x: int = 0
    bottom: int = 0
    top: int = 0


@dataclass
class Strip:
    """A row of gates on one piece of Activ; contacted diffusions and gates alternate,
    and gates with an uncontacted diffusion between them form a series stack."""

    kind: str
    items: list
    centre_y: int = 0
    left: int = 0
    right: int = 0

    @property
    def gates(self):
        return [item for item in self.items if isinstance(item, Gate)]

    @property
    def contacts(self):
        return [item for item in self.items if isinstance(item, Diffusion) and item.contacted]

    def diffusion(self, net):
        return [item for item in self.contacts if item.net == net]

    def gate(self, name):
        for item in self.gates:
            if item.name == name:
                return item
        raise KeyError(name)

    @property
    def height(self):
        """Tallest Activ of the strip: the widest channel or a contact pad."""
        return max([gate.width for gate in self.gates] + [pad_size()])



def pad_size():
    return rule("Cnt_a") + 2 * rule("Cnt_c")


def pad_height(strip, index):
    """Height of the Activ pad of the contacted diffusion at index."""
    items = strip.items
    widths = [items[i].width for i in (index - 1, index + 1) if 0 <= i < len(items)]
    return max(widths + [pad_size()])


def contact_to_gate(gate_width, pad):
    """Distance from a diffusion contact's centre to the edge of a neighbouring gate."""
    half_size = half(rule("Cnt_a"))
    if gate_width >= pad:
        return half_size + rule("Cnt_f")
    # dogbone: the pad is taller than the channel, so the gate keeps Gat.d to the pad
    return half_size + rule("Cnt_c") + rule("Gat_d")


def stack_gap(left, right):
    """Poly spacing of two gates in series with no contact between them. Where their widths
    differ, the wider Activ keeps Gat.d from the narrow gate and still extends Act.c. A padded
    gate, whose poly contact sits on a row that its neighbour's poly crosses, keeps room for
    a contact pad wider than itself."""
    gap = rule("Gat_b")
    if left.width != right.width:
        gap = max(gap, rule("Gat_d") + rule("Act_c"))
    for gate in (left, right):
        if gate.padded and gate.length < pad_size():
            gap = max(gap, rule("Gat_b") + upper(pad_size() - gate.length))
    return gap


def check_strip(strip):
    items = strip.items
    if not items or not isinstance(items[0], Diffusion) or not isinstance(items[-1], Diffusion):
        raise ValueError("a strip starts and ends with a diffusion")
    for first, second in zip(items, items[1:]):
        if type(first) is type(second):
            raise ValueError("diffusions and gates alternate in a strip")
    if not items[0].contacted or not items[-1].contacted:
        raise ValueError("the ends of a strip are contacted")


def place(strip, left_edge, after=None):
    """Set the x positions of a strip whose Activ starts at left_edge.

    after: a minimum centre x for items by index, used to line strips up in columns."""
    check_strip(strip)
    after = after or {}
    items = strip.items
    half_contact = half(rule("Cnt_a"))
    for index, item in enumerate(items):
        if isinstance(item, Diffusion):
            if index == 0:
                x = left_edge + rule("Cnt_c") + half_contact
            elif item.contacted:
                x = items[index - 1].right + contact_to_gate(items[index - 1].width, pad_height(strip, index))
            else:
                x = items[index - 1].right + half(stack_gap(items[index - 1], items[index + 1]))
            x = max(x, after.get(index, x))
            if item.snap:
                x = snap_up(x, grid_x())
            item.x = x
        else:
            before = items[index - 1]
            if before.contacted:
                start = before.x + contact_to_gate(item.width, pad_height(strip, index - 1))
            else:
                start = items[index - 2].right + stack_gap(items[index - 2], item)
            centre = max(start + half(item.length), after.get(index, 0))
            # a snapped gate has a grid column where its poly contact fits within the gate
            slack = max(0, half(item.length - pad_size()))
            column = snap_up(centre - slack, grid_x())
            if item.snap and column > centre + slack:
                centre = column - slack
            item.left = centre - half(item.length)
            item.contact_x = column if item.snap else item.centre
    strip.left = items[0].x - half_contact - rule("Cnt_c")
    strip.right = items[-1].x + half_contact + rule("Cnt_c")
    return strip


def draw_strip(canvas: Canvas, strip: Strip, centre_y):
    """Draw Activ, gates, contacts and the Metal1 over each contact column."""
    strip.centre_y = centre_y
    half_contact = half(rule("Cnt_a"))
    enclosure = rule("Cnt_c")
    pitch = 2 * half_contact + rule("Cnt_b")
    items = strip.items

    for index, item in enumerate(items):
        if isinstance(item, Gate):
            low = centre_y - half(item.width)
            canvas.box("Activ", item.left, low, item.right, low + item.width)
            for neighbour in (items[index - 1], items[index + 1]):
                if neighbour.contacted:
                    end = neighbour.x
                    canvas.box("Activ", min(end, item.left), low, max(end, item.right), low + item.width)
            continue
        if not item.contacted:
            left, right = items[index - 1], items[index + 1]
            narrow, wide = sorted((left, right), key=lambda gate: gate.width)
            low = centre_y - half(narrow.width)
            canvas.box("Activ", left.right, low, right.left, low + narrow.width)
            if wide.width > narrow.width:
                # step up to the wider gate, keeping Gat.d from the narrow gate's end cap
                step = narrow.right + rule("Gat_d") if wide is right else narrow.left - rule("Gat_d")
                low = centre_y - half(wide.width)
                canvas.box("Activ", step, low, wide.left if wide is right else wide.right, low + wide.width)
            continue
        height = pad_height(strip, index)
        item.bottom = centre_y - half(height)
        item.top = item.bottom + height
        canvas.box("Activ", item.x - half_contact - enclosure, item.bottom,
                   item.x + half_contact + enclosure, item.top)
        count = max(1, (height - 2 * enclosure - 2 * half_contact) // pitch + 1)
        span = (count - 1) * pitch
        for k in range(count):
            contact(canvas, item.x, centre_y - half(span) + k * pitch)
        canvas.box("Metal1", item.x - half_contact, item.bottom, item.x + half_contact, item.top)

    cap = rule("Gat_c")
    for gate in strip.gates:
        low = centre_y - half(gate.width)
        canvas.box("GatPoly", gate.left, low - cap, gate.right, low + gate.width + cap)

    return strip


def gate_to_row(canvas, gate: Gate, strip: Strip, y):
    """Run a gate's poly from its strip to the row y, where a poly contact or bridge sits."""
    low = strip.centre_y - half(gate.width) - rule("Gat_c")
    high = strip.centre_y + gate.width - half(gate.width) + rule("Gat_c")
    if y > high:
        canvas.box("GatPoly", gate.left, high, gate.right, y)
    elif y < low:
        canvas.box("GatPoly", gate.left, y, gate.right, low)


def tap_row(canvas, kind, left, right, bottom):
    """A substrate ('ptap') or well ('ntap') tie along x: Activ 0.30 um high with a row of
    contacts, and pSD for a substrate tie. The caller covers the contacts with Metal1.
    Returns the Activ box."""
    pad = pad_size()
    half_size = half(rule("Cnt_a"))
    pitch = 2 * half_size + rule("Cnt_b")
    top = bottom + pad
    canvas.box("Activ", left, bottom, right, top)
    first = left + rule("Cnt_c") + half_size
    count = (right - left - 2 * rule("Cnt_c") - 2 * half_size) // pitch + 1
    span = (count - 1) * pitch
    start = half(left + right) - half(span)
    if start < first:
        start = first
    for k in range(count):
        contact(canvas, start + k * pitch, bottom + half(pad))
    if kind == "ptap":
        margin = rule("pSD_c1")
        canvas.box("pSD", left - margin, bottom - margin, right + margin, top + margin)
    return (left, bottom, right, top)


def dantenna(canvas, x, y, width, length, contacts="array"):
    """The kit's ndiff-to-substrate diode, drawn at (x, y) lower left, with the diode
    recognition layer. Contacts fill the diode ('array') or run along its left edge
    ('edge'), which keeps Metal1 out of the light path. Metal1 keeps M1.c1 around them.
    Returns the Activ box and the Metal1 box."""
    for value, limit in ((width, "dantenna_minW"), (length, "dantenna_minL")):
        minimum = nm(tech.size(limit))
        if value < minimum:
            raise ValueError(f"a photodiode side of {value / 1000:g} um is below the kit minimum of {minimum / 1000:g} um")
    canvas.box("Activ", x, y, x + width, y + length)
    half_size = half(rule("Cnt_a"))
    pitch = 2 * half_size + rule("Cnt_b")
    inset = rule("Cnt_c") + rule("M1_c1")
    columns = (width - 2 * inset - 2 * half_size) // pitch + 1
    rows = (length - 2 * inset - 2 * half_size) // pitch + 1
    if columns < 1 or rows < 1:
        raise ValueError("the photodiode is too small for one contact")
    span_y = (rows - 1) * pitch
    y0 = y + half(length) - half(span_y)
    if contacts == "edge":
        columns = 1
        x0 = x + rule("Cnt_c") + half_size
    else:
        x0 = x + half(width) - half((columns - 1) * pitch)
    span_x = (columns - 1) * pitch
    for i in range(columns):
        for j in range(rows):
            contact(canvas, x0 + i * pitch, y0 + j * pitch)
    metal = rule("M1_c1")
    metal_box = canvas.box("Metal1", x0 - half_size - metal, y0 - half_size - metal,
                           x0 + span_x + half_size + metal, y0 + span_y + half_size + metal)
    dov = nm(tech.size("dantenna_dov"))
    canvas.box("Recog.diode", x - dov, y - dov, x + width + dov, y + length + dov)
    return (x, y, x + width, y + length), metal_box
