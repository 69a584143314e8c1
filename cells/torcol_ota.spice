* =============================================================================
* torcol_ota.spice          Folded-cascode OTA, NMOS input
* =============================================================================

.subckt torcol_ota VDD VSS INP INN OUTP OUTN CMFB VBN VBNC VBP VBPC

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------

XMTAIL   tail  VBN   VSS   VSS sg13_lv_nmos w=10u l=1u    ng=5
+        ad=2.04p as=2.04p pd=14u    ps=14u                $ five bias units, 50 uA
XMINP    foldn INP   tail  VSS sg13_lv_nmos w=24u l=0.6u  ng=4
+        ad=4.08p as=6.12p pd=25.4u  ps=38u                $ weak inversion for gm, L for drain resistance at the fold
XMINN    foldp INN   tail  VSS sg13_lv_nmos w=24u l=0.6u  ng=4
+        ad=4.08p as=6.12p pd=25.4u  ps=38u                $ matches XMINP

* -----------------------------------------------------------------------------
* PMOS sources and cascodes
* -----------------------------------------------------------------------------

XMSRCN   foldn VBP   VDD   VDD sg13_lv_pmos w=18u l=1u    ng=3
+        ad=4.08p as=4.08p pd=25.4u  ps=25.4u              $ three bias units, 30 uA
XMSRCP   foldp VBP   VDD   VDD sg13_lv_pmos w=18u l=1u    ng=3
+        ad=4.08p as=4.08p pd=25.4u  ps=25.4u              $ three bias units, 30 uA
XMCASPN  OUTN  VBPC  foldn VDD sg13_lv_pmos w=16u l=0.5u  ng=2
+        ad=2.72p as=5.44p pd=16.7u  ps=33.4u              $ wide, balances source and cascode headroom at slow
XMCASPP  OUTP  VBPC  foldp VDD sg13_lv_pmos w=16u l=0.5u  ng=2
+        ad=2.72p as=5.44p pd=16.7u  ps=33.4u              $ matches XMCASPN

* -----------------------------------------------------------------------------
* NMOS cascodes and common-mode sinks
* -----------------------------------------------------------------------------

* The output branches carry 5 uA, half the unit, so the output resistance
* doubles for the 60 dB gain. The sinks are half units so that the CMFB gate
* sits near VBN.
XMCASNN  OUTN  VBNC  sinkn VSS sg13_lv_nmos w=16u l=1u    ng=4
+        ad=2.72p as=4.08p pd=17.4u  ps=26u                $ long for gm*ro, W/L of four cascode units at 5 uA
XMCASNP  OUTP  VBNC  sinkp VSS sg13_lv_nmos w=16u l=1u    ng=4
+        ad=2.72p as=4.08p pd=17.4u  ps=26u                $ matches XMCASNN
XMSINKN  sinkn CMFB  VSS   VSS sg13_lv_nmos w=1u  l=1u    ng=1
+        ad=0.34p as=0.34p pd=2.68u  ps=2.68u              $ half bias unit, 5 uA
XMSINKP  sinkp CMFB  VSS   VSS sg13_lv_nmos w=1u  l=1u    ng=1
+        ad=0.34p as=0.34p pd=2.68u  ps=2.68u              $ half bias unit, 5 uA

.ends torcol_ota
