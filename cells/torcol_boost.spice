* =============================================================================
* torcol_boost.spice        Complementary switch driver with gate lift
* =============================================================================

.subckt torcol_boost VDD VSS IN PHI PHIB

* -----------------------------------------------------------------------------
* Input buffer
* -----------------------------------------------------------------------------

XMINN    in_bar    IN        VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
+        ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u          $ minimum inverter
XMINP    in_bar    IN        VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ minimum inverter
XMONN    on        in_bar    VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ drives PHIB stage and delay line
XMONP    on        in_bar    VDD       VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ drives PHIB stage and delay line

* -----------------------------------------------------------------------------
* PMOS half
* -----------------------------------------------------------------------------

* PHIB also gates the NMOS half's pull-down and pull-up, so both halves
* switch on the same edge.
XMPBN    PHIB      on        VSS       VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ 40 fF of PMOS gates in 0.3 ns at slow
XMPBP    PHIB      on        VDD       VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
+        ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u          $ 40 fF of PMOS gates in 0.3 ns at slow

* -----------------------------------------------------------------------------
* NMOS half
* -----------------------------------------------------------------------------

* PHI is charged to VDD through the series pair, which kick opens before it
* lifts PHI through the lift capacitor. The kick device sits at VDD, so the
* node between the two is held whenever the switch is open. With the order
* reversed that node rested on leakage alone, and the channel's operating
* point failed at slow and -20 C. The keeper holds PHI at VDD while IN
* stays high, so no gate level rests on charge that no edge restores, and the
* lift itself decays over about half a microsecond. The keeper is gated from
* the delay line, so its gate edges land while PHI is driven and do not
* couple onto the lifted level.
XMDOWN   PHI       PHIB      VSS       VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ 250 fF to VSS in 1 ns at slow
XMUPB    charge    kick      VDD       VDD  sg13_lv_pmos w=6u    l=0.13u ng=1
+        ad=2.04p  as=2.04p  pd=12.68u ps=12.68u         $ series pull-up, PHI near VDD before the kick
XMUPA    PHI       PHIB      charge    VDD  sg13_lv_pmos w=6u    l=0.13u ng=1
+        ad=2.04p  as=2.04p  pd=12.68u ps=12.68u         $ matched to XMUPB
* One long keeper and not two in series, because the node between two
* quasi-static long channels swung to -12 V at their turn-on in the switches
* bench at slow.
XMKEEP   PHI       delay_1   VDD       VDD  sg13_lv_pmos w=0.15u l=24u   ng=1
+        ad=0.051p as=0.051p pd=0.98u  ps=0.98u          $ weak keeper, about 3 MOhm

* -----------------------------------------------------------------------------
* Lift delay and kick
* -----------------------------------------------------------------------------

XMD1N    delay_1   on        VSS       VSS  sg13_lv_nmos w=0.3u  l=0.5u  ng=1
+        ad=0.102p as=0.102p pd=1.28u  ps=1.28u          $ drives the keeper gates
XMD1P    delay_1   on        VDD       VDD  sg13_lv_pmos w=0.6u  l=0.5u  ng=1
+        ad=0.204p as=0.204p pd=1.88u  ps=1.88u          $ drives the keeper gates
XMD2N    delay_2   delay_1   VSS       VSS  sg13_lv_nmos w=0.3u  l=1.5u  ng=1
+        ad=0.102p as=0.102p pd=1.28u  ps=1.28u          $ long, part of the kick delay
XMD2P    delay_2   delay_1   VDD       VDD  sg13_lv_pmos w=0.6u  l=1.5u  ng=1
+        ad=0.204p as=0.204p pd=1.88u  ps=1.88u          $ long, part of the kick delay
XMD3N    kick_bar  delay_2   VSS       VSS  sg13_lv_nmos w=0.3u  l=1.5u  ng=1
+        ad=0.102p as=0.102p pd=1.28u  ps=1.28u          $ long, part of the kick delay
XMD3P    kick_bar  delay_2   VDD       VDD  sg13_lv_pmos w=0.6u  l=1.5u  ng=1
+        ad=0.204p as=0.204p pd=1.88u  ps=1.88u          $ long, part of the kick delay
XMKN     kick      kick_bar  VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ drives the lift capacitor and XMUPB
XMKP     kick      kick_bar  VDD       VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
+        ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u          $ drives the lift capacitor and XMUPB

* -----------------------------------------------------------------------------
* Lift and bound capacitors
* -----------------------------------------------------------------------------

* The lift is VDD times the lift capacitor over the whole PHI node, below
* 0.07 of VDD with every load. The bound capacitor and the keeper gate keep
* the switch gates' share of the node near 0.06, so a lifted PHI moves by
* about 60 mV more when its switch node slews across the supply. A 20 fF
* lift capacitor left 5 mV to the 1.5 V terminal limit at fast.
XCLIFT   PHI       kick      cap_cmim  w=3.2u  l=3.2u                $ 16 fF
XCBOUND  PHI       VSS       cap_cmim  w=10.7u l=10.7u               $ 174 fF

.ends torcol_boost
