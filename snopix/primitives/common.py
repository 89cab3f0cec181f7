"""Sizes and results shared by the primitive generators."""

from dataclasses import dataclass

from ..devices import Diffusion, Gate, place
from ..route import LayoutError, nm


@dataclass
class Size:
    width: int
    length: int
    fingers: int = 1


@dataclass
class Built:
    width: int
    height: int
    ports: list
    rows: object = None


def nm_size(device):
    return Size(nm(device["w"]), nm(device["l"]), int(device.get("fingers", 1)))


def single(key, size):
    if size.fingers != 1:
        raise LayoutError(f"{key} sits in a series stack and is drawn with one finger only", key=f"{key}.fingers")


def fingers_strip(name, size, gate_net, source, drain):
    """Diffusion and gates of a multi-finger device: source, gate, drain, gate, source, ..."""
    items = [Diffusion(source)]
    for finger in range(size.fingers):
        items.append(Gate(name, gate_net, size.width, size.length))
        items.append(Diffusion(drain if finger % 2 == 0 else source))
    return items


def centre(item):
    return item.x if isinstance(item, Diffusion) else item.centre


def align(strips, start, limit=20):
    """Place strips of the same structure from one left edge so that their columns line up."""
    after = {}
    for _ in range(limit):
        for strip in strips:
            place(strip, start, after)
        columns = list(zip(*[[centre(item) for item in strip.items] for strip in strips]))
        if all(len(set(column)) == 1 for column in columns):
            return
        after = {index: max(column) for index, column in enumerate(columns)}
    raise LayoutError("the columns of the NMOS and PMOS strips do not line up")
