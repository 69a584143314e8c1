* =============================================================================
* power_averages.sp         Known supply currents for power_averages
* =============================================================================

* The conversion averaged for active power runs from 100 to 300 ns and
* PWR_ON falls at 400 ns. Over the conversion the supply draws 100 uA, the
* reference 10 uA at 90 mV and the bias 5 uA, for 126.9 uW, with 30 uA in
* the logic header and the logic supply dipping to 1.1 V. In power-down
* the supply draws 0.8 uA up to 785 ns and 0.5 uA after, the reference
* 0.1 uA and the bias 0.05 uA. The logic header carries 200 nA and the
* always-on copy 150 nA, of which its header 50 nA. Other values lie
* outside the averaged windows.
VDD      vdd           0         1.2
ISUPPLY  vdd           0         pwl(0 0  98n 0  99n 100u  301n 100u  302n 50u  400n 50u
+                                    401n 2u  680n 2u  681n 0.8u  785n 0.8u  785.1n 0.5u)
VREFSRC  vref_source   0         0.09
IREF     vref_source   0         pwl(0 0  98n 0  99n 10u  301n 10u  302n 3u  400n 3u  401n 0.1u)
IBIAS    0             bias_in   pwl(0 0  98n 0  99n 5u  301n 5u  302n 1u  400n 1u  401n 0.05u)
VIBIAS   bias_in       0         0
VALWAYS  always_supply 0         1.2
IALWAYS  always_supply 0         pwl(0 1u  400n 1u  401n 150n)

* header drain currents in volts per ampere
VLOGICHEAD   logic_head   0  pwl(0 0  98n 0  99n 30u  301n 30u  302n 10u  400n 10u  401n 200n)
VALWAYSHEAD  always_head  0  50n

.subckt sequencer ground
VLOGIC   logic_supply  ground  pwl(0 1.2  150n 1.2  151n 1.1  160n 1.1  161n 1.2
+                                 500n 1.2  501n 0.9)
.ends sequencer

.subckt channel ground
XSEQ     ground  sequencer
.ends channel

XDUT     0  channel

.tran 0.1n 900n 0 0.2n

.control
set num_threads=1
run
linearize i(vdd) i(vrefsrc) i(vibias) i(valways) v(vref_source) v(xdut.xseq.logic_supply) v(logic_head) v(always_head)
let tstep         = 0.1n
let period        = 200n
let vdd_level     = 1.2
let tconvert      = 100n
let tpowerdown    = 400n
let logic_header  = v(logic_head)
let always_header = v(always_head)
source $ROOT/benches/measure/power_averages.ctl
.endc

.end
