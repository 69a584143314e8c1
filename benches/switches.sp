* =============================================================================
* switches.sp               Switch on-resistance and terminal stress
* =============================================================================

.include cells/torcol_cds.spice

.param   stop_time = 480n
.csparam stop_time = {stop_time}

* -----------------------------------------------------------------------------
* Supply and switch phases
* -----------------------------------------------------------------------------

* The supply rises with AZ and HOLD closed and the CMFB phases low, as the
* always-on cells hold them in power-down. All phases open at 60 ns, where
* PWR_ON would release the sequencer, and every switch then closes at the
* low end of its node's range for the upward sweep, at the top for the
* downward sweep, and at each end of the supply for one slew across it.
VDD      vdd       0         pwl(0 0 20n {vdd})
VSS      vss       0         0
VHOLDSRC hold_src  0         pwl(0 0 20n {vdd} 60n {vdd} 60.2n 0 80n 0 80.2n {vdd}
+ 200n {vdd} 200.2n 0 220n 0 220.2n {vdd} 340n {vdd} 340.2n 0 360n 0 360.2n {vdd}
+ 400n {vdd} 400.2n 0 420n 0 420.2n {vdd} 460n {vdd} 460.2n 0)
VPHSRC   phase_src 0         pwl(0 0 80n 0 80.2n {vdd}
+ 200n {vdd} 200.2n 0 220n 0 220.2n {vdd} 340n {vdd} 340.2n 0 360n 0 360.2n {vdd}
+ 400n {vdd} 400.2n 0 420n 0 420.2n {vdd} 460n {vdd} 460.2n 0)
XBUFAZ   az        hold_src  vdd  vss  sg13g2_buf_2
XBUFHOLD hold      hold_src  vdd  vss  sg13g2_buf_2
XBUFPH1  ph1       phase_src vdd  vss  sg13g2_buf_2
XBUFPH2  ph2       phase_src vdd  vss  sg13g2_buf_2

* -----------------------------------------------------------------------------
* Node sweeps
* -----------------------------------------------------------------------------

* Ten levels of 12 ns each way, finest across the dead band of a plain
* transmission gate, then a 5 ns slew from 0.1 V to VDD - 0.1 V and back.
VOTA     ota       0         pwl(
+ 0 0 20n 0.25 92n 0.25 93n 0.4 104n 0.4 105n 0.46 116n 0.46 117n 0.5
+ 128n 0.5 129n 0.54 140n 0.54 141n 0.58 152n 0.58 153n 0.62 164n 0.62
+ 165n 0.66 176n 0.66 177n 0.75 188n 0.75 189n 0.9 232n 0.9 233n 0.75
+ 244n 0.75 245n 0.66 256n 0.66 257n 0.62 268n 0.62 269n 0.58 280n 0.58
+ 281n 0.54 292n 0.54 293n 0.5 304n 0.5 305n 0.46 316n 0.46 317n 0.4
+ 328n 0.4 329n 0.25 345n 0.25 346n 0.1 370n 0.1 375n {vdd-0.1}
+ 430n {vdd-0.1} 435n 0.1)
VVCM     vcm       0         pwl(
+ 0 0 20n 0.5 92n 0.5 93n 0.52 104n 0.52 105n 0.54 116n 0.54 117n 0.56
+ 128n 0.56 129n 0.58 140n 0.58 141n 0.6 152n 0.6 153n 0.62 164n 0.62
+ 165n 0.64 176n 0.64 177n 0.67 188n 0.67 189n 0.7 232n 0.7 233n 0.67
+ 244n 0.67 245n 0.64 256n 0.64 257n 0.62 268n 0.62 269n 0.6 280n 0.6
+ 281n 0.58 292n 0.58 293n 0.56 304n 0.56 305n 0.54 316n 0.54 317n 0.52
+ 328n 0.52 329n 0.5 345n 0.5 346n 0.1 370n 0.1 375n {vdd-0.1}
+ 430n {vdd-0.1} 435n 0.1)
VVBN     vbn       0         pwl(
+ 0 0 20n 0.3 92n 0.3 93n 0.33 104n 0.33 105n 0.36 116n 0.36 117n 0.39
+ 128n 0.39 129n 0.42 140n 0.42 141n 0.45 152n 0.45 153n 0.48 164n 0.48
+ 165n 0.51 176n 0.51 177n 0.53 188n 0.53 189n 0.55 232n 0.55 233n 0.53
+ 244n 0.53 245n 0.51 256n 0.51 257n 0.48 268n 0.48 269n 0.45 280n 0.45
+ 281n 0.42 292n 0.42 293n 0.39 304n 0.39 305n 0.36 316n 0.36 317n 0.33
+ 328n 0.33 329n 0.3 345n 0.3 346n 0.1 370n 0.1 375n {vdd-0.1}
+ 430n {vdd-0.1} 435n 0.1)
VCMFB    cmfb      0         pwl(
+ 0 0 20n 0.3 92n 0.3 93n 0.33 104n 0.33 105n 0.36 116n 0.36 117n 0.39
+ 128n 0.39 129n 0.42 140n 0.42 141n 0.45 152n 0.45 153n 0.48 164n 0.48
+ 165n 0.51 176n 0.51 177n 0.53 188n 0.53 189n 0.55 232n 0.55 233n 0.53
+ 244n 0.53 245n 0.51 256n 0.51 257n 0.48 268n 0.48 269n 0.45 280n 0.45
+ 281n 0.42 292n 0.42 293n 0.39 304n 0.39 305n 0.36 316n 0.36 317n 0.33
+ 328n 0.33 329n 0.3 345n 0.3 346n 0.1 370n 0.1 375n {vdd-0.1}
+ 430n {vdd-0.1} 435n 0.1)
VCOL     col       0         pwl(
+ 0 0 20n 0.25 92n 0.25 93n 0.4 104n 0.4 105n 0.46 116n 0.46 117n 0.5
+ 128n 0.5 129n 0.54 140n 0.54 141n 0.58 152n 0.58 153n 0.62 164n 0.62
+ 165n 0.66 176n 0.66 177n 0.75 188n 0.75 189n 0.85 232n 0.85 233n 0.75
+ 244n 0.75 245n 0.66 256n 0.66 257n 0.62 268n 0.62 269n 0.58 280n 0.58
+ 281n 0.54 292n 0.54 293n 0.5 304n 0.5 305n 0.46 316n 0.46 317n 0.4
+ 328n 0.4 329n 0.25 345n 0.25 346n 0.1 370n 0.1 375n {vdd-0.1}
+ 430n {vdd-0.1} 435n 0.1)

