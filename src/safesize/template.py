# ----------------------------------------------------------------------------
# template.py   row template shared by every cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from safesize.rules import GRID_UM

# ----------------------------------------------------------------------------
# Fixed template values
# ----------------------------------------------------------------------------

SITE_NAME     = "safesize_site"
SITE_WIDTH    = 0.46
CELL_HEIGHT   = 4.08
RAIL_WIDTH    = 0.48
MAX_SITES     = 52

# The n-well line sits well above mid-height, so the NMOS band is 1.6 times as
# tall as the PMOS band. Shifters need wide pull-downs against weak pull-ups.
NWELL_Y       = 2.56

# VDDL runs on met2 at mid-height, so flipped and unflipped rows agree.
VDDL_Y        = 2.04
VDDL_WIDTH    = 0.48


class WidthError(ValueError):
    """A cell wider than the row template allows."""


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def check_sites(sites):
    """Refuse a cell that a tap on either side can not serve."""
    if int(sites) != sites or sites < 1:
        raise WidthError(f"{sites} sites is not a whole, positive count")
    if sites > MAX_SITES:
        raise WidthError(f"{sites} sites is over the {MAX_SITES}-site limit "
                         f"({MAX_SITES * SITE_WIDTH:.2f} um)")
    return int(sites)


def site_centres(sites):
    return [snap(SITE_WIDTH / 2 + index * SITE_WIDTH) for index in range(sites)]


# ----------------------------------------------------------------------------
# Levels derived from the relaxed rules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Levels:
    li_rail_half:   float   # li1 under each met1 rail, half its height
    li_low:         float   # lowest y of li1 that is not a rail
    li_high:        float
    met1_low:       float   # lowest y of met1 that is not a rail
    met1_high:      float
    ndiff_bottom:   float
    ndiff_top:      float
    pdiff_bottom:   float
    pdiff_top:      float
    lvt_bottom:     float   # lowest diffusion of an lvt device
    hvt_top:        float   # highest diffusion of an hvt device
    contact_bottom: float   # poly contact row, licon edges
    contact_top:    float
    implant_y:      float   # nsdm below, psdm above


def levels(relaxed):
    r = relaxed
    cut = r["licon.1"]
    li_rail_half = snap(r["ct.1"] / 2 + r["ct.4"])
    ndiff_bottom = snap(r.half("poly.2") + r["poly.8"])
    pdiff_bottom = snap(NWELL_Y + r["difftap.8"])

    # The band between the diffusions holds the poly contact row, keeps lvt
    # pull-downs clear of hvt pull-ups, and lets a pad sit under a PMOS gate.
    band = max(2 * r["licon.14"] + cut,
               r["licon.14"] + cut + r["licon.9"] + r["psd.5a"],
               r["lvtn.4b"] + r["lvtn.9"] + r["hvtp.3"],
               r["difftap.9"] + r["difftap.8"],
               r["licon.14"] + cut + r["licon.8"] + r["poly.2"] + r["poly.8"])
    ndiff_top = snap(pdiff_bottom - band)
    contact_bottom = snap(ndiff_top + r["licon.14"])

    return Levels(
        li_rail_half   = li_rail_half,
        li_low         = snap(li_rail_half + r["li.3"]),
        li_high        = snap(CELL_HEIGHT - li_rail_half - r["li.3"]),
        met1_low       = snap(RAIL_WIDTH / 2 + r["m1.2"]),
        met1_high      = snap(CELL_HEIGHT - RAIL_WIDTH / 2 - r["m1.2"]),
        ndiff_bottom   = ndiff_bottom,
        ndiff_top      = ndiff_top,
        pdiff_bottom   = pdiff_bottom,
        pdiff_top      = snap(CELL_HEIGHT - ndiff_bottom),
        lvt_bottom     = snap(max(ndiff_bottom, r.half("lvtn.2") + r["lvtn.4b"])),
        hvt_top        = snap(min(CELL_HEIGHT - ndiff_bottom, CELL_HEIGHT - r.half("hvtp.2") - r["hvtp.3"])),
        contact_bottom = contact_bottom,
        contact_top    = snap(contact_bottom + cut),
        implant_y      = NWELL_Y,
    )
