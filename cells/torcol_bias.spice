* =============================================================================
* torcol_bias.spice         Cascode bias, VCM, column sink, power-down
* =============================================================================

* -----------------------------------------------------------------------------
* Bias block
* -----------------------------------------------------------------------------

* The buffers sit in their own subcircuits with the feedback taken through
* SENSE, so that the stability bench can open their loops.
.subckt torcol_bias VDD VSS IBIAS PWR_ON COL VBN VBNC VBP VBPC VBCOL VCM VCMC
XCORE    VDD VSS IBIAS PWR_ON COL VBN VBNC VBP VBPC VBCOL VCM VCMC
+        power_off vcm_ref vcmc_ref                          torcol_bias_core
XVCM     VDD VSS VBN power_off vcm_ref VCM VCM               torcol_bias_vcm
XVCMC    VDD VSS VBP vcmc_ref VCMC VCMC                      torcol_bias_vcmc
.ends torcol_bias

* -----------------------------------------------------------------------------
* VCM buffer
* -----------------------------------------------------------------------------

.subckt torcol_bias_vcm VDD VSS VBN POWER_OFF REF OUT SENSE
XMVT     vcm_tail  VBN       VSS       VSS  sg13_lv_nmos w=1u    l=1u    ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ half-unit tail, 5 uA
XMV1     vcm_mir   REF       vcm_tail  VSS  sg13_lv_nmos w=8u    l=0.5u  ng=2
+        ad=1.36p  as=2.72p  pd=8.68u  ps=17.4u          $ wide pair keeps the tail above 0.15 V
XMV2     OUT       SENSE     vcm_tail  VSS  sg13_lv_nmos w=8u    l=0.5u  ng=2
+        ad=1.36p  as=2.72p  pd=8.68u  ps=17.4u          $ matched to XMV1
* The mirror hangs from its own power switch. With the mirror on VDD, the
* wide pair leaks 75 nA into the VCM clamp at fast.
XMVS     vcm_top   POWER_OFF VDD       VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ power switch, 10 mV drop
XMV3     vcm_mir   vcm_mir   vcm_top   VDD  sg13_lv_pmos w=2u    l=1u    ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ mirror, long for low systematic offset
XMV4     OUT       vcm_mir   vcm_top   VDD  sg13_lv_pmos w=2u    l=1u    ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ matched to XMV3
XCVCM    OUT       VSS       cap_cmim  w=14u l=14u                 $ 0.3 pF, takes the CMFB refresh charge
.ends torcol_bias_vcm

* -----------------------------------------------------------------------------
* VCMC buffer
* -----------------------------------------------------------------------------

.subckt torcol_bias_vcmc VDD VSS VBP REF OUT SENSE
XMKT     vcmc_tail VBP       VDD       VDD  sg13_lv_pmos w=1.5u  l=1u    ng=1
+        ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u          $ quarter-unit tail, 2.5 uA
XMK1     vcmc_mir  REF       vcmc_tail VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1
+        ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u          $ pair
XMK2     OUT       SENSE     vcmc_tail VDD  sg13_lv_pmos w=4u    l=0.5u  ng=1
+        ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u          $ matched to XMK1
XMK3     vcmc_mir  vcmc_mir  VSS       VSS  sg13_lv_nmos w=1u    l=1u    ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ mirror
XMK4     OUT       vcmc_mir  VSS       VSS  sg13_lv_nmos w=1u    l=1u    ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ matched to XMK3
XCVCMC   OUT       VSS       cap_cmim  w=14u l=14u                 $ 0.3 pF, takes the clamp charge
.ends torcol_bias_vcmc

* -----------------------------------------------------------------------------
* References, sink and power-down
* -----------------------------------------------------------------------------

.subckt torcol_bias_core VDD VSS IBIAS PWR_ON COL VBN VBNC VBP VBPC VBCOL VCM VCMC
+ POWER_OFF VCM_REF VCMC_REF

* -----------------------------------------------------------------------------
* Power-down control
* -----------------------------------------------------------------------------

XMOFFN   POWER_OFF PWR_ON    VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u          $ minimum inverter
XMOFFP   POWER_OFF PWR_ON    VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ minimum inverter

* -----------------------------------------------------------------------------
* NMOS reference
* -----------------------------------------------------------------------------

XMIN     IBIAS     PWR_ON    VBN       VSS  sg13_lv_nmos w=4u    l=0.25u ng=1
+        ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u          $ input switch, leaves the bench mirror 0.4 V at slow
XMNC     VBN       VBNC      nref      VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ unit cascode, wide-swing diode
XMN      nref      VBN       VSS       VSS  sg13_lv_nmos w=2u    l=1u    ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ unit sink, 10 uA

* The cascoded loop has a zero-current state in which IBIAS rises to the
* bench rail with VBNC at VSS. The start-up pair lifts VBNC from the IBIAS
* pin and turns off once the pin falls below VBNC in operation.
XMSTART  start     IBIAS     VDD       VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ start-up, 50 uA at a pin on the rail
XMSTEN   start     PWR_ON    VBNC      VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ start-up enable, no path in power-down

* -----------------------------------------------------------------------------
* PMOS cascode gate
* -----------------------------------------------------------------------------

