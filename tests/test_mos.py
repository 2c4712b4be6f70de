# ----------------------------------------------------------------------------
# test_mos.py   MOS generator contacts and limits
# ----------------------------------------------------------------------------

import pytest

from safesize import mos
from safesize.canvas import Canvas


def licons_in(canvas, column):
    return [box for box in canvas.shapes["LICON1_DRAWING"]
            if column.x0 <= box.x0 and box.x1 <= column.x1 and column.y0 <= box.y0 and box.y1 <= column.y1]


def test_least_width_device_puts_contacts_side_by_side(relaxed):
    canvas = Canvas("device", 10, relaxed)
    device = mos.draw(canvas, "nfet_01v8_lvt", 1.0, 0.5, 0.42, 0.18)
    for column in device.columns:
        cuts = licons_in(canvas, column)
        assert len(cuts) == 2
        assert cuts[0].y0 == cuts[1].y0 and cuts[0].x0 != cuts[1].x0
    assert device.diff.width == pytest.approx(2 * 0.70 + 0.18)


def test_wide_device_stacks_contacts(relaxed):
    canvas = Canvas("device", 10, relaxed)
    device = mos.draw(canvas, "pfet_01v8_hvt", 1.0, 2.76, 0.90, 0.18, nf=3)
    assert len(device.gates) == 3 and len(device.columns) == 4
    for column in device.columns:
        cuts = licons_in(canvas, column)
        assert len(cuts) >= 2
        assert len({box.x0 for box in cuts}) == 1


@pytest.mark.parametrize("model, w, l, nf", [
    ("nfet_01v8_lvt", 0.415, 0.18, 1),
    ("nfet_01v8_lvt", 0.42, 0.175, 1),
    ("pfet_01v8_lvt", 0.42, 0.30, 1),
    ("nfet_01v8", 0.42, 0.18, 0),
    ("nfet_01v8_nokit", 0.42, 0.18, 1),
])
def test_generator_refuses_devices_past_the_limits(relaxed, model, w, l, nf):
    with pytest.raises(mos.DeviceError):
        mos.draw(Canvas("device", 10, relaxed), model, 1.0, 0.5, w, l, nf)


def test_threshold_implant_keeps_off_the_row_edges(relaxed):
    levels = Canvas("device", 10, relaxed).levels
    assert levels.lvt_bottom == pytest.approx(0.40) and levels.hvt_top == pytest.approx(3.68)
    mos.draw(Canvas("device", 10, relaxed), "nfet_01v8_lvt", 1.0, levels.lvt_bottom, 1.0, 0.35)
    mos.draw(Canvas("device", 10, relaxed), "pfet_01v8_hvt", 1.0, levels.hvt_top - 0.9, 0.9, 0.18)
    with pytest.raises(mos.DeviceError, match="row edge"):
        mos.draw(Canvas("device", 10, relaxed), "nfet_01v8_lvt", 1.0, levels.lvt_bottom - 0.005, 1.0, 0.35)
    with pytest.raises(mos.DeviceError, match="row edge"):
        mos.draw(Canvas("device", 10, relaxed), "pfet_01v8_hvt", 1.0, levels.hvt_top - 0.895, 0.9, 0.18)
    mos.draw(Canvas("device", 10, relaxed), "nfet_01v8", 1.0, levels.ndiff_bottom, 1.0, 0.18)


def test_series_gates_share_uncontacted_diffusion(relaxed):
    canvas = Canvas("device", 20, relaxed)
    device = mos.draw(canvas, "pfet_01v8_hvt", 1.0, 2.76, 0.47, 2.0, nf=6, series=3)
    assert len(device.gates) == 6 and len(device.columns) == 3
    for left, right in zip(device.gates, device.gates[1:]):
        gap = right.x0 - left.x1
        inside = any(column.x0 >= left.x1 and column.x1 <= right.x0 for column in device.columns)
        assert gap == pytest.approx(mos.column_width(relaxed, False) if inside else relaxed["poly.2"])
    assert device.diff.width == pytest.approx(mos.length(relaxed, 0.47, 2.0, 6, series=3))
    assert len(canvas.shapes["LICON1_DRAWING"]) == 3 * 2


def test_series_groups_must_divide_the_fingers(relaxed):
    with pytest.raises(mos.DeviceError, match="in series"):
        mos.draw(Canvas("device", 20, relaxed), "pfet_01v8_hvt", 1.0, 2.76, 0.47, 2.0, nf=5, series=2)
