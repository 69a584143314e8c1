* =============================================================================
* torcol_logic_supply.spice Logic supply switch, reset hold, output isolation
* =============================================================================

.subckt torcol_logic_supply VDD VSS PWR_ON VLOGIC READY
+ AZ_N CLAMP_N HOLD_N PIXRST_N PH1_N PH2_N LATCH_N TESTSEL_N
+ B4_N B3_N B2_N B1_N B0_N CODE4_N CODE3_N CODE2_N CODE1_N CODE0_N VALID_N
+ AZ CLAMP HOLD PIXRST PH1 PH2 LATCH TESTSEL
+ B4 B3 B2 B1 B0 CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* -----------------------------------------------------------------------------
* Supply switch
* -----------------------------------------------------------------------------

XIOFF    power_off PWR_ON    VDD       VSS  sg13g2_inv_2    $ logic supply within 5% in 1.6 ns at slow
XMHEAD   VLOGIC    power_off VDD       VDD  sg13_lv_pmos w=80u   l=0.26u ng=16
+        ad=15.2p  as=15.3p  pd=86.1u  ps=96.1u         $ 55 Ohm at slow, a quarter of the leakage of 0.13 um at equal drive
XMSINK   VLOGIC    power_off VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u         $ holds the logic at VSS in power-down
XCLOGIC  VLOGIC    VSS       cap_cmim w=37u l=37u       $ 2 pF, carries the clock-edge current

* -----------------------------------------------------------------------------
* Reset hold
* -----------------------------------------------------------------------------

* The sense pair holds supply_low up while the logic supply is more than
* about one PMOS threshold below VDD. The weak load then takes about 2 ns to
* pull it down, by which time the header has brought the logic supply within
* 5% of VDD at every corner. READY then cuts the sense path, so a supply droop
* in operation cannot reset the logic, and only PWR_ON clears it.
XMSENSE  sense     VLOGIC    VDD       VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u         $ off once VLOGIC nears VDD
XMKEEP   supply_low READY    sense     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u         $ latches READY
XMLOAD   supply_low PWR_ON   VSS       VSS  sg13_lv_nmos w=0.15u l=4u    ng=1
+        ad=0.051p as=0.051p pd=0.98u  ps=0.98u         $ about 1 uA, trips near 0.55 V at slow
XNREADY  READY     supply_low power_off VDD VSS  sg13g2_nor2_1
XIISO    isolate   READY     VDD       VSS  sg13g2_inv_2    $ fans out to 26 inputs

* -----------------------------------------------------------------------------
* Outputs high in power-down
* -----------------------------------------------------------------------------

XOAZ     AZ        AZ_N      READY     VDD VSS  sg13g2_nand2_2  $ AZ switch driver
XOCLAMP  CLAMP     CLAMP_N   READY     VDD VSS  sg13g2_nand2_2  $ clamp driver
XOHOLD   HOLD      HOLD_N    READY     VDD VSS  sg13g2_nand2_2  $ HOLD switch driver
XOPIX    PIXRST    PIXRST_N  READY     VDD VSS  sg13g2_nand2_2  $ pixel reset gate
* Both CMFB phases are held closed too, so that the refresh and sensing
* capacitors rest between VCM and VBN, both clamped to VSS. With both phases
* open the refresh capacitors had no DC path, and the power-down operating
* point failed at slow and -20 C. The sequencer's reset state matches.
XOPH1    PH1       PH1_N     READY     VDD VSS  sg13g2_nand2_2  $ CMFB switch drivers
XOPH2    PH2       PH2_N     READY     VDD VSS  sg13g2_nand2_2  $ CMFB switch drivers

* -----------------------------------------------------------------------------
* Outputs low in power-down
* -----------------------------------------------------------------------------

* Both isolation inputs of each NOR3 gate its pull-up, so two PMOS in series
* are off in power-down and the gate leaks about a third of a buffer.
XOLATCH  LATCH     LATCH_N   isolate isolate VDD VSS  sg13g2_nor3_2  $ comparator clock
XOTEST   TESTSEL   TESTSEL_N isolate isolate VDD VSS  sg13g2_nor3_2  $ TEST swap gates
XOB4     B4        B4_N      isolate isolate VDD VSS  sg13g2_nor3_2  $ DAC switches
XOB3     B3        B3_N      isolate isolate VDD VSS  sg13g2_nor3_2  $ DAC switches
XOB2     B2        B2_N      isolate isolate VDD VSS  sg13g2_nor3_2  $ DAC switches
XOB1     B1        B1_N      isolate isolate VDD VSS  sg13g2_nor3_2  $ DAC switches
XOB0     B0        B0_N      isolate isolate VDD VSS  sg13g2_nor3_2  $ DAC switches
XOCODE4  CODE4     CODE4_N   isolate isolate VDD VSS  sg13g2_nor3_1  $ output pin
XOCODE3  CODE3     CODE3_N   isolate isolate VDD VSS  sg13g2_nor3_1  $ output pin
XOCODE2  CODE2     CODE2_N   isolate isolate VDD VSS  sg13g2_nor3_1  $ output pin
XOCODE1  CODE1     CODE1_N   isolate isolate VDD VSS  sg13g2_nor3_1  $ output pin
XOCODE0  CODE0     CODE0_N   isolate isolate VDD VSS  sg13g2_nor3_1  $ output pin
XOVALID  VALID     VALID_N   isolate isolate VDD VSS  sg13g2_nor3_1  $ output pin

.ends torcol_logic_supply
