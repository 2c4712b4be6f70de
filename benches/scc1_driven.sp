lsup_scc_1 driven bench, 1 MHz, A from the stated lvt driver on VDDL
* ----------------------------------------------------------------------------
* scc1_driven.sp   lsup_scc_1 through the stated driver
* ----------------------------------------------------------------------------
* signoff supplies the models, .temp, vdd, vddl and the cell. The run writes
* wave.txt and static.txt, and python -m safesize.figures prints the figures.

.param driver_um = 4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VGND  VGND  0    0
VPWR  VPWR  VGND {vdd}
VDDL  VDDL  VGND {vddl}
VDRV  VDRV  VGND {vddl}
VDRV0 VDRV0 VGND {vddl}
VLOAD VLOAD VGND {vdd}

* ----------------------------------------------------------------------------
* Driver: IN is the ideal inverse of A, so A starts low and rises at 0.5 us
* ----------------------------------------------------------------------------

VIN IN VGND DC {vddl} PULSE({vddl} 0 0.5u 1n 1n 499n 1u)

XDRVN A IN VGND VGND sky130_fd_pr__nfet_01v8_lvt W={driver_um}   L=0.35
XDRVP A IN VDRV VDRV sky130_fd_pr__pfet_01v8_lvt W={2*driver_um} L=0.35

* the same driver with nothing on its output, for its own power
XDRVN0 A0 IN VGND  VGND  sky130_fd_pr__nfet_01v8_lvt W={driver_um}   L=0.35
XDRVP0 A0 IN VDRV0 VDRV0 sky130_fd_pr__pfet_01v8_lvt W={2*driver_um} L=0.35

* ----------------------------------------------------------------------------
* Shifter and one inverter on VDDH as load
* ----------------------------------------------------------------------------

XDUT A VDDL VGND VPWR Y lsup_scc_1

XMNL YL Y VGND  VGND  sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XMPL YL Y VLOAD VLOAD sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15

* ----------------------------------------------------------------------------
* Three periods, then the supply power with A held low and held high
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Gear integration keeps the saved source currents free of trapezoidal
* ringing, and a 0.25 ns step resolves the output edges.
option method=gear
tran 0.1n 3u 0 0.25n
wrdata wave.txt v(a) v(y) v(vpwr) i(vpwr) v(vddl) i(vddl) v(vdrv) i(vdrv) v(vdrv0) i(vdrv0)

op
let watts = -(v(vpwr)*i(vpwr) + v(vddl)*i(vddl) + v(vdrv)*i(vdrv))
echo "a_low $&watts" > static.txt
alter @vin[dc] = 0
op
let watts = -(v(vpwr)*i(vpwr) + v(vddl)*i(vddl) + v(vdrv)*i(vdrv))
echo "a_high $&watts" >> static.txt
.endc

.end
