# ----------------------------------------------------------------------------
# lsup_scc_1.py   SCC low-to-high level shifter, Y = !A
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import gdsfactory as gf

from safesize import drawable, mos, pdk
from safesize.canvas import Canvas
from safesize.cells import pair, shifter
from safesize.template import CELL_HEIGHT, MAX_SITES, SITE_WIDTH, snap

NAME       = "lsup_scc_1"
PORTS      = ["A", "VDDL", "VGND", "VPWR", "Y"]
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}
LEF_CLASS  = "CORE"
KIT        = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"

# The A pin runs this far above its pad, so a router has room for its own contact.
PIN_RISE   = 0.60

# ----------------------------------------------------------------------------
# Size vector of cells/lsup_scc_1.cdl, in the keys of safesize.drawable
# ----------------------------------------------------------------------------

SIZES = {
    "wn1":  0.76,  "ln1":  0.755,
    "wn2":  5.68,  "ln2":  0.56,
    "wp12": 0.475, "lp12": 0.5,
    "wp34": 0.8,   "lp34": 0.345,
    "wp56": 0.58,  "lp56": 0.2,
    "wp78": 0.75,  "lp78": 0.18,
    "wno":  0.62,  "lno":  0.18,
    "wpo":  1.61,  "lpo":  0.18,
}

# ----------------------------------------------------------------------------
# Devices and connections
# ----------------------------------------------------------------------------

# PMOS band from the input edge: device, gate, net of the first column and net
# of the second. Each stack stands with its diode nearest its pull-down, and the
# output PMOS starts with its drain. The NMOS devices are placed under them: MN1
# (gate A, last column L) at the input edge, MN2 (gate VDDL, columns A and R) in
# its own stretch of the contact row, and MNO (gate R, columns VGND and Y) under
# the output.
PMOS = (
    ("MP7", "L",  "L",    "LT"),
    ("MP5", "R",  "LT",   "HL"),
    ("MP3", "R",  "HL",   "SL"),
    ("MP1", "L",  "SL",   "VPWR"),
    ("MP2", "R",  "VPWR", "SR"),
    ("MP4", "L",  "SR",   "HR"),
    ("MP6", "L",  "HR",   "RT"),
    ("MP8", "R",  "RT",   "R"),
    ("MPO", "RT", "Y",    "VPWR"),
)
MODELS = {name: model for name, model, _, _ in drawable.DEVICES}

# How the PMOS columns of a net are joined when a device has more than one of
# them: a li1 lane under the band or a met1 strap over it, alternating along
# each branch so that neighbours never share a level.
JOINS = {"L": "lane", "LT": "strap", "HL": "lane", "SL": "strap",
         "SR": "strap", "HR": "lane", "RT": "strap", "R": "lane", "Y": "lane"}

# The two stacks meet at MP1 and MP2, where the VDDL pass gate takes the row
STRETCH_AFTER = "MP1"


@dataclass
class Placed:
    name:    str
    model:   str
    w:       float
    l:       float
    nf:      int
    x:       float
    gate:    str
    nets:    list
    column:  float      # column width
    device:  object = None

    @property
    def length(self):
        return snap(self.nf * self.l + (self.nf + 1) * self.column)

    @property
    def x1(self):
        return snap(self.x + self.length)

    def column_x(self, index):
        return snap(self.x + self.column / 2 + index * (self.l + self.column))

    def gate_x(self, index):
        return snap(self.x + self.column + index * (self.l + self.column) + self.l / 2)

    @property
    def gate_x0(self):
        return snap(self.x + self.column)

    @property
    def gate_x1(self):
        return snap(self.x1 - self.column)


def column_nets(first, second, nf):
    return [first if index % 2 == 0 else second for index in range(nf + 1)]


