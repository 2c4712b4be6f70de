second check of the device choice figures
* ----------------------------------------------------------------------------
* second_check.sp   independent simulations behind the bench figures
* ----------------------------------------------------------------------------
* Runs beside a corner.spice (the .lib line) and a bench.spice that holds the
* bench's own figures as parameters, both written by test_device_bench.py.

.include corner.spice
.include bench.spice
.temp 27
.option gmin=1e-18

* ----------------------------------------------------------------------------
* inv_1, nfet_01v8 and pfet_01v8_hvt as drawn
* ----------------------------------------------------------------------------

.subckt inv A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
.ends inv

.subckt buf A X VPWR VGND
XMN1 B A VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP1 B A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
XMNA X B VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.1221 as=0.2442 pd=1.07 ps=2.14
XMNB X B VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.1221 as=0.2442 pd=1.07 ps=2.14
XMPA X B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.1518 as=0.3036 pd=1.25 ps=2.50
XMPB X B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.1518 as=0.3036 pd=1.25 ps=2.50
.ends buf

VGND VGND 0    0
VPWR VPWR VGND 1.8

* ----------------------------------------------------------------------------
* Threshold: output at the bench's threshold and 50 mV either side
* ----------------------------------------------------------------------------

VAT AT VGND {threshold}
VAB AB VGND {threshold - 0.05}
VAA AA VGND {threshold + 0.05}
XT AT YT VPWR VGND inv
XB AB YB VPWR VGND inv
XA AA YA VPWR VGND inv

* ----------------------------------------------------------------------------
* Leakage: the off device of each state on its own
* ----------------------------------------------------------------------------

VNOFF NDRAIN VGND 1.8
XNOFF NDRAIN VGND VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
VPOFF PDRAIN VGND 0
XPOFF PDRAIN VPWR VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50

* ----------------------------------------------------------------------------
* FO4 chains written out copy by copy
* ----------------------------------------------------------------------------

VIN IN VGND PULSE(0 1.8 0.1n 50p 50p 0.95n 2n)

XS  IN D  VPWR VGND inv
XS1 D  S1 VPWR VGND inv
XS2 D  S2 VPWR VGND inv
XS3 D  S3 VPWR VGND inv
XU  D  Y  VPWR VGND inv
XL1 Y  L1 VPWR VGND inv
XL2 Y  L2 VPWR VGND inv
XL3 Y  L3 VPWR VGND inv
XL4 Y  L4 VPWR VGND inv

XBS  IN BD  VPWR VGND inv
XBS1 BD BS1 VPWR VGND inv
XBS2 BD BS2 VPWR VGND inv
XBS3 BD BS3 VPWR VGND inv
XBU  BD BX  VPWR VGND buf
XBL1 BX BL1 VPWR VGND inv
XBL2 BX BL2 VPWR VGND inv
XBL3 BX BL3 VPWR VGND inv
XBL4 BX BL4 VPWR VGND inv
XBL5 BX BL5 VPWR VGND inv
XBL6 BX BL6 VPWR VGND inv
XBL7 BX BL7 VPWR VGND inv
XBL8 BX BL8 VPWR VGND inv

* ----------------------------------------------------------------------------
* tie_1 on its own supply, which ramps up from zero in the transient
* ----------------------------------------------------------------------------

VTIE TSUP VGND PWL(0 0 1n 1.8)
XTP HI LO TSUP TSUP sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
XTN LO HI VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

option abstol=1e-16
op
let out_at     = v(yt)
let out_below  = v(yb)
let out_above  = v(ya)
let nmos_off   = -i(vnoff)
let pmos_off   = i(vpoff)
echo "check.threshold.out_at = $&out_at"
echo "check.threshold.out_below = $&out_below"
echo "check.threshold.out_above = $&out_above"
echo "check.leak.nmos_off = $&nmos_off"
echo "check.leak.pmos_off = $&pmos_off"

option abstol=1e-12
tran 1p 2n
wrdata fo4.txt v(d) v(y) v(bd) v(bx)
let high = v(hi)[length(v(hi)) - 1]
let low  = v(lo)[length(v(lo)) - 1]
echo "check.tie.hi = $&high"
echo "check.tie.lo = $&low"
.endc

.end
