* =============================================================================
* stability.sp              OTA differential and common-mode loop margins
* =============================================================================

.include cells/torcol_cds.spice
.include cells/torcol_bias.spice
.include benches/parts/torcol_bench_bias.spice
.include benches/parts/torcol_pixel.spice

.param az     = 1
.param hold   = 1
.param ph1    = 1
.param ph2    = 0
.param vdm    = 0
.param idm    = 0
.param vcmi   = 0
.param icmi   = 0
.param vbuf   = 0
.param ibuf   = 0

* -----------------------------------------------------------------------------
* Supplies, bias and column
* -----------------------------------------------------------------------------

VDD      vdd       0         {vdd}
XIBIAS   ibias     0         torcol_bench_bias

* These three instances are the contents of torcol_bias, with probes in the
* feedback of both buffers.
XBIAS    vdd 0 ibias vdd col vbn vbnc vbp vbpc vbcol vcm vcmc
+        power_off vcm_ref vcmc_ref                          torcol_bias_core
XVCM     vdd 0 vbn power_off vcm_ref vcm vcm_sense           torcol_bias_vcm
XVCMC    vdd 0 vbp vcmc_ref vcmc vcmc_sense                  torcol_bias_vcmc
VPROBEM  vcm_sense  vcm      dc 0 ac {vbuf}
VPROBEK  vcmc_sense vcmc     dc 0 ac {vbuf}
IINJM    0          vcm_sense  dc 0 ac {ibuf}
IINJK    0          vcmc_sense dc 0 ac {ibuf}

* The pixel is held in reset so that the column sits at its reset level.
XPIXEL   vdd 0 col vdd photodiode                            torcol_pixel

VSTEP    vstep     0         0
VTEST    test      0         0

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

* The drivers rest with PHI at VDD through their keepers at DC, so the AZ
* switch is read without its lift, which is the lower margin.
VAZ      az_pin    0         {az*vdd}
VCLAMP   clamp_pin 0         {az*vdd}
VHOLD    hold_pin  0         {hold*vdd}
VPH1     ph1_pin   0         {ph1*vdd}
VPH2     ph2_pin   0         {ph2*vdd}

* -----------------------------------------------------------------------------
* Core with the loops opened
* -----------------------------------------------------------------------------

* These three instances are the contents of torcol_cds, with probes at the
* OTA input gates and at its CMFB gate.
XNETWORK vdd 0 col vstep cmpp cmpn vcmc az_pin clamp_pin hold_pin
+        ph1_pin ph2_pin test sum_p sum_n out_p out_n ph1_on ph1_off
+        ph2_on ph2_off
+        torcol_cds_network
XOTA     vdd 0 gate_p gate_n out_p out_n gate_cm vbn vbnc vbp vbpc
+        torcol_ota
XCMFB    vdd 0 out_p out_n cmfb vcm vbn ph1_on ph1_off ph2_on ph2_off
+        torcol_cmfb

* Tian probes. The series sources carry the voltage injection and the
* parallel sources the current injection, both split into differential
* and common-mode halves.
VPROBEP  gate_p    sum_p     dc 0 ac {vdm/2}
VPROBEN  gate_n    sum_n     dc 0 ac {-vdm/2}
VPROBEC  gate_cm   cmfb      dc 0 ac {vcmi}
IINJP    0         gate_p    dc 0 ac {idm/2}
IINJN    0         gate_n    dc 0 ac {-idm/2}
IINJC    0         gate_cm   dc 0 ac {icmi}

* -----------------------------------------------------------------------------
* Operating point holders
* -----------------------------------------------------------------------------

* In AMP the summing nodes, the comparator nodes and the CMFB gate float at
* DC. Large inductors give them the AZ operating point and open above 1 Hz.
* The source on the CMFB gate keeps C1 at VCM - VBN at DC, which is the
* voltage that the refresh capacitors settle on it.
LDCP     out_n     sum_p     1e9
LDCN     out_p     sum_n     1e9
LDCCP    cmpp      vcmc      1e9
LDCCN    cmpn      vcmc      1e9
ECHARGE  c1_level  0         vol='v(vbn) + (v(out_p) + v(out_n))/2 - v(vcm)'
LDCCM    c1_level  cmfb      1e9

* Starting guesses for the operating point, which fails in some phase
* states without them.
.nodeset v(vbn)=0.43 v(vbnc)=0.65 v(vbp)=0.65 v(vbpc)=0.42 v(vcm)=0.6
.nodeset v(out_p)=0.6 v(out_n)=0.6 v(sum_p)=0.6 v(sum_n)=0.6 v(cmfb)=0.42

* -----------------------------------------------------------------------------
* Comparator node loads
* -----------------------------------------------------------------------------

VREF     vref      0         0.092
XDAC     vdd 0 vref cmpp cmpn 0 0 0 0 0                      torcol_dac
XCOMP    vdd 0 cmpp cmpn 0 comp comp_n                       torcol_comp

* -----------------------------------------------------------------------------
* Wire loads of the drawn core
* -----------------------------------------------------------------------------