def build(relaxed, sizes=None):
    sizes = dict(SIZES, **(sizes or {}))
    fit = drawable.row(sizes, relaxed)
    if not fit.admitted:
        raise mos.DeviceError(f"{NAME}: {fit.reason}")
    shapes = {device.name: device for device in fit.devices}

    canvas = Canvas(NAME, MAX_SITES, relaxed)
    r, lv = canvas.rules, canvas.levels
    t = shifter.tracks(canvas)
    pad = pair.pad_size(r, horizontal=True)
    pad_li, pad_poly, pad_npc = pad["li1"][0], pad["poly"][0], pad["npc"][0]
    li_half = snap(max(r["li.1"], r["licon.1"] + 2 * r["ct.4"]) / 2)
    met1_pad = snap(r["ct.1"] + r["ct.2"] / 2 + r["m1.5"])

    def placed(name, gate, first, second):
        shape = shapes[name]
        column = mos.column_width(r, mos.stacks(r, shape.finger_um))
        return Placed(name, MODELS[name], shape.finger_um, shape.length_um, shape.nf, 0.0, gate,
                      column_nets(first, second, shape.nf), column)

    # ------------------------------------------------------------------------
    # Input edge: the A pad and MN1, whose last column is L
    # ------------------------------------------------------------------------

    a_x = pair.site_centre(r.half("npc.2") + pad_npc)
    pin_half = snap(r["ct.1"] / 2 + r["m1.4"])
    mn1_nf = shapes["MN1"].nf
    mn1 = placed("MN1", "A", *(("VGND", "L") if mn1_nf % 2 else ("L", "VGND")))
    clear_a = a_x + pad_li + r["li.3"] + li_half
    first_l = min(index for index, net in enumerate(mn1.nets) if net == "L")
    mn1.x = snap(max(r.half("difftap.3"), clear_a - (mn1.column_x(first_l) - mn1.x)))

    # ------------------------------------------------------------------------
    # PMOS band, with the VDDL pass gate's stretch of the contact row
    # ------------------------------------------------------------------------

    mn2 = placed("MN2", "VDDL", "A", "R")
    mn2_bar = snap(mn2.nf * mn2.l + (mn2.nf - 1) * mn2.column)
    mn2_footprint = max(mn2_bar, 2 * pad_npc)

    pmos = []
    for index, (name, gate, first, second) in enumerate(PMOS):
        device = placed(name, gate, first, second)
        if index == 0:
            # The diode's pad keeps poly spacing from MN1's A bar and met1 spacing
            # from the A pad, and its drain li1 spacing from the A pad and pin.
            pad_x = max(mn1.gate_x1 + r["poly.2"] + pad_poly, a_x + 2 * met1_pad + r["m1.2"])
            device.x = snap(max(pad_x - (device.gate_x(0) - device.x), clear_a - device.column / 2,
                                a_x + pin_half + r["li.3"]))
        elif pmos[-1].name == STRETCH_AFTER:
            stretch = snap(pmos[-1].x1 + r["npc.2"])
            mn2.x = snap(stretch + (mn2_footprint - mn2_bar) / 2 - mn2.column)
            device.x = snap(stretch + mn2_footprint + r["npc.2"])
        else:
            device.x = snap(pmos[-1].x1 + r["difftap.3"])
        pmos.append(device)
    by_name = {device.name: device for device in pmos}
    mp8, mpo = by_name["MP8"], by_name["MPO"]

    # ------------------------------------------------------------------------
    # Output: MNO under the Y site, MPO beside it
    # ------------------------------------------------------------------------

    mno = placed("MNO", "R", "VGND", "Y")
    mp8_pad_x1 = snap((mp8.gate_x0 + mp8.gate_x1) / 2 + pad_li)
    y_x = pair.site_centre(max(mp8.x1 - (mp8.column - 2 * li_half) / 2 + r["li.3"] + li_half,
                               mp8_pad_x1 + r["li.3"] + li_half))
    mno.x = snap(y_x - mno.column_x(1) + mno.x)
    mpo.x = snap(max(mp8.x1 + r["difftap.3"], y_x - mpo.column / 2,
                     mno.gate_x1 + r["poly.2"] - mpo.column if mno.nf > 1 else 0.0))

    # ------------------------------------------------------------------------
    # Joins of the PMOS columns: bridges, lanes and straps
    # ------------------------------------------------------------------------

    columns = {}
    for device in pmos:
        for index, net in enumerate(device.nets):
            columns.setdefault(net, []).append((device, index))

    joins = {}
    for net, members in columns.items():
        if net == "VPWR":
            continue
        if net == "RT":
            joins[net] = "strap"
        elif net == "Y":
            joins[net] = "lane"
        elif len(members) == 1:
            joins[net] = "single"
        elif len(members) == 2 and members[0][0] is not members[1][0] \
                and members[0][1] == members[0][0].nf and members[1][1] == 0:
            joins[net] = "bridge"
        else:
            joins[net] = JOINS[net]

    def span(net):
        xs = [device.column_x(index) for device, index in columns[net]]
        if net == "Y":
            xs.append(y_x)
        return min(xs), max(xs)

    lanes = {net: span(net) for net, kind in joins.items() if kind == "lane"}
    straps = {net: span(net) for net, kind in joins.items() if kind == "strap"}
    for level in (lanes, straps):
        ordered = sorted(level.items(), key=lambda item: item[1])
        for (net_a, (_, a1)), (net_b, (b0, _)) in zip(ordered, ordered[1:]):
            if b0 - a1 < 2 * li_half + r["li.3"] + r["m1.2"]:
                raise mos.DeviceError(f"{NAME}: the {net_a} and {net_b} joins overlap at one level")

    def under_lane(device):
        return any(x0 - li_half - r["li.3"] < device.x1 and device.x < x1 + li_half + r["li.3"]
                   for x0, x1 in lanes.values())

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    for device in pmos:
        if under_lane(device):
            low = t.lane_li_low
            y = snap(max(lv.pdiff_bottom, min(low + r["li.5"] - r["licon.5c"], lv.hvt_top - device.w)))
        else:
            low = t.pmos_li_low
            y = lv.pdiff_bottom
        device.device = mos.draw(canvas, device.model, device.x, y, device.w, device.l, device.nf,
                                 li_low=low, li_high=lv.li_high)

    for device in (mn1, mn2, mno):
        if mos.MODELS[device.model][1]:
            y = lv.lvt_bottom
        else:
            y = snap(lv.ndiff_top - device.w)
        device.device = mos.draw(canvas, device.model, device.x, y, device.w, device.l, device.nf,
                                 li_low=lv.li_low, li_high=t.nmos_li_high)

    def strip(device, index):
        return device.device.columns[index]

    # rails
    for device in pmos:
        for index, net in enumerate(device.nets):
            if net == "VPWR":
                pair.strap(canvas, strip(device, index), CELL_HEIGHT)
    for device in (mn1, mno):
        for index, net in enumerate(device.nets):
            if net == "VGND":
                pair.strap(canvas, strip(device, index), 0.0)

    # ------------------------------------------------------------------------
    # PMOS joins
    # ------------------------------------------------------------------------

    for net, kind in joins.items():
        members = [strip(device, index) for device, index in columns[net]]
        if kind == "bridge":
            left, right = members
            y0, y1 = max(left.y0, right.y0), min(left.y1, right.y1)
            if y1 - y0 < r["li.1"] - 1e-9:
                raise mos.DeviceError(f"{NAME}: the {net} columns do not face each other")
            canvas.rect("LI1_DRAWING", left.xc, y0, right.xc, y1)
        elif kind == "lane":
            x0, x1 = lanes[net]
            canvas.rect("LI1_DRAWING", x0 - li_half, t.lane_y0, x1 + li_half, t.lane_y1)
            for column in members:
                canvas.rect("LI1_DRAWING", column.xc - li_half, t.lane_y0, column.xc + li_half, column.y1)
        elif kind == "strap":
            pads = [shifter.column_mcon(canvas, column, t.strap_y) for column in members]
            if len(pads) > 1:
                canvas.wire("met1", (pads[0].xc, t.strap_y), (pads[-1].xc, t.strap_y), square=True)

    # ------------------------------------------------------------------------
    # Gates: bars along the contact row, one pad per group
    # ------------------------------------------------------------------------

    groups = []
    for device in pmos:
        if groups and groups[-1][0] == device.gate and groups[-1][1][-1].x1 + r["difftap.3"] >= device.x - 1e-9 \
                and device.name != "MPO":
            groups[-1][1].append(device)
        else:
            groups.append((device.gate, [device]))

    pads = {}
    for gate, members in groups:
        gates = [g for device in members for g in device.device.gates]
        shifter.gate_bar(canvas, gates, t.contact_y)
        if members[0].name == "MPO":
            # under the last column, and li1 spacing clear of the Y crossing
            x = snap(max(mpo.gate_x1 + mpo.column / 2, y_x + li_half + r["li.3"] + pad_li))
            reach = mpo.gate_x1
        else:
            x = snap((gates[0].x0 + gates[-1].x1) / 2)
            reach = None
        pads.setdefault(gate, []).append((members, shifter.gate_pad(canvas, x, t.contact_y, reach)))

    # NMOS gates
    shifter.gate_bar(canvas, mn1.device.gates, t.contact_y)
    a_li = shifter.gate_pad(canvas, a_x, t.contact_y, mn1.device.gates[0].x1)
    shifter.gate_bar(canvas, mn2.device.gates, t.contact_y)
    vddl_x = snap((mn2.device.gates[0].x0 + mn2.device.gates[-1].x1) / 2)
    _, vddl_li = canvas.poly_contact(vddl_x, t.contact_y)
    shifter.gate_bar(canvas, mno.device.gates, t.contact_y)
    mp8_pad = next(li for members, li in pads["R"] if members[0] is mp8)
    shifter.poly_join(canvas, mno.device.gates[0].x1, mp8_pad.xc, t.contact_y)

    # ------------------------------------------------------------------------
    # L: the diode's pad, MN1's drains and the gates of MP1, MP4 and MP6
    # ------------------------------------------------------------------------

    mp7_pad = next(li for members, li in pads["L"] if members[0].name == "MP7")
    l_columns = [index for index, net in enumerate(mn1.nets) if net == "L"]
    crossing = strip(mn1, l_columns[-1])
    canvas.rect("LI1_DRAWING", crossing.xc - li_half, crossing.y0, crossing.xc + li_half, mp7_pad.y1)
    canvas.rect("LI1_DRAWING", crossing.xc - li_half, mp7_pad.y0, mp7_pad.x1, mp7_pad.y1)
    mp7_drain = strip(by_name["MP7"], 0)
    canvas.rect("LI1_DRAWING", min(mp7_drain.xc - li_half, mp7_pad.x0), mp7_pad.y0,
                max(mp7_drain.xc + li_half, mp7_pad.x1), mp7_pad.y1)
    canvas.rect("LI1_DRAWING", mp7_drain.xc - li_half, mp7_pad.y0, mp7_drain.xc + li_half, mp7_drain.y1)
    if len(l_columns) > 1:
        l_pads = [shifter.column_mcon(canvas, strip(mn1, index), t.column_y) for index in l_columns]
        canvas.wire("met1", (l_pads[0].xc, t.column_y), (l_pads[-1].xc, t.column_y), square=True)

    # L climbs to met2 just over the VDDL track, and its met2 bus runs over the
    # PMOS band.
    landing_half = snap(r["via.1a"] + r["via.2"] / 2 + r["via.5a"])
    l_xs = []
    for _, li1 in pads["L"]:
        canvas.mcon_pair(li1.xc, t.contact_y, horizontal=True)
        canvas.rect("MET1_DRAWING", li1.xc - landing_half, t.contact_y, li1.xc + landing_half, t.via_y)
        canvas.via_pair(li1.xc, t.via_y, horizontal=True)
        canvas.wire("met2", (li1.xc, t.via_y), (li1.xc, t.met2_bus_y))
        l_xs.append(li1.xc)
    canvas.wire("met2", (min(l_xs), t.met2_bus_y), (max(l_xs), t.met2_bus_y), square=True)

    # ------------------------------------------------------------------------
    # R: MN2's drains, the diode's pad and the gates of MP2, MP3, MP5 and MNO
    # ------------------------------------------------------------------------

    mp8_r = [index for index, net in enumerate(mp8.nets) if net == "R"]
    for index in mp8_r:
        column = strip(mp8, index)
        canvas.rect("LI1_DRAWING", column.xc - li_half, mp8_pad.y0, column.xc + li_half, column.y0 + li_half)
    canvas.rect("LI1_DRAWING", min(mp8_pad.x0, strip(mp8, mp8_r[0]).xc - li_half), mp8_pad.y0,
                max(mp8_pad.x1, strip(mp8, mp8_r[-1]).xc + li_half), mp8_pad.y1)

    # R runs in met1 over the NMOS band, above the A bus
    r_xs = []
    for _, li1 in pads["R"]:
        canvas.mcon_pair(li1.xc, t.contact_y, horizontal=True)
        canvas.wire("met1", (li1.xc, t.contact_y), (li1.xc, t.column_y))
        r_xs.append(li1.xc)
    for index, net in enumerate(mn2.nets):
        if net == "R":
            column = strip(mn2, index)
            shifter.column_mcon(canvas, column, t.column_y)
            r_xs.append(column.xc)
    canvas.wire("met1", (min(r_xs), t.column_y), (max(r_xs), t.column_y), square=True)
    if len(l_columns) > 1 and min(r_xs) - met1_pad - r["m1.2"] < l_pads[-1].x1:
        raise mos.DeviceError(f"{NAME}: the R bus meets the strap of MN1's drains")

    # ------------------------------------------------------------------------
    # A: the pin over its pad, down to the bus over MN2's sources
    # ------------------------------------------------------------------------

    canvas.mcon_pair(a_x, t.contact_y, horizontal=True)
    a_pin = canvas.rect("LI1_DRAWING", a_x - pin_half, a_li.y0, a_x + pin_half, a_li.y1 + PIN_RISE)
    canvas.signal_pin("A", a_pin)
    a_columns = [strip(mn2, index) for index, net in enumerate(mn2.nets) if net == "A"]
    for column in a_columns:
        shifter.column_mcon(canvas, column, t.bus_y)
    canvas.wire("met1", (a_x, t.contact_y), (a_x, t.bus_y), (a_columns[-1].xc, t.bus_y), square=True)

    # ------------------------------------------------------------------------
    # VDDL, RT and Y
    # ------------------------------------------------------------------------

    shifter.vddl_drop(canvas, vddl_li.xc, t.contact_y)

    rt_pad = pads["RT"][0][1]
    canvas.mcon_pair(rt_pad.xc, t.contact_y, horizontal=True)
    rt_x0, _ = straps["RT"]
    canvas.wire("met1", (rt_x0, t.strap_y), (rt_pad.xc, t.strap_y), (rt_pad.xc, t.contact_y), square=True)

    y_column = strip(mno, 1)
    y_pin = canvas.rect("LI1_DRAWING", y_x - li_half, y_column.y0, y_x + li_half, t.lane_y1)
    canvas.signal_pin("Y", y_pin)

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    # The row's n-well stops at a lone cell's side, so a PMOS keeps its well
    # enclosure from it.
    pair.fit(canvas)
    pmos_x1 = max(device.x1 for device in pmos)
    if pmos_x1 + r["difftap.8"] > canvas.width + 1e-9:
        canvas.resize(math.ceil((pmos_x1 + r["difftap.8"]) / SITE_WIDTH - 1e-6))
    canvas.rails()
    canvas.vddl_track()
    return canvas


@gf.cell(set_name=False)
def lsup_scc_1(sizes: dict | None = None) -> gf.Component:
    """lsup_scc_1 as a gdsfactory Component; sizes replace entries of SIZES."""
    return build(pdk.relaxed(), sizes).component(sizes)
