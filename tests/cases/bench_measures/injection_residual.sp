* =============================================================================
* injection_residual.sp     Three conversions of known steps for the residual
* =============================================================================

* Column steps of 0, 25 and 39.5 mV. The comparator nodes step by the clamp
* steps c and the HOLD steps h, in mV, and amplify the column step by 3 in
* the second conversion, which sets the gain, and by 2.5 in the third. The
* largest step, 0.9 mV against an LSB of 6 mV, gives 0.15 LSB. Each
* conversion starts 200 ns after the last, at 100 ns.
.param c0 = 0.3  h0 = -0.2  c1 = 0.1  h1 = -0.9  c2 = 0.5  h2 = 0.2
.param dv1 = 25m  dv2 = 39.5m  gain1 = 3  gain2 = 2.5

VCOL   col   0  pwl(0 0.5
+ 301n 0.5  301.1n {0.5-dv1}  350n {0.5-dv1}  350.1n 0.5
+ 501n 0.5  501.1n {0.5-dv2}  550n {0.5-dv2}  550.1n 0.5)

.subckt comparator_nodes ground
VCMPN  cmpn  ground  0.6
VCMPP  cmpp  ground  pwl(0 0.6
+ 133n 0.6  133.1n {0.6+c0*1m}  195n {0.6+c0*1m}
+ 195.1n {0.6+(c0+h0)*1m}  250n {0.6+(c0+h0)*1m}  250.1n 0.6
+ 333n 0.6  333.1n {0.6+c1*1m}  360n {0.6+c1*1m}  360.1n {0.6+c1*1m+gain1*dv1}
+ 395n {0.6+c1*1m+gain1*dv1}  395.1n {0.6+(c1+h1)*1m+gain1*dv1}
+ 450n {0.6+(c1+h1)*1m+gain1*dv1}  450.1n 0.6
+ 533n 0.6  533.1n {0.6+c2*1m}  560n {0.6+c2*1m}  560.1n {0.6+c2*1m+gain2*dv2}
+ 595n {0.6+c2*1m+gain2*dv2}  595.1n {0.6+(c2+h2)*1m+gain2*dv2}
+ 650n {0.6+(c2+h2)*1m+gain2*dv2}  650.1n 0.6)
.ends comparator_nodes

XDUT   0  comparator_nodes

.tran 0.1n 0.7u 0 0.2n

.control
set num_threads=1
run
linearize v(col) v(xdut.cmpp) v(xdut.cmpn)
let tstep           = 0.1n
let starts          = 100n + vector(3)*200n
let gain_conversion = 1
source $ROOT/benches/measure/injection_residual.ctl
.endc

.end
