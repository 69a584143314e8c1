* =============================================================================
* torcol_pixel.spice        Bench 3T pixel with column load
* =============================================================================

.subckt torcol_pixel VDD VSS COL PIXRST PHOTODIODE

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------

XRSTINV  reset_n   PIXRST    VDD       VSS  sg13g2_inv_1
XMRST    PHOTODIODE reset_n  VDD       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
+        ad=0.102p as=0.102p pd=1.28u  ps=1.28u          $ small, 15 mV feedthrough onto the diode

* -----------------------------------------------------------------------------
* Photodiode
* -----------------------------------------------------------------------------

XDPD     VSS       PHOTODIODE dantenna l=2u w=2u                 $ junction, 4 um2
* The photodiode floats between resets, so every simulator step leaves its
* charge error on it. With 6 fF of MIM the device charges of the follower
* gate, the reset drain and the junction dominated the node, and its column
* steps moved by up to 0.3 mV with the step sequence at any tolerance. The
* MIM now carries most of the node's charge.
XCPD     PHOTODIODE VSS      cap_cmim  w=6.3u l=6.3u             $ 60 fF, dominates the floating node

* -----------------------------------------------------------------------------
* Readout
* -----------------------------------------------------------------------------

* Both devices are sized together for the column range. The follower and
* the row select each drop a Vgs, and the row select limits the column at
* slow, so widening it lifts the slow level more than the fast level.
XMSF     follower  PHOTODIODE VDD      VSS  sg13_lv_nmos w=1u    l=0.5u  ng=1
+        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u          $ source follower
XMSEL    COL       VDD       follower  VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
+        ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u          $ row select, always on at the bench

* -----------------------------------------------------------------------------
* Column wire
* -----------------------------------------------------------------------------

XCCOL    COL       VSS       cparasitic c=1p

.ends torcol_pixel