* The core's cells carry no wire loads, since the channel benches run its
* extraction. Each net here gets its whole extracted wiring capacitance
* (`signoff extract signoff/cds.toml torcol_cds`) to ground, coupling
* included, because the loops are opened on the schematic.
XWSUMP   sum_p              0   cparasitic c=40f
XWSUMN   sum_n              0   cparasitic c=43f
XWOUTP   out_p              0   cparasitic c=52f
XWOUTN   out_n              0   cparasitic c=51f
XWHELDP  xnetwork.held_p    0   cparasitic c=20f
XWHELDN  xnetwork.held_n    0   cparasitic c=20f
XWCMPP   cmpp               0   cparasitic c=17f
XWCMPN   cmpn               0   cparasitic c=17f
XWCMFB   cmfb               0   cparasitic c=39f
XWFOLDN  xota.foldn         0   cparasitic c=17f
XWFOLDP  xota.foldp         0   cparasitic c=17f
XWTAIL   xota.tail          0   cparasitic c=21f
XWC2OUTP xcmfb.c2_out_p     0   cparasitic c=20f
XWC2OUTN xcmfb.c2_out_n     0   cparasitic c=21f
XWC2GP   xcmfb.c2_gate_p    0   cparasitic c=20f
XWC2GN   xcmfb.c2_gate_n    0   cparasitic c=20f

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* Return ratios from the voltage and current injections, Tv = -vL/vR and
* Ti = iL/iR, go to benches/measure/phase_margin.ctl. States 0 and 1 are AZ,
* 2 and 3 are AMP, each with PH1 and then PH2 closed, since C2 loads the
* outputs only in PH2.
* The differential and common-mode probes are driven in the same run, since
* the balanced circuit keeps the two modes apart.
.control
set num_threads=1
let margins_dm = vector(4)
let margins_cm = vector(4)
let margins_vcm = vector(4)
let margins_vcmc = vector(4)
let n = 0
while n lt 4
  if n lt 2
    alterparam az = 1
  else
    alterparam az = 0
  end
  if (n eq 0) or (n eq 2)
    alterparam ph1 = 1
    alterparam ph2 = 0
  else
    alterparam ph1 = 0
    alterparam ph2 = 1
  end

  * voltage injection
  alterparam vdm  = 1
  alterparam vcmi = 1
  alterparam idm  = 0
  alterparam icmi = 0
  reset
  ac dec 40 1k 10g
  let tv_dm = -(v(sum_p) - v(sum_n))/(v(gate_p) - v(gate_n))
  let tv_cm = -v(cmfb)/v(gate_cm)
  let ota_dm = db((v(out_p) - v(out_n))/(v(gate_p) - v(gate_n)))
  meas ac ota_unity when ota_dm=0 fall=1
  set voltage_plot = $curplot

  * current injection
  alterparam vdm  = 0
  alterparam vcmi = 0
  alterparam idm  = 1
  alterparam icmi = 1
  reset
  ac dec 40 1k 10g
  let il_dm = i(vprobep) - i(vproben)
  let ti_dm = il_dm/(1 - il_dm)
  let ti_cm = i(vprobec)/(1 - i(vprobec))

  * loop margins
  let tv = {$voltage_plot}.tv_dm
  let ti = ti_dm
  source $ROOT/benches/measure/phase_margin.ctl
  let margins_dm[n] = margin_deg
  let a  = margin_deg
  let b  = unity_hz/1e6
  let a0 = start_db
  let tv = {$voltage_plot}.tv_cm
  let ti = ti_cm
  source $ROOT/benches/measure/phase_margin.ctl
  let margins_cm[n] = margin_deg
  let c = margin_deg
  let d = unity_hz/1e6
  let e = {$voltage_plot}.ota_unity/1e6
  echo "state $&n: differential $&a deg at $&b MHz (T0 $&a0 dB), common mode $&c deg at $&d MHz, OTA unity gain $&e MHz"

  * buffer loops, voltage injection
  alterparam idm  = 0
  alterparam icmi = 0
  alterparam vbuf = 1
  alterparam ibuf = 0
  reset
  ac dec 40 1k 10g
  let tv_vcm = -v(vcm)/v(vcm_sense)
  let tv_vcmc = -v(vcmc)/v(vcmc_sense)
  set buffer_plot = $curplot

  * buffer loops, current injection
  alterparam vbuf = 0
  alterparam ibuf = 1
  reset
  ac dec 40 1k 10g
  let ti_vcm = i(vprobem)/(1 - i(vprobem))
  let ti_vcmc = i(vprobek)/(1 - i(vprobek))
  alterparam ibuf = 0

  let tv = {$buffer_plot}.tv_vcm
  let ti = ti_vcm
  source $ROOT/benches/measure/phase_margin.ctl
  let margins_vcm[n] = margin_deg
  let a = margin_deg
  let b = unity_hz/1e6
  let tv = {$buffer_plot}.tv_vcmc
  let ti = ti_vcmc
  source $ROOT/benches/measure/phase_margin.ctl
  let margins_vcmc[n] = margin_deg
  let c = margin_deg
  let d = unity_hz/1e6
  echo "state $&n: VCM buffer $&a deg at $&b MHz, VCMC buffer $&c deg at $&d MHz"
  let n = n + 1
end
let pm_deg = minimum(margins_dm)
let pm_cm_deg = minimum(margins_cm)
let pm_vcm_deg = minimum(margins_vcm)
let pm_vcmc_deg = minimum(margins_vcmc)
echo "pm_deg = $&pm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_vcm_deg = $&pm_vcm_deg"
echo "pm_vcmc_deg = $&pm_vcmc_deg"
.endc

.end