* -----------------------------------------------------------------------------
* Switches and drivers
* -----------------------------------------------------------------------------

* Each driver carries its real load. The far side of every switch is held
* 10 mV below its node, and the current of that source gives the
* on-resistance. The refresh and transfer switches sit in two CMFB copies,
* each with the other phase held open.
XDRVAZ   vdd vss az   az_on   az_off                         torcol_boost
XAZP     ota       az_far_p  az_on     az_off    vdd vss     torcol_cds_switch
XAZN     ota       az_far_n  az_on     az_off    vdd vss     torcol_cds_switch
VAZP     az_far_p  ota       -10m
VAZN     az_far_n  ota       -10m

XDRVHOLD vdd vss hold hold_on hold_off                       torcol_boost
XHOLDP   ota       hold_far_p hold_on  hold_off  ota vdd vss torcol_cds_hold
XHOLDN   ota       hold_far_n hold_on  hold_off  ota vdd vss torcol_cds_hold
VHOLDP   hold_far_p ota      -10m
VHOLDN   hold_far_n ota      -10m

XDRVPH1  vdd vss ph1  ph1_on  ph1_off                        torcol_boost
XREFRESH vdd vss ota ota cmfb vcm vbn ph1_on ph1_off vss vdd torcol_cmfb
VRVCMP   xrefresh.c2_out_p  vcm  -10m
VRVCMN   xrefresh.c2_out_n  vcm  -10m
VRVBNP   xrefresh.c2_gate_p vbn  -10m
VRVBNN   xrefresh.c2_gate_n vbn  -10m

XDRVPH2  vdd vss ph2  ph2_on  ph2_off                        torcol_boost
XTRANSFER vdd vss ota ota cmfb vcm vbn vss vdd ph2_on ph2_off torcol_cmfb
VTOUTP   xtransfer.c2_out_p  ota  -10m
VTOUTN   xtransfer.c2_out_n  ota  -10m
VTCMFBP  xtransfer.c2_gate_p cmfb -10m
VTCMFBN  xtransfer.c2_gate_n cmfb -10m

XCOLUMN  vdd vss col vss vss col_far step                    torcol_cds_column
VCOLUMN  col_far   col       -10m

.tran 20p {stop_time}

.control
set num_threads=1
run

* -----------------------------------------------------------------------------
* Run check and stress records
* -----------------------------------------------------------------------------

* The post script reads the flattened devices and the node voltages, so both
* are written only from a run that reached its stop time.
let run_end = stop_time - 1p
source $ROOT/benches/measure/early_end.ctl
listing e > devices.txt
write switches.raw

* -----------------------------------------------------------------------------
* On-resistance
* -----------------------------------------------------------------------------

* Each level is averaged over 4.5 ns from 7 ns after its step, once the
* step's charge currents have gone. The currents are linearised so that the
* averages are plain means over index ranges.
linearize i(vazp) i(vazn) i(vholdp) i(vholdn) i(vrvcmp) i(vrvcmn) i(vrvbnp) i(vrvbnn) i(vtoutp) i(vtoutn) i(vtcmfbp) i(vtcmfbn) i(vcolumn)
let tstep = 20p
let drop  = 10m
set branches = ( vazp vazn vholdp vholdn vrvcmp vrvcmn vrvbnp vrvbnn vtoutp vtoutn vtcmfbp vtcmfbn vcolumn )
compose level_starts values 87n 99n 111n 123n 135n 147n 159n 171n 183n 195n
+                           227n 239n 251n 263n 275n 287n 299n 311n 323n 335n
source $ROOT/benches/measure/on_resistance.ctl
.endc

.end
