* =============================================================================
* startup.sp                Output common mode after power-up, both presets
* =============================================================================

.include cells/torcol_cds.spice
.include benches/parts/torcol_bench_bias.spice

.param ton    = 10n
.param tstop  = 800n
.param vcol   = 0.55

.csparam power_time = {ton}
.csparam stop_time  = {tstop}
.csparam vdd_level  = {vdd}

* -----------------------------------------------------------------------------
* Supplies and power-on
* -----------------------------------------------------------------------------

VDD      vdd          0      {vdd}
VPWRSRC  pwr_source   0      pwl(0 0 {ton} 0 {ton+0.2n} {vdd})
RPWR     pwr_source   pwr_on 50

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

* The core waits in AZ, as in the wake preamble, and the CMFB phases start
* with the clock at power-on. The column is a quiet source, since the
* pixel's photodiode stops the power-down operating point at slow.
VAZSRC   az_source    0      {vdd}
RAZ      az_source    az     50
VHOLDSRC hold_source  0      {vdd}
RHOLD    hold_source  hold   50
VPH1SRC  ph1_source   0      pulse(0 {vdd} {ton} 0.2n 0.2n 9.8n 40n)
RPH1     ph1_source   ph1    50
VPH2SRC  ph2_source   0      pulse(0 {vdd} {ton+20n} 0.2n 0.2n 9.8n 40n)
RPH2     ph2_source   ph2    50
VSTEP    vstep        0      0
VCOL     column       0      {vcol}
VTEST    test         0      0

* -----------------------------------------------------------------------------
* Core with outputs preset high
* -----------------------------------------------------------------------------

XIBIASH  ibias_high   0      torcol_bench_bias
XBIASH   vdd 0 ibias_high pwr_on col_high vbn_high vbnc_high vbp_high vbpc_high
+        vbcol_high vcm_high vcmc_high                       torcol_bias
RCOLH    column       col_high 1k
XCDSH    vdd 0 col_high vstep cmpp_high cmpn_high vcm_high vcmc_high
+        vbn_high vbnc_high vbp_high vbpc_high az az hold ph1 ph2 test
+        torcol_cds
XDACH    vdd 0 0 cmpp_high cmpn_high 0 0 0 0 0               torcol_dac
XCOMPH   vdd 0 cmpp_high cmpn_high 0 comp_high comp_n_high   torcol_comp

* -----------------------------------------------------------------------------
* Core with outputs preset low
* -----------------------------------------------------------------------------

XIBIASL  ibias_low    0      torcol_bench_bias
XBIASL   vdd 0 ibias_low pwr_on col_low vbn_low vbnc_low vbp_low vbpc_low
+        vbcol_low vcm_low vcmc_low                          torcol_bias
RCOLL    column       col_low  1k
XCDSL    vdd 0 col_low vstep cmpp_low cmpn_low vcm_low vcmc_low
+        vbn_low vbnc_low vbp_low vbpc_low az az hold ph1 ph2 test
+        torcol_cds
XDACL    vdd 0 0 cmpp_low cmpn_low 0 0 0 0 0                 torcol_dac
XCOMPL   vdd 0 cmpp_low cmpn_low 0 comp_low comp_n_low       torcol_comp

* -----------------------------------------------------------------------------
* C1 presets
* -----------------------------------------------------------------------------

* The outputs and the CMFB gate start at opposite rails, so C1 holds the
* full supply in one direction in each core.
.ic v(xcdsh.out_p)={vdd} v(xcdsh.out_n)={vdd} v(xcdsh.cmfb)=0
.ic v(xcdsl.out_p)=0     v(xcdsl.out_n)=0     v(xcdsl.cmfb)={vdd}

* A shunt of 1 TOhm on every node lets the power-down operating point
* converge at slow with the CMFB gate preset high. It draws 1 pA per volt.
.option rshunt=1e12

.tran 0.1n {tstop} 0 0.2n

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The settling time of each core runs from PWR_ON, and the figure is the
* later of the two.
.control
set num_threads=1
save v(xcdsh.out_p) v(xcdsh.out_n) v(xcdsl.out_p) v(xcdsl.out_n)
run
let run_end = stop_time - 1n
source $ROOT/benches/measure/early_end.ctl
linearize v(xcdsh.out_p) v(xcdsh.out_n) v(xcdsl.out_p) v(xcdsl.out_n)
let tstep = 0.1n
source $ROOT/benches/measure/common_mode_settling.ctl
.endc

.end
