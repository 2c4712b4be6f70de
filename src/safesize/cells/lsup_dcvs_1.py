# ----------------------------------------------------------------------------
# lsup_dcvs_1.py   DCVS low-to-high level shifter, Y = !A
# ----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import gdsfactory as gf

from safesize import mos, pdk
from safesize.canvas import Canvas
from safesize.cells import pair, shifter
from safesize.rules import GRID_UM
from safesize.template import CELL_HEIGHT, MAX_SITES, NWELL_Y, SITE_WIDTH, WidthError, snap

NAME       = "lsup_dcvs_1"
PORTS      = ["A", "VDDL", "VGND", "VPWR", "Y"]
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}
LEF_CLASS  = "CORE"
KIT        = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"

# The A pin runs this far above its pad, so a router has room for its own contact.
PIN_RISE   = 0.60

# ----------------------------------------------------------------------------
# Device sizes: model, finger width, length, fingers
# ----------------------------------------------------------------------------

SIZES = {
    "MNI": ("nfet_01v8_lvt", 0.95,  0.35, 1),
    "MPI": ("pfet_01v8_lvt", 0.80,  0.35, 1),
    "MN1": ("nfet_01v8_lvt", 1.51,  0.35, 11),
    "MN2": ("nfet_01v8_lvt", 1.51,  0.35, 11),
    "MP1": ("pfet_01v8_hvt", 0.47,  7.00, 1),
    "MP2": ("pfet_01v8_hvt", 0.47,  7.00, 1),
    "MNO": ("nfet_01v8",     1.00,  0.18, 1),
    "MPO": ("pfet_01v8_hvt", 0.92,  0.18, 1),
}


# MNB and MPB, the second input inverter of the buffered form, default to MNI and MPI.
SECOND = {"MNB": "MNI", "MPB": "MPI"}


# ----------------------------------------------------------------------------
# Input devices
# ----------------------------------------------------------------------------

@dataclass
class Part:
    """Gates and contacted columns of one input device."""
    gates:   list
    sources: list
    drains:  list


def alone(device, source_first):
    """A device of its own diffusion, whose columns alternate from a source or from a drain."""
    first = 0 if source_first else 1
    return Part(device.gates, device.columns[first::2], device.columns[1 - first::2])


def shared(device, left_fingers):
    """Two devices on one diffusion, whose sources meet in the column after the left one's gates."""
    columns = device.columns
    left = columns[:left_fingers + 1]
    right = columns[left_fingers:]
    return (Part(device.gates[:left_fingers], left[left_fingers % 2::2], left[1 - left_fingers % 2::2]),
            Part(device.gates[left_fingers:], right[0::2], right[1::2]))


def same_device(first, second):
    """True when two sizes share model, finger width and length, so one diffusion holds both."""
    return first[:3] == second[:3]


def tie_strap(canvas, column, tie):
    """Join a source column to the VDDL tie in li1, with a corner where it misses the tie's pad."""
    r = canvas.rules
    reach = (2 * r["licon.1"] + r["licon.2"]) / 2 + r["li.5"] - canvas.sections["li1"].width / 2
    if abs(column.yc - tie.yc) <= reach + 1e-9:
        canvas.wire("li1", (column.xc, column.yc), (tie.xc, column.yc))
    else:
        canvas.wire("li1", (column.xc, column.yc), (tie.xc, column.yc), (tie.xc, tie.yc))


def fill_notches(canvas, pad, gates, line_y0):
    """Fill the poly under a pad's ends where a gate rises to its line closer than poly spacing."""
    space = canvas.rules["poly.2"]
    for gate in gates:
        if 0 < gate.x0 - pad.x1 < space:
            canvas.rect("POLY_DRAWING", pad.x1, pad.y0, gate.x0, line_y0)
        elif 0 < pad.x0 - gate.x1 < space:
            canvas.rect("POLY_DRAWING", gate.x1, pad.y0, pad.x0, line_y0)


