second reading of a shifter bench run from its saved raw file
* ----------------------------------------------------------------------------
* crossings.sp   delays, levels and charges read again by ngspice
* ----------------------------------------------------------------------------
* Runs in a folder holding wave.raw, written by a copy of the bench deck in
* the same run as its wave.txt. The harness defines y_after_a_fall and
* y_after_a_rise (rise or fall) with -D, and driver or input for the driven
* and paper decks. Periods 1 and 2 of the 3 us run are read.

.control
load wave.raw

let half_l = mean(v(vddl)) / 2
let half_h = mean(v(vpwr)) / 2
let last   = length(time) - 1
let t_end  = time[last]
print t_end half_l half_h

* ----------------------------------------------------------------------------
* Delays, from A at VDDL/2 to Y at VDDH/2, each edge of each period
* ----------------------------------------------------------------------------

meas tran after_fall_1 trig v(a) val=$&half_l fall=1 td=1u   targ v(y) val=$&half_h $y_after_a_fall=1 td=1u
meas tran after_rise_1 trig v(a) val=$&half_l rise=1 td=1.5u targ v(y) val=$&half_h $y_after_a_rise=1 td=1.5u
meas tran after_fall_2 trig v(a) val=$&half_l fall=1 td=2u   targ v(y) val=$&half_h $y_after_a_fall=1 td=2u
meas tran after_rise_2 trig v(a) val=$&half_l rise=1 td=2.5u targ v(y) val=$&half_h $y_after_a_rise=1 td=2.5u

* ----------------------------------------------------------------------------
* Levels over the last 50 ns of each half-period
* ----------------------------------------------------------------------------

meas tran a_low_min_1  min v(y) from=1.45u to=1.5u
meas tran a_low_max_1  max v(y) from=1.45u to=1.5u
meas tran a_high_min_1 min v(y) from=1.95u to=2u
meas tran a_high_max_1 max v(y) from=1.95u to=2u
meas tran a_low_min_2  min v(y) from=2.45u to=2.5u
meas tran a_low_max_2  max v(y) from=2.45u to=2.5u
meas tran a_high_min_2 min v(y) from=2.95u to=3u
meas tran a_high_max_2 max v(y) from=2.95u to=3u

* ----------------------------------------------------------------------------
* Charge drawn from each source over periods 1 and 2
* ----------------------------------------------------------------------------

* The charge is ngspice's integ() of each saved source current, taken over
* the run's own time steps.
let q_vpwr = integ(-i(vpwr))
meas tran q_vpwr_start find q_vpwr at=1u
let charge_vpwr = q_vpwr[last] - q_vpwr_start
let q_vddl = integ(-i(vddl))
meas tran q_vddl_start find q_vddl at=1u
let charge_vddl = q_vddl[last] - q_vddl_start
print charge_vpwr charge_vddl

if $?driver
  let q_vdrv = integ(-i(vdrv))
  meas tran q_vdrv_start find q_vdrv at=1u
  let charge_vdrv = q_vdrv[last] - q_vdrv_start
  let q_vdrv0 = integ(-i(vdrv0))
  meas tran q_vdrv0_start find q_vdrv0 at=1u
  let charge_vdrv0 = q_vdrv0[last] - q_vdrv0_start
  print charge_vdrv charge_vdrv0
end

* Energy and charge that the ideal source delivers while A rises and is held
if $?input
  let e_a = integ(-v(a) * i(va))
  let q_a = integ(-i(va))
  meas tran e_a_15 find e_a at=1.5u
  meas tran e_a_20 find e_a at=2u
  meas tran e_a_25 find e_a at=2.5u
  meas tran q_a_15 find q_a at=1.5u
  meas tran q_a_20 find q_a at=2u
  meas tran q_a_25 find q_a at=2.5u
  let input_energy_rising = e_a_20 - e_a_15 + e_a[last] - e_a_25
  let input_charge_rising = q_a_20 - q_a_15 + q_a[last] - q_a_25
  print input_energy_rising input_charge_rising
end

quit
.endc

.end
