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

* The common mode is sampled 5 ns into every 10 ns slot of the clock, clear
* of the sub-ns kicks at the switch edges. The final level is the mean of
* the samples in the last CMFB period, and the settling time runs from
* PWR_ON to the first sample after the last one that lies 5 mV or more
* from it.
.control
set num_threads=1
save v(xcdsh.out_p) v(xcdsh.out_n) v(xcdsl.out_p) v(xcdsl.out_n)
run
let tend = time[length(time) - 1]
if tend < stop_time - 1n
  echo "transient ended early at $&tend s"
  quit 1
end
linearize v(xcdsh.out_p) v(xcdsh.out_n) v(xcdsl.out_p) v(xcdsl.out_n)
let tstep   = 0.1n
let cm_high = (v(xcdsh.out_p) + v(xcdsh.out_n))/2
let cm_low  = (v(xcdsl.out_p) + v(xcdsl.out_n))/2
let start_high = cm_high[0]
let start_low  = cm_low[0]
if (start_high lt 0.9*vdd_level) or (start_low gt 0.1*vdd_level)
  echo "presets did not take, common modes $&start_high V and $&start_low V"
  quit 1
end

let samples = floor((stop_time - power_time - 5n)/10n)
let times  = vector(samples)
let high   = vector(samples)
let low    = vector(samples)
let k = 0
while k lt samples
  let times[k] = power_time + 5n + k*10n
  let index = floor(times[k]/tstep + 0.5)
  let high[k] = cm_high[index]
  let low[k]  = cm_low[index]
  let k = k + 1
end
let final_high = mean(high[samples-4,samples-1])
let final_low  = mean(low[samples-4,samples-1])

let settled_high = times[0]
let settled_low  = times[0]
let k = 0
while k lt samples - 1
  if abs(high[k] - final_high) ge 5m
    let settled_high = times[k+1]
  end
  if abs(low[k] - final_low) ge 5m
    let settled_low = times[k+1]
  end
  let k = k + 1
end
let settle_high = (settled_high - power_time)*1e9
let settle_low  = (settled_low - power_time)*1e9
let fh = final_high*1000
let fl = final_low*1000
echo "preset high settles at $&settle_high ns to $&fh mV"
echo "preset low settles at $&settle_low ns to $&fl mV"
if settle_high gt settle_low
  let settle_ns = settle_high
else
  let settle_ns = settle_low
end
echo "settle_ns = $&settle_ns"
.endc

.end
