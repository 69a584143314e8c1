* =============================================================================
* torcol_sequencer_cosim.spice  Sequencer RTL in Icarus, kit supply and isolation
* =============================================================================

.subckt torcol_sequencer VDD VSS CLK PWR_ON TEST COMP
+ AZ CLAMP HOLD PH1 PH2 LATCH TESTSEL PIXRST B4 B3 B2 B1 B0
+ CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* -----------------------------------------------------------------------------
* Input bridges
* -----------------------------------------------------------------------------
* One threshold at mid-supply, because an unknown on CLK would count as a
* rising edge in Verilog and clock the sequencer twice.

AIN      [CLK ready TEST COMP] [clk_d pwr_on_d test_d comp_d]  sequencer_in
.model sequencer_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                    rise_delay=10p fall_delay=10p

* -----------------------------------------------------------------------------
* Sequencer RTL
* -----------------------------------------------------------------------------
* signoff puts the project root in for $ROOT and links the compiled model
* into the run folder, so the deck runs in a clone at any path.
*
* The output delay exceeds the decks' 0.3 ns step limit, so d_cosim never
* cuts short a step that Icarus has already run. At 10 ps it could, and a
* rejected retry after a PWR_ON fall stopped the wake deck at reltol 1e-3
* with a time reversal.

ASAR     [clk_d pwr_on_d test_d comp_d]
+        [az_n_d clamp_n_d hold_n_d ph1_d ph2_d latch_d testsel_d pixrst_n_d
+         b4_d b3_d b2_d b1_d b0_d code4_d code3_d code2_d code1_d code0_d valid_d]
+        sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/torcol_sar_cosim.vvp"] delay=0.4n

* -----------------------------------------------------------------------------
* Output bridges
* -----------------------------------------------------------------------------

AOUT     [az_n_d clamp_n_d hold_n_d ph1_d ph2_d latch_d testsel_d pixrst_n_d
+         b4_d b3_d b2_d b1_d b0_d code4_d code3_d code2_d code1_d code0_d valid_d]
+        [az_n_a clamp_n_a hold_n_a ph1_a ph2_a latch_a testsel_a pixrst_n_a
+         b4_a b3_a b2_a b1_a b0_a code4_a code3_a code2_a code1_a code0_a valid_a]
+        sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef=0
+                    t_rise=100p t_fall=100p

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* Kit cells on the switched supply stand in for the mapped logic's last
* stage, so the isolation cells see the levels that the logic would give.
* AZ, CLAMP, HOLD and PIXRST come inverted from the wrapper.

XNAZ       az_n       az_n_a     logic_supply VSS  sg13g2_buf_1
XNCLAMP    clamp_n    clamp_n_a  logic_supply VSS  sg13g2_buf_1
XNHOLD     hold_n     hold_n_a   logic_supply VSS  sg13g2_buf_1
XNPIXRST   pixrst_n   pixrst_n_a logic_supply VSS  sg13g2_buf_1
XNPH1      ph1_n      ph1_a      logic_supply VSS  sg13g2_inv_1
XNPH2      ph2_n      ph2_a      logic_supply VSS  sg13g2_inv_1
XNLATCH    latch_n    latch_a    logic_supply VSS  sg13g2_inv_1
XNTESTSEL  testsel_n  testsel_a  logic_supply VSS  sg13g2_inv_1
XNB4       b4_n       b4_a       logic_supply VSS  sg13g2_inv_1
XNB3       b3_n       b3_a       logic_supply VSS  sg13g2_inv_1
XNB2       b2_n       b2_a       logic_supply VSS  sg13g2_inv_1
XNB1       b1_n       b1_a       logic_supply VSS  sg13g2_inv_1
XNB0       b0_n       b0_a       logic_supply VSS  sg13g2_inv_1
XNCODE4    code4_n    code4_a    logic_supply VSS  sg13g2_inv_1
XNCODE3    code3_n    code3_a    logic_supply VSS  sg13g2_inv_1
XNCODE2    code2_n    code2_a    logic_supply VSS  sg13g2_inv_1
XNCODE1    code1_n    code1_a    logic_supply VSS  sg13g2_inv_1
XNCODE0    code0_n    code0_a    logic_supply VSS  sg13g2_inv_1
XNVALID    valid_n    valid_a    logic_supply VSS  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Supply switch and isolation
* -----------------------------------------------------------------------------

XSUPPLY    VDD VSS PWR_ON logic_supply ready
+          az_n clamp_n hold_n pixrst_n ph1_n ph2_n latch_n testsel_n
+          b4_n b3_n b2_n b1_n b0_n code4_n code3_n code2_n code1_n code0_n valid_n
+          AZ CLAMP HOLD PIXRST PH1 PH2 LATCH TESTSEL
+          B4 B3 B2 B1 B0 CODE4 CODE3 CODE2 CODE1 CODE0 VALID  torcol_logic_supply

.ends torcol_sequencer
