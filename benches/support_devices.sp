support cell device choice at one corner
* ----------------------------------------------------------------------------
* support_devices.sp   device candidates of inv_1, buf_2 and tie_1
* ----------------------------------------------------------------------------
* Runs in build/study/devices/CORNER beside a corner.spice that holds the .lib
* line of that corner, as make device-choice sets it up for tt and ss.
* Candidates are named NMOS_PMOS by threshold flavour: svt is nfet_01v8 or
* pfet_01v8, lvt is nfet_01v8_lvt or pfet_01v8_lvt, hvt is pfet_01v8_hvt.

.include corner.spice
.temp 27

* The svt NMOS leaks under 0.1 pA, so the default gmin of 1e-12 S across every
* junction would add about 1.8 pA at 1.8 V and hide it.
.option gmin=1e-18

* ----------------------------------------------------------------------------
* Inverter candidates at the drawn sizes
* ----------------------------------------------------------------------------
* Diffusion areas and perimeters follow the generator's 0.33 um contact column
* on each side of a single finger (W 0.74 um: 0.2442 um2, 2.14 um; W 0.92 um:
* 0.3036 um2, 2.50 um). pfet_01v8_lvt is 0.35 um long and is a comparison point
* only, since it is never drawn in the row's PMOS band.

.subckt inv_svt_hvt A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
.ends inv_svt_hvt

.subckt inv_svt_svt A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8     W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
.ends inv_svt_svt

.subckt inv_svt_lvt A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.92 L=0.35 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
.ends inv_svt_lvt

.subckt inv_lvt_hvt A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
.ends inv_lvt_hvt

.subckt inv_lvt_svt A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8     W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
.ends inv_lvt_svt

.subckt inv_lvt_lvt A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.92 L=0.35 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
.ends inv_lvt_lvt

* ----------------------------------------------------------------------------
* buf_2 and tie_1 with the drawn devices, tie_1 also with the other flavours
* ----------------------------------------------------------------------------
* The output stage of buf_2 has two fingers that share the drain column in the
* middle, so each finger carries half of that column.

.subckt buf_2 A X VPWR VGND
XMN1 B A VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
XMP1 B A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
XMN2 X B VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.1221 as=0.2442 pd=1.07 ps=2.14 m=2
XMP2 X B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.1518 as=0.3036 pd=1.25 ps=2.50 m=2
.ends buf_2

.subckt tie_svt_hvt HI LO VPWR VGND
XMP HI LO VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
XMN LO HI VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
.ends tie_svt_hvt

.subckt tie_svt_svt HI LO VPWR VGND
XMP HI LO VPWR VPWR sky130_fd_pr__pfet_01v8     W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
XMN LO HI VGND VGND sky130_fd_pr__nfet_01v8     W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
.ends tie_svt_svt

.subckt tie_lvt_hvt HI LO VPWR VGND
XMP HI LO VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18 ad=0.3036 as=0.3036 pd=2.50 ps=2.50
XMN LO HI VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.18 ad=0.2442 as=0.2442 pd=2.14 ps=2.14
.ends tie_lvt_hvt

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------

VGND VGND 0    0
VPWR VPWR VGND 1.8

* IN steps up at 0.1 ns and down at 1.1 ns, 50 ps edges
VIN  IN   VGND PULSE(0 1.8 0.1n 50p 50p 0.95n 2n)
VA   A    VGND 0

* ----------------------------------------------------------------------------
* DC transfer and leakage, one supply for each candidate
* ----------------------------------------------------------------------------

VDD_svt_hvt SUP_svt_hvt VGND 1.8
VDD_svt_svt SUP_svt_svt VGND 1.8
VDD_svt_lvt SUP_svt_lvt VGND 1.8
VDD_lvt_hvt SUP_lvt_hvt VGND 1.8
VDD_lvt_svt SUP_lvt_svt VGND 1.8
VDD_lvt_lvt SUP_lvt_lvt VGND 1.8

XC_svt_hvt A YC_svt_hvt SUP_svt_hvt VGND inv_svt_hvt
XC_svt_svt A YC_svt_svt SUP_svt_svt VGND inv_svt_svt
XC_svt_lvt A YC_svt_lvt SUP_svt_lvt VGND inv_svt_lvt
XC_lvt_hvt A YC_lvt_hvt SUP_lvt_hvt VGND inv_lvt_hvt
XC_lvt_svt A YC_lvt_svt SUP_lvt_svt VGND inv_lvt_svt
XC_lvt_lvt A YC_lvt_lvt SUP_lvt_lvt VGND inv_lvt_lvt

* ----------------------------------------------------------------------------
* FO4 delay chains
* ----------------------------------------------------------------------------
* A stage of the candidate with a fanout of four (the DUT and three copies)
* shapes the edge into D, and the DUT drives four copies from D to Y.

XS_svt_hvt  IN         D_svt_hvt  VPWR VGND inv_svt_hvt
XSL_svt_hvt D_svt_hvt  DL_svt_hvt VPWR VGND inv_svt_hvt m=3
XU_svt_hvt  D_svt_hvt  Y_svt_hvt  VPWR VGND inv_svt_hvt
XL_svt_hvt  Y_svt_hvt  YL_svt_hvt VPWR VGND inv_svt_hvt m=4

XS_svt_svt  IN         D_svt_svt  VPWR VGND inv_svt_svt
XSL_svt_svt D_svt_svt  DL_svt_svt VPWR VGND inv_svt_svt m=3
XU_svt_svt  D_svt_svt  Y_svt_svt  VPWR VGND inv_svt_svt
XL_svt_svt  Y_svt_svt  YL_svt_svt VPWR VGND inv_svt_svt m=4

