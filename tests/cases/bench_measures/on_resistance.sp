* =============================================================================
* on_resistance.sp          Two switch currents of known levels
* =============================================================================

* Each source carries a current that stands for a 10 mV drop across a
* switch, averaged over 4.5 ns from 10, 30 and 50 ns. The first switch
* reads 5, 8 and 2.5 kOhm, the second 6.25, 5 and 4 kOhm. Between the
* windows both carry 100 nA, 100 kOhm.
.param second0 = 1.6u  second1 = 2u

VFIRST   first   0  0
IFIRST   0  first   pwl(0 0.1u  9n 0.1u  9.1n 2u  15.5n 2u  15.6n 0.1u
+                       29n 0.1u  29.1n -1.25u  35.5n -1.25u  35.6n 0.1u
+                       49n 0.1u  49.1n 4u  55.5n 4u  55.6n 0.1u)
VSECOND  second  0  0
ISECOND  0  second  pwl(0 0.1u  9n 0.1u  9.1n {second0}  15.5n {second0}  15.6n 0.1u
+                       29n 0.1u  29.1n {second1}  35.5n {second1}  35.6n 0.1u
+                       49n 0.1u  49.1n 2.5u  55.5n 2.5u  55.6n 0.1u)

.tran 20p 60n

.control
set num_threads=1
run
linearize i(vfirst) i(vsecond)
let tstep = 20p
let drop  = 10m
set branches = ( vfirst vsecond )
compose level_starts values 10n 30n 50n
source $ROOT/benches/measure/on_resistance.ctl
.endc

.end
