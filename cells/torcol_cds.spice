* =============================================================================
* torcol_cds.spice          Gain-of-four CDS stage with output offset storage
* =============================================================================

* -----------------------------------------------------------------------------
* Complementary switches with dummies
* -----------------------------------------------------------------------------

* A is the driven side and B the side that floats when the switch opens, so
* the dummies sit on B and the main PMOS well is tied to A. Each dummy is
* gated by the other half's phase and takes back half of its channel charge.
* At W/L 25 and 50 the AZ switch left 0.28 LSB of clamp step at typical, so
* it has the smallest size that the conduction and stability rows allow.
.subckt torcol_cds_switch A B PHI PHIB VDD VSS
XMAINN   A         PHI       B         VSS  sg13_lv_nmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ W/L 14, lower range, 70 deg AZ margin at slow
XMAINP   A         PHIB      B         A    sg13_lv_pmos w=3.6u  l=0.13u ng=1
+        ad=1.224p as=1.224p pd=7.88u  ps=7.88u          $ W/L 28, carries VCM at slow
XDUMN    B         PHIB      B         VSS  sg13_lv_nmos w=0.9u  l=0.13u ng=1
+        ad=0.306p as=0.306p pd=2.48u  ps=2.48u          $ half of XMAINN
XDUMP    B         PHI       B         VDD  sg13_lv_pmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ half of XMAINP
.ends torcol_cds_switch

* The HOLD switch has the AZ sizes, since its channel charge follows the
* OTA output and the conduction row sets both. The PMOS well sits on the
* other output, so that the junctions of B on that well cancel what A
* couples onto B while the switch is open. A column hit during the SAR
* cycles moves both outputs, and with the well on A it moved the comparator
* nodes by 1 mV and narrowed the odd codes by a third of an LSB.
.subckt torcol_cds_hold A B PHI PHIB WELL VDD VSS
XMAINN   A         PHI       B         VSS  sg13_lv_nmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ W/L 14, lower output range at slow
XMAINP   A         PHIB      B         WELL sg13_lv_pmos w=3.6u  l=0.13u ng=1
+        ad=1.224p as=1.224p pd=7.88u  ps=7.88u          $ W/L 28, upper output range at slow
XDUMN    B         PHIB      B         VSS  sg13_lv_nmos w=0.9u  l=0.13u ng=1
+        ad=0.306p as=0.306p pd=2.48u  ps=2.48u          $ half of XMAINN
XDUMP    B         PHI       B         WELL sg13_lv_pmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ half of XMAINP
.ends torcol_cds_hold

* -----------------------------------------------------------------------------
* Clamp switch with dummy
* -----------------------------------------------------------------------------

.subckt torcol_cds_clamp NODE VCMC ON OFF VSS
XMAIN    NODE      ON        VCMC      VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
+        ad=0.204p as=0.204p pd=1.88u  ps=1.88u          $ rail class, 0.5 pF clamped well within AZ at slow
XMDUMMY  NODE      OFF       NODE      VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
+        ad=0.102p as=0.102p pd=1.28u  ps=1.28u          $ half size
.ends torcol_cds_clamp

* -----------------------------------------------------------------------------
* Column and test swap
* -----------------------------------------------------------------------------

.subckt torcol_cds_column VDD VSS COL VSTEP TEST SAMPLE STEP
XINV     test_n    TEST      VDD       VSS  sg13g2_inv_1

* The gate stays at plain drive, since it is closed for the whole of normal
* mode and a lifted level would have no edge to restore it.
XMCOLN   COL       test_n    SAMPLE    VSS  sg13_lv_nmos w=6.5u  l=0.13u ng=1
+        ad=2.21p  as=2.21p  pd=13.68u ps=13.68u         $ W/L 50, lower column range, 3.8 kOhm at 0.5 V at slow
XMCOLP   COL       TEST      SAMPLE    COL  sg13_lv_pmos w=13u   l=0.13u ng=1
+        ad=4.42p  as=4.42p  pd=26.68u ps=26.68u         $ W/L 100, upper column range, well on the driven side
XMSMPL   SAMPLE    TEST      VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u          $ rail class, grounds Cs in test
XMSTEP   STEP      TEST      VSTEP     VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ rail class, tester step up to 0.23 V
XMSTGND  STEP      test_n    VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u          $ rail class, grounds Ct in normal mode

