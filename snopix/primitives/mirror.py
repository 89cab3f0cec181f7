"""Current mirror from equal unit fingers: a diode-connected reference MR and outputs MO1..MOn
at whole ratios, interdigitated on one strip with a dummy gate at each end."""

from . import matched


def ports(units):
    return ["REF"] + [f"OUT{index}" for index in range(1, len(units))] + ["S"]


def layout(canvas, sizes, pitch):
    units = sizes["units"]
    outputs = [f"OUT{index}" for index in range(1, len(units))]
    names = ["MR"] + [f"MO{index}" for index in range(1, len(units))]
    return matched.layout(canvas, sizes["type"], sizes["unit"], units, names, ["REF"] * len(units),
                          ["REF"] + outputs, ports(units), pitch, "unit", sizes["dummies"])
