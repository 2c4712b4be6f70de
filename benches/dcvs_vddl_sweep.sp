lsup_dcvs_1 VDDL sweep on the schematic
* ----------------------------------------------------------------------------
* dcvs_vddl_sweep.sp   output levels of lsup_dcvs_1 against VDDL
* ----------------------------------------------------------------------------
* Runs in build/study/CORNER beside a corner.spice that holds the .lib line of
* that corner, as make dcvs-sweep sets it up for tt and ss.

.include corner.spice
.include ../../../cells/lsup_dcvs_1.cdl
.temp 27

.param vddl   = 0.40
.param afirst = 0

* ----------------------------------------------------------------------------
* Supplies, input and load
* ----------------------------------------------------------------------------

VGND VGND 0    0
VPWR VPWR VGND 1.8
VDDL VDDL VGND {vddl}

* A starts low (afirst = 0) or high (afirst = 1) and toggles at 0.5 us, 1 MHz
VA A VGND PULSE({afirst*vddl} {(1-afirst)*vddl} 0.5u 1n 1n 499n 1u)

XDUT A VDDL VGND VPWR Y lsup_dcvs_1

* one inverter on VDDH as load
XMNL YL Y VGND VGND sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XMPL YL Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15

* ----------------------------------------------------------------------------
* Sweep: levels over the last 10% of each half-period of the third period
* ----------------------------------------------------------------------------

.control
set num_threads=1
foreach first 0 1
  alterparam afirst = $first
  if $first = 0
    let t_low  = 2.95u
    let t_high = 2.45u
  else
    let t_low  = 2.45u
    let t_high = 2.95u
  end
  let t_low_end  = t_low + 50n
  let t_high_end = t_high + 50n

  let mv = 300
  while mv <= 700
    let volts = mv / 1000
    alterparam vddl = $&volts
    reset
    tran 0.1n 3u 0 1n
    meas tran out_low_v  max v(y) from=$&t_low  to=$&t_low_end
    meas tran out_high_v min v(y) from=$&t_high to=$&t_high_end
    echo "LEVELS first=$first vddl_mv=$&mv out_low_v=$&out_low_v out_high_v=$&out_high_v"
    let mv = mv + 10
  end
end
.endc

.end
