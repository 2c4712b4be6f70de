* ----------------------------------------------------------------------------
* fill_1.cdl   one-site filler with rails, wells and implants
* ----------------------------------------------------------------------------

* The filler holds no device: its rails only carry VPWR and VGND through.
.SUBCKT fill_1 VGND VPWR
.ENDS fill_1
