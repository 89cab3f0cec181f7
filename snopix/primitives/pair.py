"""Matched pair MA/MB with a common source: ABBA on one strip for an even finger count,
interdigitated for an odd one, with a dummy gate at each end."""

from . import matched

PORTS = ["D_A", "D_B", "G_A", "G_B", "S"]


def layout(canvas, sizes, pitch):
    units = sizes["units"]
    return matched.layout(canvas, sizes["type"], sizes["device"], units, ["MA", "MB"], ["G_A", "G_B"],
                          ["D_A", "D_B"], PORTS, pitch, "device", sizes["dummies"])
