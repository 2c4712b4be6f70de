# ----------------------------------------------------------------------------
# layers.py   SKY130 layer map for the drawn cells
# ----------------------------------------------------------------------------

from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer


class SafesizeLayers(LayerMap):
    """The kit's GDS layer and datatype for every layer that the cells draw."""

    # wells and active
    NWELL_DRAWING:      Layer = (64, 20)
    DIFF_DRAWING:       Layer = (65, 20)
    TAP_DRAWING:        Layer = (65, 44)

    # implants and threshold adjust
    NSDM_DRAWING:       Layer = (93, 44)
    PSDM_DRAWING:       Layer = (94, 20)
    LVTN_DRAWING:       Layer = (125, 44)
    HVTP_DRAWING:       Layer = (78, 44)
    NPC_DRAWING:        Layer = (95, 20)

    # gate and local interconnect
    POLY_DRAWING:       Layer = (66, 20)
    LICON1_DRAWING:     Layer = (66, 44)
    LI1_DRAWING:        Layer = (67, 20)
    LI1_LABEL:          Layer = (67, 5)
    LI1_PIN:            Layer = (67, 16)

    # metals
    MCON_DRAWING:       Layer = (67, 44)
    MET1_DRAWING:       Layer = (68, 20)
    MET1_LABEL:         Layer = (68, 5)
    MET1_PIN:           Layer = (68, 16)
    VIA_DRAWING:        Layer = (68, 44)
    MET2_DRAWING:       Layer = (69, 20)
    MET2_LABEL:         Layer = (69, 5)
    MET2_PIN:           Layer = (69, 16)
    VIA2_DRAWING:       Layer = (69, 44)
    MET3_DRAWING:       Layer = (70, 20)
    MET3_LABEL:         Layer = (70, 5)
    MET3_PIN:           Layer = (70, 16)

    # cell outline
    AREAID_STANDARDC:   Layer = (81, 4)


LAYERS = SafesizeLayers

# Drawing, pin and label layers of each routing layer
PIN_LAYERS = {
    "li1":  (LAYERS.LI1_DRAWING, LAYERS.LI1_PIN, LAYERS.LI1_LABEL),
    "met1": (LAYERS.MET1_DRAWING, LAYERS.MET1_PIN, LAYERS.MET1_LABEL),
    "met2": (LAYERS.MET2_DRAWING, LAYERS.MET2_PIN, LAYERS.MET2_LABEL),
    "met3": (LAYERS.MET3_DRAWING, LAYERS.MET3_PIN, LAYERS.MET3_LABEL),
}
