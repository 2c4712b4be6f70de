# ----------------------------------------------------------------------------
# drawable.py   row fit of lsup_scc_1 sizes
# ----------------------------------------------------------------------------

import functools
import math
from dataclasses import dataclass

from safesize import mos, rules
from safesize.rules import GRID_UM
from safesize.template import MAX_SITES, SITE_WIDTH, levels, snap

# Device, model, width key and length key of lsup_scc_1
DEVICES = (
    ("MN1", "nfet_01v8_lvt", "wn1",  "ln1"),
    ("MN2", "nfet_01v8_lvt", "wn2",  "ln2"),
    ("MP1", "pfet_01v8_hvt", "wp12", "lp12"),
    ("MP2", "pfet_01v8_hvt", "wp12", "lp12"),
    ("MP3", "pfet_01v8_hvt", "wp34", "lp34"),
    ("MP4", "pfet_01v8_hvt", "wp34", "lp34"),
    ("MP5", "pfet_01v8_hvt", "wp56", "lp56"),
    ("MP6", "pfet_01v8_hvt", "wp56", "lp56"),
    ("MP7", "pfet_01v8_hvt", "wp78", "lp78"),
    ("MP8", "pfet_01v8_hvt", "wp78", "lp78"),
    ("MNO", "nfet_01v8",     "wno",  "lno"),
    ("MPO", "pfet_01v8_hvt", "wpo",  "lpo"),
)
KEYS = tuple(dict.fromkeys(key for _, _, width, length in DEVICES for key in (width, length)))

# ngspice 45 stops on the kit's ss model of pfet_01v8_hvt with a negative Dsub under about 0.46 um.
LEAST_WIDTH = {"pfet_01v8_hvt": 0.47}

# The A pin's site, and the site that the output drain may round up to for the Y pin
RESERVE_SITES = 2


class DrawError(ValueError):
    """Sizes that can not be read as a point."""


@dataclass(frozen=True)
class Device:
    name:         str
    model:        str
    nf:           int
    finger_um:    float
    length_um:    float
    diffusion_um: float
    footprint_um: float     # its gates, or its pad where wider, along the contact row


@dataclass(frozen=True)
class Fit:
    admitted:  bool
    need_um:   float
    limit_um:  float
    slack_um:  float
    reason:    str
    devices:   tuple
    pmos_um:   float
    nmos_um:   float


@functools.cache
def default_rules():
    return rules.Relaxed(rules.load())


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

def band(lv, model):
    """Height of diffusion that one finger of the model may take."""
    polarity, implant = mos.MODELS[model]
    if polarity == "n":
        return snap(lv.ndiff_top - (lv.lvt_bottom if implant == "LVTN_DRAWING" else lv.ndiff_bottom))
    return snap((lv.hvt_top if implant == "HVTP_DRAWING" else lv.pdiff_top) - lv.pdiff_bottom)


def fingers(lv, model, width):
    """Fewest fingers within the band, and the finger width on the grid."""
    most = band(lv, model)
    nf = max(1, math.ceil(width / most - 1e-9))

    # Ties round up, where round() would go to the even step.
    finger = round(math.floor(width / nf / GRID_UM + 0.5 + 1e-6) * GRID_UM, 3)
    if finger > most + 1e-9:
        finger = round(finger - GRID_UM, 3)
    return nf, finger


def grid_width(lv, model, width):
    nf, finger = fingers(lv, model, width)
    return round(nf * finger, 3)


