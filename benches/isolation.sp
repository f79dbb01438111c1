* isolation: LO leakage to RFOUT with the IF source present and silent

.include ../cells/upmixer_core.spice
.include fixture.spice
.param vdd=2.4

* silent IF source
VIF ifa ifb 0

.save v(rfout) v(lopa) v(lona)

.control
set wr_singlescale
set wr_vecnames

* run each mode
foreach mode 0 1
  alterparam mode_high=$mode
  reset
  tran 0.25p 0.935n 0 0.25p
  set name = isolation_mode{$mode}.txt
  wrdata $name v(rfout) v(lopa) v(lona)
  destroy all
end

* ngspice's run time for the CPU-minutes record
rusage totalcputime
.endc

.end
