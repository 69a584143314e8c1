* =============================================================================
* torcol_dac.spice          Differential 5-bit cap_cmim DAC, rail switches
* =============================================================================

.subckt torcol_dac VDD VSS VREF TOPP TOPN B4 B3 B2 B1 B0

* -----------------------------------------------------------------------------
* Bit complements
* -----------------------------------------------------------------------------

XINV4  B4N  B4  VDD VSS  sg13g2_inv_1
XINV3  B3N  B3  VDD VSS  sg13g2_inv_1
XINV2  B2N  B2  VDD VSS  sg13g2_inv_1
XINV1  B1N  B1  VDD VSS  sg13g2_inv_1
XINV0  B0N  B0  VDD VSS  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Bottom plate switches
* -----------------------------------------------------------------------------
* Rail class. A set bit takes the TOPP bottoms to VSS and the TOPN bottoms to
* VREF. The short overlap of B and its complement only draws a pulse from the
* VREF decoupling.

XMPL4  BOTP4  B4    VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 16 units settle to 0.1 LSB in 3 ns at slow
XMPH4  BOTP4  B4N   VREF  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matched
XMNL4  BOTN4  B4N   VSS   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matched
XMNH4  BOTN4  B4    VREF  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matched

XMPL3  BOTP3  B3    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 8 units, same time constant as bit 4
XMPH3  BOTP3  B3N   VREF  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matched
XMNL3  BOTN3  B3N   VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matched
XMNH3  BOTN3  B3    VREF  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matched

XMPL2  BOTP2  B2    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 4 units, small so the bit lines stay light
XMPH2  BOTP2  B2N   VREF  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched
XMNL2  BOTN2  B2N   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched
XMNH2  BOTN2  B2    VREF  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched

XMPL1  BOTP1  B1    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ same as bit 2
XMPH1  BOTP1  B1N   VREF  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched
XMNL1  BOTN1  B1N   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched
XMNH1  BOTN1  B1    VREF  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched

XMPL0  BOTP0  B0    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ same as bit 2
XMPH0  BOTP0  B0N   VREF  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched
XMNL0  BOTN0  B0N   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched
XMNH0  BOTN0  B0    VREF  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched

* -----------------------------------------------------------------------------
* Capacitor arrays
* -----------------------------------------------------------------------------
* Every bit is made of whole units so the edge capacitance scales with the
* weight. Unit 2u x 2u is 6.32 fF. With Cc floating after HOLD and the
* drawn core's wiring on the comparator nodes, VREF of 92 mV makes one unit
* one LSB.

XCP4_0  TOPP  BOTP4  cap_cmim w=2u l=2u  $ unit, 0.5 % matching
XCP4_1  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_2  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_3  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_4  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_5  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_6  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_7  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_8  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_9  TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_10 TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_11 TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_12 TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_13 TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_14 TOPP  BOTP4  cap_cmim w=2u l=2u
XCP4_15 TOPP  BOTP4  cap_cmim w=2u l=2u
XCP3_0  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP3_1  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP3_2  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP3_3  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP3_4  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP3_5  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP3_6  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP3_7  TOPP  BOTP3  cap_cmim w=2u l=2u
XCP2_0  TOPP  BOTP2  cap_cmim w=2u l=2u
XCP2_1  TOPP  BOTP2  cap_cmim w=2u l=2u
XCP2_2  TOPP  BOTP2  cap_cmim w=2u l=2u
XCP2_3  TOPP  BOTP2  cap_cmim w=2u l=2u
XCP1_0  TOPP  BOTP1  cap_cmim w=2u l=2u
XCP1_1  TOPP  BOTP1  cap_cmim w=2u l=2u
XCP0_0  TOPP  BOTP0  cap_cmim w=2u l=2u
XCPD    TOPP  VSS    cap_cmim w=2u l=2u  $ dummy, keeps the array edge regular

XCN4_0  TOPN  BOTN4  cap_cmim w=2u l=2u  $ unit, 0.5 % matching
XCN4_1  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_2  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_3  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_4  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_5  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_6  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_7  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_8  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_9  TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_10 TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_11 TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_12 TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_13 TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_14 TOPN  BOTN4  cap_cmim w=2u l=2u
XCN4_15 TOPN  BOTN4  cap_cmim w=2u l=2u
XCN3_0  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN3_1  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN3_2  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN3_3  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN3_4  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN3_5  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN3_6  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN3_7  TOPN  BOTN3  cap_cmim w=2u l=2u
XCN2_0  TOPN  BOTN2  cap_cmim w=2u l=2u
XCN2_1  TOPN  BOTN2  cap_cmim w=2u l=2u
XCN2_2  TOPN  BOTN2  cap_cmim w=2u l=2u
XCN2_3  TOPN  BOTN2  cap_cmim w=2u l=2u
XCN1_0  TOPN  BOTN1  cap_cmim w=2u l=2u
XCN1_1  TOPN  BOTN1  cap_cmim w=2u l=2u
XCN0_0  TOPN  BOTN0  cap_cmim w=2u l=2u
XCND    TOPN  VSS    cap_cmim w=2u l=2u  $ dummy, keeps the array edge regular

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

XWTP   TOPP   VSS   cparasitic c=4f
XWTN   TOPN   VSS   cparasitic c=4f
XWP4   BOTP4  VSS   cparasitic c=6f
XWN4   BOTN4  VSS   cparasitic c=6f
XWP3   BOTP3  VSS   cparasitic c=4f
XWN3   BOTN3  VSS   cparasitic c=4f
XWP2   BOTP2  VSS   cparasitic c=2f
XWN2   BOTN2  VSS   cparasitic c=2f
XWP1   BOTP1  VSS   cparasitic c=2f
XWN1   BOTN1  VSS   cparasitic c=2f
XWP0   BOTP0  VSS   cparasitic c=2f
XWN0   BOTN0  VSS   cparasitic c=2f
XWREF  VREF   VSS   cparasitic c=6f

.ends torcol_dac