def island_pmos(canvas, size, x, top):
    """An island PMOS hung from the top of its diffusion."""
    model, w, l, nf = size
    return mos.draw(canvas, model, x, top - w, w, l, nf)


def build(relaxed, sizes=None, stack=1, buffered=False):
    """The cell's canvas. sizes replace entries of SIZES, stack sets the pull-ups in series a
    side, and buffered adds MNB and MPB between AB and the MN1 gates."""
    sizes = dict(SIZES, **(sizes or {}))
    for second, first in SECOND.items():
        sizes.setdefault(second, sizes[first])
    if sizes["MP1"] != sizes["MP2"] or sizes["MN1"][1:3] != sizes["MN2"][1:3]:
        raise mos.DeviceError("the latch halves must share one size")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise mos.DeviceError(f"{stack!r} pull-ups in series is not a count of one or more")
    canvas = Canvas(NAME, MAX_SITES, relaxed)
    r, lv = canvas.rules, canvas.levels
    t = shifter.tracks(canvas)
    pad_half = snap((2 * r["licon.1"] + r["licon.2"]) / 2 + r["li.5"])
    nmos_li_high, pmos_li_low, contact_y, bus_y = t.nmos_li_high, t.pmos_li_low, t.contact_y, t.bus_y
    met1_half = snap(r["ct.1"] / 2 + r["m1.4"])

    # ------------------------------------------------------------------------
    # Input stage on VDDL: NMOS at the input edge, PMOS in a VDDL island
    # ------------------------------------------------------------------------

    # The row's VDDH well runs on over the island as a bridge along the top
    # edge, so the island never cuts the well that neighbours share.
    bridge_y0 = snap(CELL_HEIGHT - r["nwell.1"])
    island_top = snap(bridge_y0 - r["nwell.2a"])
    island_floor = r.half("nwell.2a")

    # MNI at the input edge. In the buffered form MNB follows, sharing the
    # VGND column where the two sizes agree.
    model, w_ni, l_ni, nf_ni = sizes["MNI"]
    x_ni = r.half("difftap.3")
    if buffered and same_device(sizes["MNI"], sizes["MNB"]):
        nmos = [mos.draw(canvas, model, x_ni, lv.lvt_bottom, w_ni, l_ni, nf_ni + sizes["MNB"][3],
                         li_low=lv.li_low)]
        mni, mnb = shared(nmos[0], nf_ni)
    else:
        nmos = [mos.draw(canvas, model, x_ni, lv.lvt_bottom, w_ni, l_ni, nf_ni, li_low=lv.li_low)]
        mni = alone(nmos[0], True)
        if buffered:
            model, w_nb, l_nb, nf_nb = sizes["MNB"]
            nmos.append(mos.draw(canvas, model, nmos[0].diff.x1 + r["difftap.3"], lv.lvt_bottom,
                                 w_nb, l_nb, nf_nb, li_low=lv.li_low))
            mnb = alone(nmos[1], True)

    # The first site keeps the template well under the bridge, so a PMOS of the
    # neighbour at the input edge stays enclosed.
    stub = SITE_WIDTH
    corner = stub + math.sqrt(r["nwell.2a"] ** 2 - (NWELL_Y - island_top) ** 2)
    island_x0 = snap(max(nmos[-1].diff.x1 + r["difftap.9"], math.ceil(corner / GRID_UM) * GRID_UM))
    mpi_top = snap(island_top - r["difftap.8"])
    tie_width = snap(r["licon.1"] + 2 * r["licon.7"])
    tie_height = snap(2 * r["licon.1"] + r["licon.2"] + 2 * r["licon.5a"])
    tie_top = snap(island_top - r["difftap.10"])

    # Island PMOS and the VDDL tie: MPI and the tie, or in the buffered form
    # MPB and MPI on one diffusion with the tie at its end. Where MPB and MPI
    # differ in size the tie stands between their sources.
    nf_pi = sizes["MPI"][3]
    if not buffered:
        island = [island_pmos(canvas, sizes["MPI"], island_x0 + r["difftap.8"], mpi_top)]
        tie_y0 = snap(min(island[0].diff.yc - tie_height / 2, tie_top - tie_height))
        tie = canvas.tie(island[0].diff.x1 + r["difftap.3"] + tie_width / 2, tie_y0)
        mpi = alone(island[0], nf_pi % 2 == 0)
        tie_strap(canvas, island[0].columns[-1], tie)
    elif same_device(sizes["MPB"], sizes["MPI"]):
        size = sizes["MPI"][:3] + (sizes["MPB"][3] + nf_pi,)
        island = [island_pmos(canvas, size, island_x0 + r["difftap.8"], mpi_top)]
        mpb, mpi = shared(island[0], sizes["MPB"][3])
        tie = canvas.tie(island[0].diff.x1 + r["difftap.3"] + tie_width / 2,
                         snap(min(island[0].diff.yc - tie_height / 2, tie_top - tie_height)))
        if island[0].columns[-1] in mpi.sources:
            tie_strap(canvas, island[0].columns[-1], tie)
        else:
            shifter.vddl_drop(canvas, tie.xc, tie.yc, horizontal=False)
    else:
        island = [island_pmos(canvas, sizes["MPB"], island_x0 + r["difftap.8"], mpi_top)]
        tie = canvas.tie(island[0].diff.x1 + r["difftap.3"] + tie_width / 2,
                         snap(min(island[0].diff.yc - tie_height / 2, tie_top - tie_height)))
        island.append(island_pmos(canvas, sizes["MPI"], tie.x1 + r["difftap.3"], mpi_top))
        mpb = alone(island[0], sizes["MPB"][3] % 2 == 0)
        mpi = alone(island[1], True)
        tie_strap(canvas, island[0].columns[-1], tie)
        tie_strap(canvas, island[1].columns[0], tie)
    vddl_sources = list(dict.fromkeys(mpi.sources + (mpb.sources if buffered else [])))

    island_x1 = snap(max(tie.x1 + r["difftap.10"], island[-1].diff.x1 + r["difftap.8"]))
    island_y0 = min([snap(device.diff.y0 - r["difftap.8"]) for device in island]
                    + [snap(tie.y0 - r["difftap.10"]), snap(island_top - r["nwell.1"])])
    if island_y0 < island_floor:
        device = min(island, key=lambda device: device.diff.y0)
        raise mos.DeviceError(f"an island PMOS of {device.w} um takes the island within {island_floor} um "
                              f"of the bottom edge")
    canvas.rect("NWELL_DRAWING", island_x0, island_y0, island_x1, island_top)
    notch_x1 = snap(island_x1 + r["nwell.2a"])
    canvas.cut_nwell(stub, NWELL_Y, notch_x1, bridge_y0)
    for device in island:
        canvas.implant("PSDM_DRAWING", device.diff.x0 - r["psd.5a"], device.diff.y0 - r["psd.5a"],
                       device.diff.x1 + r["psd.5a"], device.diff.y1 + r["psd.5a"])

    # Gate lines over the island. A joins the MNI and MPI gates. In the
    # buffered form a lower line inside it joins the MNB and MPB gates (AB).
    extent = pair.pad_size(r, horizontal=True)
    line_y0 = snap(max([device.diff.y1 for device in island + nmos] + [tie.y1]) + r["poly.4"])
    if buffered:
        low_y0, low_y1 = line_y0, snap(line_y0 + r["poly.1a"])
        for gate in mnb.gates + mpb.gates:
            canvas.rect("POLY_DRAWING", gate.x0, gate.y1, gate.x1, low_y1)
        canvas.rect("POLY_DRAWING", mnb.gates[0].x0, low_y0, mpb.gates[-1].x1, low_y1)
        a_y0 = snap(low_y1 + r["poly.2"])
    else:
        a_y0 = line_y0
    a_y1 = snap(a_y0 + r["poly.1a"])
    for gate in mni.gates + mpi.gates:
        canvas.rect("POLY_DRAWING", gate.x0, gate.y1, gate.x1, a_y1)

    # A pad and li1 pin over the input NMOS. The pad hangs below its line, so
    # in the buffered form it moves left to keep poly spacing from the MNB line.
    a_x = snap(SITE_WIDTH * 1.5)
    a_y = snap((a_y0 + a_y1) / 2)
    pad_x = a_x
    if buffered:
        pad_x = snap(min(a_x, mnb.gates[0].x0 - r["poly.2"] - extent["poly"][0]))
        if pad_x - extent["npc"][0] < r.half("npc.2") - 1e-9 or pad_x - extent["li1"][0] > a_x - met1_half + 1e-9:
            raise mos.DeviceError("the A pad does not fit between the input edge and the MNB gate line")
    a_poly, a_li = canvas.poly_contact(pad_x, a_y)
    fill_notches(canvas, a_poly, mni.gates, a_y0)
    a_pin = canvas.rect("LI1_DRAWING", a_x - met1_half, a_li.y0, a_x + met1_half, a_li.y1 + PIN_RISE)
    canvas.signal_pin("A", a_pin)
    if a_pin.y1 > lv.li_high + 1e-9:
        raise mos.DeviceError(f"the A pin reaches {a_pin.y1:.3f} um, over the li1 under the VPWR rail")

    # input sources: NMOS to VGND, PMOS and tie to VDDL
    for column in mni.sources + (mnb.sources if buffered else []):
        pair.strap(canvas, column, 0.0)
    for column in vddl_sources:
        shifter.vddl_drop(canvas, column.xc, column.yc, horizontal=False)

    # AB: in the classic form with single-finger inverters the two drains face
    # each other and join in li1 under one riser, else every drain takes a
    # riser to the top met1 track.
    ab_drains = mni.drains + mpi.drains
    if not buffered and nf_ni == 1 and nf_pi == 1:
        ab_nmos, ab_pmos = ab_drains
        canvas.wire("li1", (ab_nmos.xc, ab_nmos.yc), (ab_nmos.xc, ab_pmos.yc), (ab_pmos.xc, ab_pmos.yc))
        _, ab_low = canvas.mcon_pair(ab_pmos.xc, ab_pmos.yc, horizontal=False)
        ab_risers = [ab_low]
    else:
        ab_risers = [shifter.column_mcon(canvas, column, column.yc) for column in ab_drains]
    top_track_y = snap(lv.met1_high - canvas.sections["met1"].width / 2)

    # Buffered form: AB reaches the MNB and MPB gates through a pad on a bar
    # under the MPB gates, on an li1 rail under the island from the MPI drains.
    if buffered:
        rail_y = snap(lv.li_low + extent["li1"][1])
        mpb_bottom = min(gate.y0 for gate in mpb.gates) + r["poly.8"]
        if rail_y + extent["cut"][1] > mpb_bottom - max(r["licon.14"], r["psd.5a"] + r["licon.9"]) + 1e-9 \
                or rail_y + extent["npc"][1] > mpb_bottom - r["npc.4"] + 1e-9:
            raise mos.DeviceError("MPB leaves no room for the AB pad under it")
        shifter.gate_bar(canvas, mpb.gates, rail_y)
        ab_x = mpb.gates[0].xc
        if same_device(sizes["MPB"], sizes["MPI"]):
            ab_x = snap(min(ab_x, mpi.gates[0].x0 - r["poly.2"] - extent["poly"][0]))
        if ab_x + extent["poly"][0] < mpb.gates[0].x1 - 1e-9:
            raise mos.DeviceError("the AB pad under MPB does not clear the MPI gate")
        _, ab_pad = canvas.poly_contact(ab_x, rail_y)
        last = mpi.drains[-1]
        canvas.wire("li1", (ab_pad.xc, rail_y), (last.xc, rail_y), (last.xc, last.yc))
        for column in mpi.drains[:-1]:
            canvas.wire("li1", (column.xc, column.yc), (column.xc, rail_y))

    # ------------------------------------------------------------------------
    # Latch: lvt pull-downs in two groups, hvt pull-ups sharing one source
    # ------------------------------------------------------------------------

    model_n, w_n, l_n, nf_n = sizes["MN1"]
    nf_n2 = sizes["MN2"][3]
    model_p, w_p, l_p, _ = sizes["MP1"]
    column_n = mos.column_width(r, mos.stacks(r, w_n))
    column_p = mos.column_width(r, mos.stacks(r, w_p))
    length_n = mos.length(r, w_n, l_n, nf_n)
    stack_length = snap(stack * l_p + (stack - 1) * r["poly.2"])

    # The pull-up gate pads sit side by side under the shared source, and
    # the pull-down groups keep poly spacing from them. In the classic form A
    # drops to the MN1 gates between the island and MN1.
    pad_offset = snap(r["poly.2"] / 2 + pad_half)
    gap_half = snap(pad_offset + pad_half + r["poly.2"] - column_n)
    if buffered:
        pd_x0 = snap(island_x1 + r["difftap.9"])
    else:
        pd_x0 = snap(island_x1 + r["difftap.9"] + r["poly.4"] + r["poly.1a"] + r["poly.4"])
    middle = snap(max(pd_x0 + length_n + gap_half,
                      notch_x1 + r["difftap.8"] + column_p + stack_length + column_p / 2))

    mn1 = mos.draw(canvas, model_n, middle - gap_half - length_n, lv.lvt_bottom, w_n, l_n, nf_n,
                   li_low=lv.li_low, li_high=nmos_li_high)
    mn2 = mos.draw(canvas, model_n, middle + gap_half, lv.lvt_bottom, w_n, l_n, nf_n2,
                   li_low=lv.li_low, li_high=nmos_li_high)
    pull_up = mos.draw(canvas, model_p, middle - column_p * 1.5 - stack_length, lv.pdiff_bottom, w_p, l_p,
                       2 * stack, li_low=pmos_li_low, li_high=lv.li_high, series=stack)

    # pull-down gates joined by a poly bar along the contact row
    for group in (mn1, mn2):
        shifter.gate_bar(canvas, group.gates, contact_y)

    # MN1 gates: A past the end of the MN1 diffusion, or AA at a pad on the bar
    if buffered:
        _, mn1_pad = canvas.poly_contact(snap(mn1.gates[0].x0 + pad_half), contact_y)
        canvas.wire("poly", (mni.gates[0].x0, a_y), (mpi.gates[-1].x1, a_y))
    else:
        drop_x = snap(mn1.diff.x0 - r["poly.4"] - canvas.sections["poly"].width / 2)
        canvas.wire("poly", (mni.gates[0].x0, a_y), (drop_x, a_y), (drop_x, contact_y),
                    (mn1.gates[0].x1, contact_y))

    # sources: pull-downs start with VGND on MN1 and with a drain on MN2
    mn1_drains = mn1.columns[1::2]
    mn2_drains = mn2.columns[0::2]
    for column in mn1.columns[0::2] + mn2.columns[1::2]:
        pair.strap(canvas, column, 0.0)
    pair.strap(canvas, pull_up.columns[1], CELL_HEIGHT)

    # pad of the MN2 gate (AB) at its left end
    _, mn2_pad = canvas.poly_contact(snap(mn2.gates[0].x0 + pad_half), contact_y)

    # pull-up gates: MP1 (R) and MP2 (L) pads under the shared source, each
    # joined to the gate beside that source
    mp1_gate, mp2_gate = pull_up.gates[stack - 1], pull_up.gates[stack]
    mp1_poly, mp1_pad = canvas.poly_contact(snap(middle - pad_offset), contact_y)
    mp2_poly, mp2_pad = canvas.poly_contact(snap(middle + pad_offset), contact_y)
    canvas.rect("POLY_DRAWING", max(mp1_poly.x0, mp1_gate.x0), mp1_poly.y0, mp1_gate.x1, mp1_gate.y0)
    canvas.rect("POLY_DRAWING", mp2_gate.x0, mp2_poly.y0, min(mp2_poly.x1, mp2_gate.x1), mp2_gate.y0)

    # Each series stack is joined by a poly strip over the diffusion, since the
    # contact row leaves no room for one under it.
    if stack > 1:
        strip_y0 = snap(pull_up.diff.y1 + r["poly.4"])
        strip_y1 = snap(strip_y0 + r["poly.1a"])
        if strip_y1 > CELL_HEIGHT - r.half("poly.2") + 1e-9:
            raise mos.DeviceError(f"{model_p}: no room for the stack's poly strip over a {w_p} um pull-up")
        for gates in (pull_up.gates[:stack], pull_up.gates[stack:]):
            canvas.rect("POLY_DRAWING", gates[0].x0, strip_y0, gates[-1].x1, strip_y1)

    # ------------------------------------------------------------------------
    # Output inverter on node R, drain on a site centre for the Y pin
    # ------------------------------------------------------------------------

    model_no, w_no, l_no, _ = sizes["MNO"]
    model_po, w_po, l_po, _ = sizes["MPO"]
    column_no = mos.column_width(r, mos.stacks(r, w_no))
    column_po = mos.column_width(r, mos.stacks(r, w_po))
    li_half = snap(max(r["li.1"], r["licon.1"] + 2 * r["ct.4"]) / 2)
    drain_least = max(mn2.diff.x1 + r["difftap.3"] + column_no + l_no + column_no / 2,
                      pull_up.diff.x1 + r["difftap.3"] + column_po + l_po + column_no / 2,
                      mn2.gates[-1].x1 + r["poly.2"] + 2 * pad_half + r["li.3"] + li_half)
    drain_x = snap(SITE_WIDTH / 2 + SITE_WIDTH * math.ceil((drain_least - SITE_WIDTH / 2) / SITE_WIDTH - 1e-6))
    gate_x1 = snap(drain_x - column_no / 2)
    mno = mos.draw(canvas, model_no, gate_x1 - l_no - column_no, lv.ndiff_bottom, w_no, l_no,
                   li_low=lv.li_low, li_high=nmos_li_high)
    mpo = mos.draw(canvas, model_po, gate_x1 - l_po - column_po, lv.pdiff_bottom, w_po, l_po,
                   li_low=pmos_li_low, li_high=lv.li_high)
    gate_x = snap(gate_x1 - canvas.sections["poly"].width / 2)
    canvas.wire("poly", (gate_x, mno.gates[0].y1), (gate_x, mpo.gates[0].y0))
    pair.strap(canvas, mno.columns[0], 0.0)
    pair.strap(canvas, mpo.columns[0], CELL_HEIGHT)
    _, out_pad = canvas.poly_contact(snap(drain_x - mno.columns[1].width / 2 - r["li.3"] - pad_half), contact_y)
    y_strip = canvas.rect("LI1_DRAWING", drain_x - mno.columns[1].width / 2, mno.columns[1].y0,
                          drain_x + mno.columns[1].width / 2, mpo.columns[1].y1)
    canvas.signal_pin("Y", y_strip)

    # ------------------------------------------------------------------------
    # Wiring: L and R buses in met1, the L-R crossing in the gap
    # ------------------------------------------------------------------------

    l_pads = [shifter.column_mcon(canvas, column, bus_y) for column in mn1_drains]
    r_pads = [shifter.column_mcon(canvas, column, bus_y) for column in mn2_drains]
    _, mp1_drain = canvas.mcon_pair(pull_up.columns[0].xc, pull_up.columns[0].yc, horizontal=True)
    _, mp2_drain = canvas.mcon_pair(pull_up.columns[2].xc, pull_up.columns[2].yc, horizontal=True)
    _, mp2_gate_m1 = canvas.mcon_pair(mp2_pad.xc, contact_y, horizontal=True)
    _, mn2_gate_m1 = canvas.mcon_pair(mn2_pad.xc, contact_y, horizontal=True)
    _, out_gate_m1 = canvas.mcon_pair(out_pad.xc, contact_y, horizontal=True)

    bus_high = l_pads[0].y1

    # L: MN1 drains, MP1 drain, and across the gap up to the MP2 gate pad
    canvas.wire("met1", (min(mp1_drain.xc, l_pads[0].xc), bus_y), (mp2_gate_m1.xc, bus_y), square=True)
    canvas.wire("met1", (mp1_drain.xc, bus_y), (mp1_drain.xc, mp1_drain.yc))
    canvas.wire("met1", (mp2_gate_m1.xc, bus_y), (mp2_gate_m1.xc, mp2_gate_m1.yc))

    # R: MN2 drains, MP2 drain, output gate, and in li1 under L to the MP1 gate pad
    canvas.wire("met1", (r_pads[0].xc, bus_y), (max(mp2_drain.xc, out_gate_m1.xc), bus_y), square=True)
    canvas.wire("met1", (mp2_drain.xc, bus_y), (mp2_drain.xc, mp2_drain.yc))
    canvas.wire("met1", (out_gate_m1.xc, bus_y), (out_gate_m1.xc, out_gate_m1.yc))
    # A riser beside a bus pad leaves a notch under m1.2 above the bus, so the notch is filled
    riser_half = canvas.sections["met1"].width / 2
    for pads, risers in ((l_pads, (mp1_drain.xc, mp2_gate_m1.xc)), (r_pads, (mp2_drain.xc, out_gate_m1.xc))):
        for pad, x in itertools.product(pads, risers):
            if 0 < pad.x0 - (x + riser_half) < r["m1.2"]:
                canvas.rect("MET1_DRAWING", x + riser_half, bus_y, pad.x0, pad.y1)
            elif 0 < (x - riser_half) - pad.x1 < r["m1.2"]:
                canvas.rect("MET1_DRAWING", pad.x1, bus_y, x - riser_half, pad.y1)

    wire_half = canvas.sections["li1"].width / 2
    branch_y = snap(bus_high + r["li.3"] + wire_half)
    branch_x = snap(max(mp1_pad.x0, mn1.columns[-1].x1 + r["li.3"]) + wire_half)
    canvas.wire("li1", (mn2_drains[0].xc, branch_y), (branch_x, branch_y), (branch_x, mp1_pad.yc))

    # AB: top met1 track from the input drains to the MN2 gate pad
    first, *others = sorted(ab_risers, key=lambda box: box.xc)
    canvas.wire("met1", (first.xc, first.yc), (first.xc, top_track_y), (mn2_gate_m1.xc, top_track_y),
                (mn2_gate_m1.xc, mn2_gate_m1.yc))
    for riser in others:
        canvas.wire("met1", (riser.xc, riser.yc), (riser.xc, top_track_y))

    # AA: li1 risers on the MNB and MPB drains, joined along the contact row to the MN1 pad
    if buffered:
        first, *others = sorted(mnb.drains + mpb.drains, key=lambda box: box.xc)
        canvas.wire("li1", (first.xc, first.yc), (first.xc, contact_y), (mn1_pad.xc, contact_y))
        for column in others:
            canvas.wire("li1", (column.xc, column.yc), (column.xc, contact_y))

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    right = max(box.x1 for boxes in canvas.shapes.values() for box in boxes)
    sites = math.ceil((right + r.half("difftap.3")) / SITE_WIDTH - 1e-6)
    try:
        canvas.resize(sites)
    except WidthError as error:
        raise mos.DeviceError(f"{NAME}: {error}") from None
    canvas.rails()
    canvas.vddl_track()
    return canvas


@gf.cell(set_name=False)
def lsup_dcvs_1(sizes: dict | None = None, stack: int = 1, buffered: bool = False) -> gf.Component:
    """lsup_dcvs_1 as a gdsfactory Component; sizes replace entries of SIZES, stack sets the
    pull-ups in series a side, and buffered adds the second input inverter."""
    arguments = None
    if sizes or stack != 1 or buffered:
        arguments = dict(sizes or {}, stack=stack, buffered=buffered)
    return build(pdk.relaxed(), sizes, stack, buffered).component(arguments)