.ends torcol_cds_column

* -----------------------------------------------------------------------------
* Switched-capacitor network
* -----------------------------------------------------------------------------

* The network holds everything around the OTA except its CMFB, so that the
* stability bench can break the loop at the OTA gates with the same parts.
.subckt torcol_cds_network VDD VSS COL VSTEP CMPP CMPN VCMC AZ CLAMP HOLD
+ PH1 PH2 TEST SUMP SUMN OUTP OUTN PH1_ON PH1_OFF PH2_ON PH2_OFF

* switch drivers
XBAZ     VDD VSS AZ   az_on   az_off                        torcol_boost
XBHOLD   VDD VSS HOLD hold_on hold_off                      torcol_boost
XBPH1    VDD VSS PH1  PH1_ON  PH1_OFF                       torcol_boost
XBPH2    VDD VSS PH2  PH2_ON  PH2_OFF                       torcol_boost

* clamp driver
XCLOFF   clamp_off    CLAMP      VDD VSS                     sg13g2_inv_1
XCLON    clamp_on     clamp_off  VDD VSS                     sg13g2_inv_1

* column and test inputs
XCOLUMN  VDD VSS COL VSTEP TEST sample step                  torcol_cds_column

* positive side sampling
XCSP1    SUMP      sample    cap_cmim  w=7u    l=7u             $ unit, 75 fF
XCSP2    SUMP      sample    cap_cmim  w=7u    l=7u
XCSP3    SUMP      sample    cap_cmim  w=7u    l=7u
XCSP4    SUMP      sample    cap_cmim  w=7u    l=7u
XCTP     SUMP      step      cap_cmim  w=7u    l=7u             $ test injection unit
XCFP     SUMP      OUTN      cap_cmim  w=7u    l=7u             $ feedback unit, gain of four

* negative side sampling
XCSN1    SUMN      VSS       cap_cmim  w=7u    l=7u             $ unit, quiet reference
XCSN2    SUMN      VSS       cap_cmim  w=7u    l=7u
XCSN3    SUMN      VSS       cap_cmim  w=7u    l=7u
XCSN4    SUMN      VSS       cap_cmim  w=7u    l=7u
XCTN     SUMN      VSS       cap_cmim  w=7u    l=7u             $ matches XCTP
XCFN     SUMN      OUTP      cap_cmim  w=7u    l=7u             $ feedback unit

* autozero
XAZP     OUTN      SUMP      az_on     az_off    VDD VSS     torcol_cds_switch
XAZN     OUTP      SUMN      az_on     az_off    VDD VSS     torcol_cds_switch

* hold and output offset storage
XHOLDP   OUTP      held_p    hold_on   hold_off  OUTN VDD VSS  torcol_cds_hold
XHOLDN   OUTN      held_n    hold_on   hold_off  OUTP VDD VSS  torcol_cds_hold
XCCP     CMPP      held_p    cap_cmim  w=14.55u l=14.55u        $ 320 fF, kc near 0.6 with the DAC and comparator
XCCN     CMPN      held_n    cap_cmim  w=14.55u l=14.55u        $ matches XCCP
XCLAMPP  CMPP      VCMC      clamp_on  clamp_off VSS         torcol_cds_clamp
XCLAMPN  CMPN      VCMC      clamp_on  clamp_off VSS         torcol_cds_clamp

.ends torcol_cds_network

* -----------------------------------------------------------------------------
* CDS stage
* -----------------------------------------------------------------------------

.subckt torcol_cds VDD VSS COL VSTEP CMPP CMPN VCM VCMC VBN VBNC VBP VBPC
+ AZ CLAMP HOLD PH1 PH2 TEST
XNETWORK VDD VSS COL VSTEP CMPP CMPN VCMC AZ CLAMP HOLD PH1 PH2 TEST
+        sum_p sum_n out_p out_n ph1_on ph1_off ph2_on ph2_off
+        torcol_cds_network
XOTA     VDD VSS sum_p sum_n out_p out_n cmfb VBN VBNC VBP VBPC  torcol_ota
XCMFB    VDD VSS out_p out_n cmfb VCM VBN ph1_on ph1_off ph2_on ph2_off
+        torcol_cmfb
.ends torcol_cds
