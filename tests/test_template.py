# ----------------------------------------------------------------------------
# test_template.py   width limit, levels and cross-sections
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from safesize import mos, pdk, rules, template
from safesize.canvas import Canvas
from safesize.cells import lsup_dcvs_1


def test_width_limit_accepts_52_sites(relaxed):
    assert template.check_sites(52) == 52
    assert Canvas("wide", 52, relaxed).width == pytest.approx(23.92)


@pytest.mark.parametrize("sites", [53, 0, 2.5])
def test_width_limit_refuses(sites, relaxed):
    with pytest.raises(template.WidthError):
        template.check_sites(sites)
    with pytest.raises(template.WidthError):
        Canvas("wide", sites, relaxed)


def test_generator_refuses_a_dcvs_over_the_limit(relaxed):
    pull_down = ("nfet_01v8_lvt", 1.63, 0.35, 14)
    with pytest.raises(mos.DeviceError, match="52-site"):
        lsup_dcvs_1.build(relaxed, {"MN1": pull_down, "MN2": pull_down})


def test_levels_keep_the_band_rules(relaxed):
    levels = template.levels(relaxed)
    assert levels.pdiff_bottom - levels.ndiff_top >= relaxed["lvtn.4b"] + relaxed["lvtn.9"] + relaxed["hvtp.3"]
    assert levels.contact_bottom - levels.ndiff_top == pytest.approx(relaxed["licon.14"])
    assert levels.pdiff_bottom - levels.contact_top >= relaxed["licon.14"]
    assert levels.ndiff_bottom == pytest.approx(0.275)
    assert template.NWELL_Y - levels.ndiff_top >= relaxed["difftap.9"]


def test_cross_sections_take_relaxed_widths(relaxed):
    sections = pdk.cross_sections(relaxed)
    assert sections["poly"]().width == relaxed["poly.1a"]
    assert sections["li1"]().width == relaxed["li.1"]
    assert sections["met1"]().width == relaxed["m1.1"]
    assert sections["met2"]().width == relaxed["m2.1"]


def with_values(relaxed, **values):
    """The relaxed table with some values replaced, names given with _ for ."""
    table = dict(relaxed._rules)
    for key, value in values.items():
        name = key.replace("_", ".")
        table[name] = dataclasses.replace(table[name], relaxed=value)
    return rules.Relaxed(table)


def test_band_takes_the_greatest_term_in_either_order(relaxed):
    # threshold implants set the band, then the pad under a gate does
    implant_first = with_values(relaxed, lvtn_9=0.60)
    pad_first = with_values(relaxed, poly_2=0.45)
    implant_band = implant_first["lvtn.4b"] + 0.60 + implant_first["hvtp.3"]
    pad_band = (pad_first["licon.14"] + pad_first["licon.1"] + pad_first["licon.8"] + 0.45
                + pad_first["poly.8"])
    for table, band in ((implant_first, implant_band), (pad_first, pad_band)):
        levels = template.levels(table)
        assert levels.pdiff_bottom - levels.ndiff_top == pytest.approx(band)
    assert implant_band > 0.85 and pad_band > 0.85