XS_svt_lvt  IN         D_svt_lvt  VPWR VGND inv_svt_lvt
XSL_svt_lvt D_svt_lvt  DL_svt_lvt VPWR VGND inv_svt_lvt m=3
XU_svt_lvt  D_svt_lvt  Y_svt_lvt  VPWR VGND inv_svt_lvt
XL_svt_lvt  Y_svt_lvt  YL_svt_lvt VPWR VGND inv_svt_lvt m=4

XS_lvt_hvt  IN         D_lvt_hvt  VPWR VGND inv_lvt_hvt
XSL_lvt_hvt D_lvt_hvt  DL_lvt_hvt VPWR VGND inv_lvt_hvt m=3
XU_lvt_hvt  D_lvt_hvt  Y_lvt_hvt  VPWR VGND inv_lvt_hvt
XL_lvt_hvt  Y_lvt_hvt  YL_lvt_hvt VPWR VGND inv_lvt_hvt m=4

XS_lvt_svt  IN         D_lvt_svt  VPWR VGND inv_lvt_svt
XSL_lvt_svt D_lvt_svt  DL_lvt_svt VPWR VGND inv_lvt_svt m=3
XU_lvt_svt  D_lvt_svt  Y_lvt_svt  VPWR VGND inv_lvt_svt
XL_lvt_svt  Y_lvt_svt  YL_lvt_svt VPWR VGND inv_lvt_svt m=4

XS_lvt_lvt  IN         D_lvt_lvt  VPWR VGND inv_lvt_lvt
XSL_lvt_lvt D_lvt_lvt  DL_lvt_lvt VPWR VGND inv_lvt_lvt m=3
XU_lvt_lvt  D_lvt_lvt  Y_lvt_lvt  VPWR VGND inv_lvt_lvt
XL_lvt_lvt  Y_lvt_lvt  YL_lvt_lvt VPWR VGND inv_lvt_lvt m=4

* buf_2 from an FO4 inv_1 stage into eight inv_1 inputs (FO4 of its output stage)
XS_buf   IN    D_buf  VPWR VGND inv_svt_hvt
XSL_buf  D_buf DL_buf VPWR VGND inv_svt_hvt m=3
XU_buf   D_buf X_buf  VPWR VGND buf_2
XL_buf   X_buf XL_buf VPWR VGND inv_svt_hvt m=8

* ----------------------------------------------------------------------------
* tie_1, one supply for each
* ----------------------------------------------------------------------------

VT_svt_hvt TSUP_svt_hvt VGND 1.8
VT_svt_svt TSUP_svt_svt VGND 1.8
VT_lvt_hvt TSUP_lvt_hvt VGND 1.8

XT_svt_hvt HI_svt_hvt LO_svt_hvt TSUP_svt_hvt VGND tie_svt_hvt
XT_svt_svt HI_svt_svt LO_svt_svt TSUP_svt_svt VGND tie_svt_svt
XT_lvt_hvt HI_lvt_hvt LO_lvt_hvt TSUP_lvt_hvt VGND tie_lvt_hvt

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Each measure is cleared first, so that a failed one prints no value instead
* of the previous candidate's.

* The supply currents are near 1e-13 A, under the default abstol of 1e-12 A, so
* the DC solutions tighten abstol to 1e-16 A. The transient keeps the default,
* with which it converges.

* threshold and leakage from the DC transfer, A low at index 0 and high at the end
option abstol=1e-16
dc VA 0 1.8 2m
let last = length(v(a)) - 1
foreach pair svt_hvt svt_svt svt_lvt lvt_hvt lvt_svt lvt_lvt
  unlet threshold
  meas dc threshold find v(a) when v(yc_{$pair})=v(a)
  let supply    = -i(vdd_{$pair})
  let leak_low  = supply[0]
  let leak_high = supply[last]
  echo "inv.{$pair}.threshold = $&threshold"
  echo "inv.{$pair}.leak_a_low = $&leak_low"
  echo "inv.{$pair}.leak_a_high = $&leak_high"
end

* delays, 50% to 50%, Y rises on the falling edge of D
option abstol=1e-12
tran 1p 2n
foreach pair svt_hvt svt_svt svt_lvt lvt_hvt lvt_svt lvt_lvt
  unlet rise fall
  meas tran rise trig v(d_{$pair}) val=0.9 fall=1 targ v(y_{$pair}) val=0.9 rise=1
  meas tran fall trig v(d_{$pair}) val=0.9 rise=1 targ v(y_{$pair}) val=0.9 fall=1
  echo "inv.{$pair}.rise = $&rise"
  echo "inv.{$pair}.fall = $&fall"
end

* buf_2 does not invert, so X rises on the rising edge of D
unlet rise fall
meas tran rise trig v(d_buf) val=0.9 rise=1 targ v(x_buf) val=0.9 rise=1
meas tran fall trig v(d_buf) val=0.9 fall=1 targ v(x_buf) val=0.9 fall=1
echo "buf.svt_hvt.rise = $&rise"
echo "buf.svt_hvt.fall = $&fall"

* tie levels and supply current at the operating point
option abstol=1e-16
op
foreach pair svt_hvt svt_svt lvt_hvt
  let high = v(hi_{$pair})
  let low  = v(lo_{$pair})
  let leak = -i(vt_{$pair})
  echo "tie.{$pair}.hi = $&high"
  echo "tie.{$pair}.lo = $&low"
  echo "tie.{$pair}.leak = $&leak"
end
.endc

.end
