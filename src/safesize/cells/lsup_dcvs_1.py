# ----------------------------------------------------------------------------
# lsup_dcvs_1.py   DCVS low-to-high level shifter, Y = !A
# ----------------------------------------------------------------------------

import itertools
import math

import gdsfactory as gf

from safesize import mos, pdk
from safesize.canvas import Canvas
from safesize.cells import pair, shifter
from safesize.rules import GRID_UM
from safesize.template import CELL_HEIGHT, MAX_SITES, NWELL_Y, SITE_WIDTH, snap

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
    "MP1": ("pfet_01v8_hvt", 0.55,  7.40, 1),
    "MP2": ("pfet_01v8_hvt", 0.55,  7.40, 1),
    "MNO": ("nfet_01v8",     1.00,  0.18, 1),
    "MPO": ("pfet_01v8_hvt", 0.92,  0.18, 1),
}


def build(relaxed, sizes=None):
    sizes = dict(SIZES, **(sizes or {}))
    if sizes["MP1"] != sizes["MP2"] or sizes["MN1"][1:3] != sizes["MN2"][1:3]:
        raise mos.DeviceError("the latch halves must share one size")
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

    model, w_ni, l_ni, _ = sizes["MNI"]
    mni = mos.draw(canvas, model, r.half("difftap.3"), lv.lvt_bottom, w_ni, l_ni, li_low=lv.li_low)

    # The first site keeps the template well under the bridge, so a PMOS of the
    # neighbour at the input edge stays enclosed.
    model, w_pi, l_pi, _ = sizes["MPI"]
    stub = SITE_WIDTH
    corner = stub + math.sqrt(r["nwell.2a"] ** 2 - (NWELL_Y - island_top) ** 2)
    island_x0 = snap(max(mni.diff.x1 + r["difftap.9"], math.ceil(corner / GRID_UM) * GRID_UM))
    mpi_top = snap(island_top - r["difftap.8"])
    mpi = mos.draw(canvas, model, island_x0 + r["difftap.8"], mpi_top - w_pi, w_pi, l_pi)

    # VDDL tie beside the PMOS source, strapped to it in li1
    tie_width = snap(r["licon.1"] + 2 * r["licon.7"])
    tie_height = snap(2 * r["licon.1"] + r["licon.2"] + 2 * r["licon.5a"])
    tie_y0 = snap(mpi.diff.yc - tie_height / 2)
    tie = canvas.tie(mpi.diff.x1 + r["difftap.3"] + tie_width / 2, tie_y0)
    source = mpi.columns[1]
    canvas.wire("li1", (source.xc, source.yc), (tie.xc, source.yc))

    island_x1 = snap(tie.x1 + r["difftap.10"])
    island_y0 = min(snap(mpi.diff.y0 - r["difftap.8"]), snap(tie.y0 - r["difftap.10"]),
                    snap(island_top - r["nwell.1"]))
    if island_y0 < island_floor:
        raise mos.DeviceError(f"MPI of {w_pi} um takes the island within {island_floor} um of the bottom edge")
    canvas.rect("NWELL_DRAWING", island_x0, island_y0, island_x1, island_top)
    notch_x1 = snap(island_x1 + r["nwell.2a"])
    canvas.cut_nwell(stub, NWELL_Y, notch_x1, bridge_y0)
    canvas.implant("PSDM_DRAWING", mpi.diff.x0 - r["psd.5a"], mpi.diff.y0 - r["psd.5a"],
                   mpi.diff.x1 + r["psd.5a"], mpi.diff.y1 + r["psd.5a"])

    # A: one poly net from both input gates to the MN1 gates, with its pad
    # and li1 pin over the input NMOS
    a_y0 = snap(max(mpi.diff.y1, tie.y1) + r["poly.4"])
    a_y1 = snap(a_y0 + r["poly.1a"])
    for gate in (mni.gates[0], mpi.gates[0]):
        canvas.rect("POLY_DRAWING", gate.x0, gate.y1, gate.x1, a_y1)
    a_x = snap(SITE_WIDTH * 1.5)
    _, a_li = canvas.poly_contact(a_x, snap((a_y0 + a_y1) / 2))
    a_pin = canvas.rect("LI1_DRAWING", a_x - met1_half, a_li.y0, a_x + met1_half, a_li.y1 + PIN_RISE)
    canvas.signal_pin("A", a_pin)

    # input sources: NMOS to VGND, PMOS and tie to VDDL
    pair.strap(canvas, mni.columns[0], 0.0)
    shifter.vddl_drop(canvas, source.xc, source.yc, horizontal=False)

    # AB: the two drains joined in li1, then up to the top met1 track
    ab_nmos, ab_pmos = mni.columns[1], mpi.columns[0]
    canvas.wire("li1", (ab_nmos.xc, ab_nmos.yc), (ab_nmos.xc, ab_pmos.yc), (ab_pmos.xc, ab_pmos.yc))
    _, ab_low = canvas.mcon_pair(ab_pmos.xc, ab_pmos.yc, horizontal=False)
    top_track_y = snap(lv.met1_high - canvas.sections["met1"].width / 2)

    # ------------------------------------------------------------------------
    # Latch: lvt pull-downs in two groups, hvt pull-ups sharing one source
    # ------------------------------------------------------------------------

    model_n, w_n, l_n, nf_n = sizes["MN1"]
    model_p, w_p, l_p, _ = sizes["MP1"]
    column_n = mos.column_width(r, mos.stacks(r, w_n))
    column_p = mos.column_width(r, mos.stacks(r, w_p))
    length_n = mos.length(r, w_n, l_n, nf_n)

    # The pull-up gate pads sit side by side under the shared source, and
    # the pull-down groups keep poly spacing from them.
    pad_offset = snap(r["poly.2"] / 2 + pad_half)
    gap_half = snap(pad_offset + pad_half + r["poly.2"] - column_n)
    pd_x0 = snap(island_x1 + r["difftap.9"] + r["poly.4"] + r["poly.1a"] + r["poly.4"])
    middle = snap(max(pd_x0 + length_n + gap_half,
                      notch_x1 + r["difftap.8"] + column_p + l_p + column_p / 2))

    mn1 = mos.draw(canvas, model_n, middle - gap_half - length_n, lv.lvt_bottom, w_n, l_n, nf_n,
                   li_low=lv.li_low, li_high=nmos_li_high)
    mn2 = mos.draw(canvas, model_n, middle + gap_half, lv.lvt_bottom, w_n, l_n, nf_n,
                   li_low=lv.li_low, li_high=nmos_li_high)
    pull_up = mos.draw(canvas, model_p, middle - column_p * 1.5 - l_p, lv.pdiff_bottom, w_p, l_p, 2,
                       li_low=pmos_li_low, li_high=lv.li_high)

    # pull-down gates joined by a poly bar along the contact row
    for group in (mn1, mn2):
        shifter.gate_bar(canvas, group.gates, contact_y)

    # A reaches the MN1 bar past the end of its diffusion
    drop_x = snap(mn1.diff.x0 - r["poly.4"] - canvas.sections["poly"].width / 2)
    a_y = snap((a_y0 + a_y1) / 2)
    canvas.wire("poly", (mni.gates[0].x0, a_y), (drop_x, a_y), (drop_x, contact_y), (mn1.gates[0].x1, contact_y))

    # sources: pull-downs start with VGND on MN1 and with a drain on MN2
    mn1_drains = mn1.columns[1::2]
    mn2_drains = mn2.columns[0::2]
    for column in mn1.columns[0::2] + mn2.columns[1::2]:
        pair.strap(canvas, column, 0.0)
    pair.strap(canvas, pull_up.columns[1], CELL_HEIGHT)

    # pad of the MN2 gate (AB) at its left end
    _, mn2_pad = canvas.poly_contact(snap(mn2.gates[0].x0 + pad_half), contact_y)

    # pull-up gates: MP1 (R) and MP2 (L) pads under the shared source
    mp1_gate, mp2_gate = pull_up.gates
    mp1_poly, mp1_pad = canvas.poly_contact(snap(middle - pad_offset), contact_y)
    mp2_poly, mp2_pad = canvas.poly_contact(snap(middle + pad_offset), contact_y)
    canvas.rect("POLY_DRAWING", mp1_poly.x0, mp1_poly.y0, mp1_gate.x1, mp1_gate.y0)
    canvas.rect("POLY_DRAWING", mp2_gate.x0, mp2_poly.y0, mp2_poly.x1, mp2_gate.y0)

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
    canvas.wire("met1", (ab_low.xc, ab_low.yc), (ab_low.xc, top_track_y), (mn2_gate_m1.xc, top_track_y),
                (mn2_gate_m1.xc, mn2_gate_m1.yc))

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    right = max(box.x1 for boxes in canvas.shapes.values() for box in boxes)
    canvas.resize(math.ceil((right + r.half("difftap.3")) / SITE_WIDTH - 1e-6))
    canvas.rails()
    canvas.vddl_track()
    return canvas


@gf.cell(set_name=False)
def lsup_dcvs_1(sizes: dict | None = None) -> gf.Component:
    """lsup_dcvs_1 as a gdsfactory Component; sizes replace entries of SIZES."""
    return build(pdk.relaxed(), sizes).component(sizes)
