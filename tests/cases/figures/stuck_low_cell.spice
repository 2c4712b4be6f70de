* ----------------------------------------------------------------------------
* stuck_low_cell.spice   test-only lsup_dcvs_1 with Y held low
* ----------------------------------------------------------------------------
* Replaces the cell in a copy of a dcvs1 run, so that the bench's output is
* stuck low while A still swings and loads the driver.

.subckt lsup_dcvs_1 A VDDL VGND VPWR Y
CA A  VGND 50f
RY Y  VGND 1k
.ends lsup_dcvs_1