XMPCS    VBPC      VBN       VSS       VSS  sg13_lv_nmos w=1u    l=1u    ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ half-unit sink, 5 uA for a 50 ns wake
XMPCD    VBPC      VBPC      pcas_high VDD  sg13_lv_pmos w=3u    l=0.5u  ng=1
+        ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u          $ cascode replica at the unit current density
XMPCT    pcas_high VBPC      VDD       VDD  sg13_lv_pmos w=3u    l=1.5u  ng=1
+        ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u          $ triode, OTA sources at 0.20 to 0.27 V Vsd

* -----------------------------------------------------------------------------
* PMOS reference
* -----------------------------------------------------------------------------

XMPSC    VBP       VBNC      pref_low  VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ unit cascode
XMPS     pref_low  VBN       VSS       VSS  sg13_lv_nmos w=2u    l=1u    ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ unit sink, 10 uA
XMPC     VBP       VBPC      pref      VDD  sg13_lv_pmos w=6u    l=0.5u  ng=1
+        ad=2.04p  as=2.04p  pd=12.7u  ps=12.7u          $ unit cascode
XMP      pref      VBP       VDD       VDD  sg13_lv_pmos w=6u    l=1u    ng=1
+        ad=2.04p  as=2.04p  pd=12.7u  ps=12.7u          $ unit source, wide-swing diode

* -----------------------------------------------------------------------------
* NMOS cascode gate
* -----------------------------------------------------------------------------

XMNCS    ncas_src  VBP       VDD       VDD  sg13_lv_pmos w=3u    l=1u    ng=1
+        ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u          $ half-unit source, 5 uA for a 50 ns wake
XMNCSC   VBNC      VBPC      ncas_src  VDD  sg13_lv_pmos w=3u    l=0.5u  ng=1
+        ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u          $ half-unit cascode
XMNCD    VBNC      VBNC      ncas_low  VSS  sg13_lv_nmos w=1u    l=0.5u  ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ cascode replica at the unit current density
XMNCT    ncas_low  VBNC      VSS       VSS  sg13_lv_nmos w=1u    l=2u    ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ triode at every corner, OTA sinks at 0.24 to 0.32 V

* -----------------------------------------------------------------------------
* Column sink
* -----------------------------------------------------------------------------

XMCOLS   col_src   VBP       VDD       VDD  sg13_lv_pmos w=1.5u  l=1u    ng=1
+        ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u          $ quarter-unit source, 2.5 uA
XMCOLC   VBCOL     VBPC      col_src   VDD  sg13_lv_pmos w=1.5u  l=0.5u  ng=1
+        ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u          $ quarter-unit cascode
XMCOLD   VBCOL     VBCOL     VSS       VSS  sg13_lv_nmos w=1u    l=4u    ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ one sink finger as diode
XMCOL    COL       VBCOL     VSS       VSS  sg13_lv_nmos w=5u    l=4u    ng=5
+        ad=1.02p  as=1.36p  pd=4.04u  ps=5.36u          $ five fingers, 12.5 uA, long for 0.15 V Vdsat and high output resistance

* -----------------------------------------------------------------------------
* Common-mode references
* -----------------------------------------------------------------------------

* VCM is half of VDD, so the OTA's output range shrinks with the supply from
* both rails at once. A VCM held near 0.6 V left the upper output no room
* above the PMOS cascodes at 1.08 V and 85 C.
XMREFT   ref_top   POWER_OFF VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ divider power switch, 5 kOhm against 600 kOhm
XR1      ref_top   ref_1     VSS  rppd w=0.5u l=144u      $ eight 75 kOhm segments
XR2      ref_1     ref_2     VSS  rppd w=0.5u l=144u
XR3      ref_2     ref_3     VSS  rppd w=0.5u l=144u
XR4      ref_3     VCM_REF   VSS  rppd w=0.5u l=144u
XR5      VCM_REF   ref_5     VSS  rppd w=0.5u l=144u
XR6      ref_5     VCMC_REF  VSS  rppd w=0.5u l=144u
XR7      VCMC_REF  ref_7     VSS  rppd w=0.5u l=144u
XR8      ref_7     VSS       VSS  rppd w=0.5u l=144u

* -----------------------------------------------------------------------------
* Power-down clamps
* -----------------------------------------------------------------------------

XMPDN1   VBN       POWER_OFF VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMPDN2   VBNC      POWER_OFF VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMPDN3   VBCOL     POWER_OFF VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMPDN4   VCM       POWER_OFF VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMPDN5   VCMC      POWER_OFF VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMPUP1   VBP       PWR_ON    VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPUP2   VBPC      PWR_ON    VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

XWVBN    VBN       VSS       cparasitic c=20f
XWVBNC   VBNC      VSS       cparasitic c=20f
XWVBP    VBP       VSS       cparasitic c=20f
XWVBPC   VBPC      VSS       cparasitic c=20f
XWVBCOL  VBCOL     VSS       cparasitic c=5f
XWREF    VCM_REF   VSS       cparasitic c=5f
XWREFC   VCMC_REF  VSS       cparasitic c=5f

.ends torcol_bias_core
