* =============================================================================
* torcol_cmfb.spice         Switched-capacitor common-mode feedback
* =============================================================================

.subckt torcol_cmfb VDD VSS OUTP OUTN CMFB VCM VBN PH1 PH1B PH2 PH2B

* -----------------------------------------------------------------------------
* Sensing capacitors
* -----------------------------------------------------------------------------

* Bottom plates go to the driven side so that their substrate capacitance
* does not divide down the sensed common mode.
XC1P     CMFB      OUTP      cap_cmim  w=5.1u l=5.1u              $ 40 fF, 0.8 coupling onto the sink gates
XC1N     CMFB      OUTN      cap_cmim  w=5.1u l=5.1u              $ matches XC1P

* -----------------------------------------------------------------------------
* Refresh capacitors
* -----------------------------------------------------------------------------

XC2P     c2_gate_p c2_out_p  cap_cmim  w=5.1u l=5.1u              $ equal to C1, halves the error every refresh
XC2N     c2_gate_n c2_out_n  cap_cmim  w=5.1u l=5.1u              $ matches XC2P

* -----------------------------------------------------------------------------
* Refresh switches
* -----------------------------------------------------------------------------

* Every switch is a complementary pair whose PMOS well sits on the side that
* is driven while it is closed. The two halves inject charge of opposite
* sign, so each is the other's matched half. At VBN and the CMFB node the
* NMOS half carries the range and the PMOS half only its top.
XMRTPN   c2_out_p   PH1       VCM       VSS  sg13_lv_nmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ W/L 14, VCM below 0.55 V
XMRTPP   c2_out_p   PH1B      VCM       VCM  sg13_lv_pmos w=3.6u  l=0.13u ng=1
+        ad=1.224p as=1.224p pd=7.88u  ps=7.88u          $ W/L 28, VCM above 0.55 V
XMRBPN   c2_gate_p  PH1       VBN       VSS  sg13_lv_nmos w=2.4u  l=0.13u ng=1
+        ad=0.816p as=0.816p pd=5.48u  ps=5.48u          $ W/L 18, VBN up to 0.55 V at slow
XMRBPP   c2_gate_p  PH1B      VBN       VBN  sg13_lv_pmos w=1.3u  l=0.13u ng=1
+        ad=0.442p as=0.442p pd=3.28u  ps=3.28u          $ W/L 10, top of the VBN range
XMRTNN   c2_out_n   PH1       VCM       VSS  sg13_lv_nmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ matches XMRTPN
XMRTNP   c2_out_n   PH1B      VCM       VCM  sg13_lv_pmos w=3.6u  l=0.13u ng=1
+        ad=1.224p as=1.224p pd=7.88u  ps=7.88u          $ matches XMRTPP
XMRBNN   c2_gate_n  PH1       VBN       VSS  sg13_lv_nmos w=2.4u  l=0.13u ng=1
+        ad=0.816p as=0.816p pd=5.48u  ps=5.48u          $ matches XMRBPN
XMRBNP   c2_gate_n  PH1B      VBN       VBN  sg13_lv_pmos w=1.3u  l=0.13u ng=1
+        ad=0.442p as=0.442p pd=3.28u  ps=3.28u          $ matches XMRBPP

* -----------------------------------------------------------------------------
* Transfer switches
* -----------------------------------------------------------------------------

XMTTPN   c2_out_p   PH2       OUTP      VSS  sg13_lv_nmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ W/L 14, lower output range
XMTTPP   c2_out_p   PH2B      OUTP      OUTP sg13_lv_pmos w=3.6u  l=0.13u ng=1
+        ad=1.224p as=1.224p pd=7.88u  ps=7.88u          $ W/L 28, upper output range
XMTBPN   c2_gate_p  PH2       CMFB      VSS  sg13_lv_nmos w=2.4u  l=0.13u ng=1
+        ad=0.816p as=0.816p pd=5.48u  ps=5.48u          $ W/L 18, CMFB node up to 0.55 V at slow
XMTBPP   c2_gate_p  PH2B      CMFB      CMFB sg13_lv_pmos w=1.3u  l=0.13u ng=1
+        ad=0.442p as=0.442p pd=3.28u  ps=3.28u          $ W/L 10, top of the CMFB range
XMTTNN   c2_out_n   PH2       OUTN      VSS  sg13_lv_nmos w=1.8u  l=0.13u ng=1
+        ad=0.612p as=0.612p pd=4.28u  ps=4.28u          $ matches XMTTPN
XMTTNP   c2_out_n   PH2B      OUTN      OUTN sg13_lv_pmos w=3.6u  l=0.13u ng=1
+        ad=1.224p as=1.224p pd=7.88u  ps=7.88u          $ matches XMTTPP
XMTBNN   c2_gate_n  PH2       CMFB      VSS  sg13_lv_nmos w=2.4u  l=0.13u ng=1
+        ad=0.816p as=0.816p pd=5.48u  ps=5.48u          $ matches XMTBPN
XMTBNP   c2_gate_n  PH2B      CMFB      CMFB sg13_lv_pmos w=1.3u  l=0.13u ng=1
+        ad=0.442p as=0.442p pd=3.28u  ps=3.28u          $ matches XMTBPP

* -----------------------------------------------------------------------------
* Dummies on the CMFB node
* -----------------------------------------------------------------------------

* At the CMFB node the PMOS half has almost no channel, so it does not take
* back the NMOS half's charge. Without these dummies that charge kicked the
* sink gates every cycle, and the output common mode rippled by 8 mV at
* fast. Half-width dummies turned the ripple over to 11 mV at typical, so
* they are a quarter of the switch. VBN has no dummy, since the drawn
* coupling of the PH1B line onto VBN already takes back that share. Quarter
* dummies there as well held the extracted core's startup at 705 ns at slow,
* against 465 ns without them.
XDTBP    CMFB       PH2B      CMFB      VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
+        ad=0.204p as=0.204p pd=1.88u  ps=1.88u          $ quarter of XMTBPN
XDTBN    CMFB       PH2B      CMFB      VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
+        ad=0.204p as=0.204p pd=1.88u  ps=1.88u          $ quarter of XMTBNN

.ends torcol_cmfb
