* =============================================================================
* torcol_channel.spice      Torcol column readout channel, top level
* =============================================================================

.subckt torcol_channel VDD VSS IBIAS VREF COL VSTEP CLK PWR_ON TEST PIXRST
+ CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* -----------------------------------------------------------------------------
* Clock input
* -----------------------------------------------------------------------------

XCLOCK   clock CLK VDD VSS                                   sg13g2_buf_2

* -----------------------------------------------------------------------------
* Bias and reference
* -----------------------------------------------------------------------------

XBIAS    VDD VSS IBIAS PWR_ON COL VBN VBNC VBP VBPC VBCOL VCM VCMC
+        torcol_bias

* VREF decoupling takes the DAC's bit charge locally, so the 50 Ohm bench
* source only restores it between bit cycles.
XCVREF1  VREF VSS cap_cmim w=20u l=20u                       $ 0.6 pF decoupling
XCVREF2  VREF VSS cap_cmim w=20u l=20u                       $ 0.6 pF decoupling
XWVREF   VREF VSS cparasitic c=20f                           $ VREF routing

* -----------------------------------------------------------------------------
* CDS amplifier
* -----------------------------------------------------------------------------

XCDS     VDD VSS COL VSTEP CMPP CMPN VCM VCMC VBN VBNC VBP VBPC
+        az clamp hold ph1 ph2 testsel                       torcol_cds

* -----------------------------------------------------------------------------
* DAC and comparator
* -----------------------------------------------------------------------------

XDAC     VDD VSS VREF CMPP CMPN b4 b3 b2 b1 b0               torcol_dac
XCOMP    VDD VSS CMPP CMPN latch comp comp_n                 torcol_comp

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------

XSEQ     VDD VSS clock PWR_ON TEST comp
+        az clamp hold ph1 ph2 latch testsel PIXRST
+        b4 b3 b2 b1 b0 CODE4 CODE3 CODE2 CODE1 CODE0 VALID  torcol_sequencer

.ends torcol_channel
