lsup_dcvs_1 paper bench, 1 MHz, A from an ideal 0 to VDDL square wave
* ----------------------------------------------------------------------------
* dcvs1_paper.sp   lsup_dcvs_1 in the reference paper's conditions
* ----------------------------------------------------------------------------
* signoff supplies the models, .temp, vdd, vddl and the cell. The run writes
* wave.txt and static.txt, and python -m safesize.figures prints the figures.
* The ideal source sinks any current that flows out of A, so these figures are
* for the comparison with the paper only.

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------

VGND  VGND  0    0
VPWR  VPWR  VGND {vdd}
VDDL  VDDL  VGND {vddl}
VLOAD VLOAD VGND {vdd}

* A starts low and rises at 0.5 us
VA A VGND DC 0 PULSE(0 {vddl} 0.5u 1n 1n 499n 1u)

* ----------------------------------------------------------------------------
* Shifter and one inverter on VDDH as load
* ----------------------------------------------------------------------------

XDUT A VDDL VGND VPWR Y lsup_dcvs_1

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
wrdata wave.txt v(a) v(y) v(vpwr) i(vpwr) v(vddl) i(vddl) i(va)

op
let watts = -(v(vpwr)*i(vpwr) + v(vddl)*i(vddl))
echo "a_low $&watts" > static.txt
let held = v(vddl)
alter @va[dc] = $&held
op
let watts = -(v(vpwr)*i(vpwr) + v(vddl)*i(vddl))
echo "a_high $&watts" >> static.txt
.endc

.end
