# ----------------------------------------------------------------------------
# mos.py   multi-finger MOS device with two cuts on every node
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from safesize.canvas import Box
from safesize.template import CELL_HEIGHT, snap

# Polarity and threshold implant of each kit device
MODELS = {
    "nfet_01v8":     ("n", None),
    "nfet_01v8_lvt": ("n", "LVTN_DRAWING"),
    "pfet_01v8":     ("p", None),
    "pfet_01v8_lvt": ("p", "LVTN_DRAWING"),
    "pfet_01v8_hvt": ("p", "HVTP_DRAWING"),
}

# Least drawn gate length where the kit sets one above poly.1a
LEAST_LENGTH = {"pfet_01v8_lvt": 0.35}


class DeviceError(ValueError):
    """A device that the generator can not draw."""


@dataclass
class Device:
    model:   str
    w:       float
    l:       float
    nf:      int
    diff:    Box
    gates:   list = field(default_factory=list)    # gate poly, end caps included
    columns: list = field(default_factory=list)    # li1 strip of each contacted source or drain
    stacked: bool = True
    series:  int  = 1                              # gates between two contacted columns


def column_width(rules, stacked):
    cut, space, to_gate = rules["licon.1"], rules["licon.2"], rules["licon.11"]
    return snap(2 * to_gate + cut) if stacked else snap(2 * to_gate + 2 * cut + space)


def stacks(rules, w):
    """True when two contacts fit one above the other in a finger of width w."""
    return w + 1e-9 >= 2 * rules["licon.5c"] + 2 * rules["licon.1"] + rules["licon.2"]


def length(rules, w, l, nf, series=1):
    """Drawn length of the diffusion along x."""
    groups = nf // series
    return snap(nf * l + (groups + 1) * column_width(rules, stacks(rules, w)) + (nf - groups) * rules["poly.2"])


def draw(canvas, model, x, y, w, l, nf=1, li_low=None, li_high=None, series=1):
    """Draw a device with its diffusion's lower left corner at (x, y).

    li_low and li_high bound the li1 strips of the columns, so that they keep
    their spacing from rails and contact pads that the cell places nearby.
    With series above one, the gates stand in groups of that many between the
    contacted columns, a poly spacing apart on uncontacted diffusion.
    """
    r = canvas.rules
    if model not in MODELS:
        raise DeviceError(f"unknown device {model}")
    if w + 1e-9 < r["difftap.2"]:
        raise DeviceError(f"{model}: width {w} is under {r['difftap.2']} um")
    if l + 1e-9 < max(r["poly.1a"], LEAST_LENGTH.get(model, 0)):
        raise DeviceError(f"{model}: length {l} is under the least gate length")
    if nf < 1 or int(nf) != nf:
        raise DeviceError(f"{model}: {nf} fingers")
    if series < 1 or int(series) != series or nf % series:
        raise DeviceError(f"{model}: {nf} fingers do not form groups of {series} in series")

    stacked = stacks(r, w)
    column = column_width(r, stacked)
    gap = r["poly.2"]
    cut, space = r["licon.1"], r["licon.2"]
    diff = canvas.rect("DIFF_DRAWING", x, y, x + length(r, w, l, nf, series), y + w)
    device = Device(model, w, l, nf, diff, stacked=stacked, series=series)

    # gates
    for finger in range(nf):
        inner = finger - finger // series
        gx = x + column + finger * l + (finger // series) * column + inner * gap
        device.gates.append(canvas.rect("POLY_DRAWING", gx, y - r["poly.8"], gx + l, y + w + r["poly.8"]))

    # source and drain columns, with contacts kept inside the li1 bounds
    low = y + r["licon.5c"]
    high = y + w - r["licon.5c"]
    if li_low is not None:
        low = max(low, li_low + r["li.5"])
    if li_high is not None:
        high = min(high, li_high - r["li.5"])
    pair = 2 * r["ct.1"] + r["ct.2"] + 2 * r["ct.4"]
    side = max(r["ct.4"], (pair - 2 * cut - space) / 2)
    pitch = series * l + (series - 1) * gap + column
    for index in range(nf // series + 1):
        cx = snap(x + column / 2 + index * pitch)
        if stacked:
            count = int((high - low + space) / (cut + space) + 1e-6)
            if count < 2:
                raise DeviceError(f"{model}: two contacts do not fit a {w} um finger here")
            span = count * cut + (count - 1) * space
            first = snap((low + high - span) / 2)
            for step in range(count):
                cy = first + step * (cut + space)
                canvas.rect("LICON1_DRAWING", cx - cut / 2, cy, cx + cut / 2, cy + cut)
            half = max(r["li.1"], cut + 2 * r["ct.4"]) / 2
            strip = canvas.rect("LI1_DRAWING", cx - half, first - r["li.5"], cx + half, first + span + r["li.5"])
        else:
            if high - low + 1e-9 < cut:
                raise DeviceError(f"{model}: no room for contacts in a {w} um finger here")
            cuts = canvas.cut_pair("LICON1_DRAWING", cx, snap((low + high) / 2), cut, space, horizontal=True)
            strip = canvas.rect("LI1_DRAWING", cuts.x0 - side, cuts.y0 - r["li.5"],
                                cuts.x1 + side, cuts.y1 + r["li.5"])
        device.columns.append(strip)

    # Threshold implants keep half their spacing from the top and bottom edges,
    # since carried to the edge they would meet the next row's at any offset.
    implant = MODELS[model][1]
    if implant:
        enclosure, space = (("lvtn.4b", "lvtn.2") if implant == "LVTN_DRAWING" else ("hvtp.3", "hvtp.2"))
        box = canvas.rect(implant, device.gates[0].x0 - r[enclosure], y - r[enclosure],
                          device.gates[-1].x1 + r[enclosure], y + w + r[enclosure])
        if box.y0 < r.half(space) - 1e-9 or box.y1 > CELL_HEIGHT - r.half(space) + 1e-9:
            raise DeviceError(f"{model}: its threshold implant comes within {r.half(space)} um of a row edge")
    return device