def read(sizes):
    values = {}
    for key in KEYS:
        if key not in sizes:
            raise DrawError(f"size {key} is missing")
        try:
            value = float(sizes[key])
        except (TypeError, ValueError):
            raise DrawError(f"size {key} '{sizes[key]}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DrawError(f"size {key} {value} is not a positive length")
        values[key] = value
    return values


def snap_widths(sizes, relaxed=None):
    """A copy of sizes with each width on its finger grid."""
    lv = levels(relaxed or default_rules())
    values = read(sizes)
    out = dict(sizes)

    # The snap is repeated until the width holds, since a width just over a whole
    # number of bands may round under it and then take one finger fewer
    # (pfet_01v8_hvt 3.685 um goes to 3.675 um, then to 3.68 um).
    for _, model, key, _ in DEVICES:
        width = values[key]
        while (snapped := grid_width(lv, model, width)) != width:
            width = snapped
        out[key] = width
    return out


# ----------------------------------------------------------------------------
# Row budget
# ----------------------------------------------------------------------------

def pad_width(relaxed):
    """Nitride cut of a poly pad with two licons side by side, the widest layer of the pad."""
    return snap(2 * relaxed["licon.1"] + relaxed["licon.2"] + 2 * relaxed["npc.5"])


def footprint(relaxed, model, finger, length, nf):
    """Length of the contact row that a device's gates take: the poly bar over its fingers,
    or its pad where that is wider."""
    column = mos.column_width(relaxed, mos.stacks(relaxed, finger))
    return snap(max(nf * length + (nf - 1) * column, pad_width(relaxed)))


def fixed(relaxed):
    """Edge clearance at both sides and the reserved sites."""
    return 2 * relaxed.half("difftap.3") + RESERVE_SITES * SITE_WIDTH


def span(relaxed, devices):
    """One band's devices side by side, with the diffusion spacing between them."""
    gaps = (len(devices) - 1) * relaxed["difftap.3"]
    return round(sum(device.diffusion_um for device in devices) + gaps + fixed(relaxed), 3)


def row(sizes, relaxed=None):
    """Fit of a point in one 52-site row.

    The single contact row between the bands carries the pads of every gate and the poly
    bar of every multi-finger gate, so a gate of the NMOS band blocks the row under the
    PMOS band. The PMOS devices stand side by side, and each NMOS device's gates take their
    own stretch of the row between them, a nitride-cut spacing clear at each side, while its
    sources and drains may lie under the PMOS band's. The NMOS band alone, its gates and at
    most 1.4 um of columns a device, never needs more than that."""
    r = relaxed or default_rules()
    lv = levels(r)
    values = read(sizes)
    devices, refusals = [], []

    # devices and their least sizes
    for name, model, width_key, length_key in DEVICES:
        width, length = values[width_key], values[length_key]
        nf, finger = fingers(lv, model, width)
        devices.append(Device(name, model, nf, finger, length, mos.length(r, finger, length, nf),
                              footprint(r, model, finger, length, nf)))
        least_length = max(r["poly.1a"], mos.LEAST_LENGTH.get(model, 0))
        least_width = max(r["difftap.2"], LEAST_WIDTH.get(model, 0))
        if length + 1e-9 < least_length:
            refusals.append(f"{name} length {length:g} um is under {least_length:g} um")
        elif not rules.on_grid(length):
            refusals.append(f"{name} length {length:g} um is off the {GRID_UM:g} um grid")
        elif finger + 1e-9 < least_width:
            refusals.append(f"{name} finger width {finger:g} um is under {least_width:g} um")
        elif abs(nf * finger - width) > 1e-9:
            refusals.append(f"{name} width {width:g} um is not {nf} fingers of {finger:g} um")

    # row budget: the PMOS band with the NMOS gates' stretches of the contact row
    pmos = [device for device in devices if mos.MODELS[device.model][0] == "p"]
    nmos = [device for device in devices if mos.MODELS[device.model][0] == "n"]
    need = round(span(r, pmos) + sum(device.footprint_um + 2 * r["npc.2"] for device in nmos), 3)
    limit = round(MAX_SITES * SITE_WIDTH, 3)
    if need > limit + 1e-9:
        refusals.append(f"the row needs {need:g} um, over {limit:g} um")

    return Fit(admitted = not refusals,
               need_um  = need,
               limit_um = limit,
               slack_um = round(limit - need, 3),
               reason   = refusals[0] if refusals else "",
               devices  = tuple(devices),
               pmos_um  = span(r, pmos),
               nmos_um  = span(r, nmos))


def admits(sizes, relaxed=None):
    return row(sizes, relaxed).admitted


def shortfall(sizes, relaxed=None):
    """The least of each length over its least length and each finger over its least width,
    in um: negative by how far the shortest falls under its bound."""
    r = relaxed or default_rules()
    lv = levels(r)
    values = read(sizes)
    margins = []
    for _, model, width_key, length_key in DEVICES:
        _, finger = fingers(lv, model, values[width_key])
        margins.append(values[length_key] - max(r["poly.1a"], mos.LEAST_LENGTH.get(model, 0)))
        margins.append(finger - max(r["difftap.2"], LEAST_WIDTH.get(model, 0)))
    return round(min(margins), 3)
