* =============================================================================
* noise.sp                  Input-referred channel noise from .noise
* =============================================================================

.include cells/torcol_cds.spice
.include benches/parts/torcol_pixel.spice
.include benches/parts/torcol_bench_bias.spice

* -----------------------------------------------------------------------------
* Phase levels
* -----------------------------------------------------------------------------

.param az    = 0
.param clamp = 0
.param hold  = 1
.param kc    = 0.5
.param vref  = 0.092
.param tcds  = 59n

* -----------------------------------------------------------------------------
* Supplies, bias and pixel
* -----------------------------------------------------------------------------

* The photodiode is held by a source, which leaves the pixel reset noise
* out as the figure requires.
VDD      vdd         0   {vdd}
VREFSRC  vref_source 0   {vref}
RREF     vref_source vref 50
XIBIAS   ibias 0         torcol_bench_bias
XBIAS    vdd 0 ibias vdd col vbn vbnc vbp vbpc vbcol vcm vcmc
+        torcol_bias
VPD      photodiode  0   dc {vdd-0.1} ac 1
VPIXRST  pixrst      0   0
XPIXEL   vdd 0 col pixrst photodiode                       torcol_pixel

* -----------------------------------------------------------------------------
* Core, DAC and comparator
* -----------------------------------------------------------------------------

VAZ      az_level    0   {az*vdd}
VCLAMP   clamp_level 0   {clamp*vdd}
VHOLD    hold_level  0   {hold*vdd}
VPH1     ph1_level   0   {vdd}
VPH2     ph2_level   0   0
VTEST    test        0   0
VSTEP    vstep       0   0
VLATCH   latch       0   0

XCDS     vdd 0 col vstep cmpp cmpn vcm vcmc vbn vbnc vbp vbpc
+        az_level clamp_level hold_level ph1_level ph2_level test torcol_cds
XDAC     vdd 0 vref cmpp cmpn 0 0 0 0 0                      torcol_dac
XCOMP    vdd 0 cmpp cmpn latch comp comp_n                   torcol_comp

* -----------------------------------------------------------------------------
* Operating point of the sampled nodes
* -----------------------------------------------------------------------------

* Nodes that only capacitors hold get their DC level through 1 GOhm, whose
* noise lies far below the band that the double sampling passes. The CMFB
* node is servoed so that the output common mode sits at VCM.
RDCP     xcds.out_n  xcds.sum_p  1G
RDCN     xcds.out_p  xcds.sum_n  1G
RDCCP    cmpp        vcmc        1G
RDCCN    cmpn        vcmc        1G
BSERVO   servo       0   v={1e3*((v(xcds.out_p)+v(xcds.out_n))/2 - v(vcm))}
RSERVO   servo       xcds.cmfb   1G

* -----------------------------------------------------------------------------
* Comparator in its integration phase
* -----------------------------------------------------------------------------

* The pair drains are held at mid-integration so that .noise sees the pair
* that integrates onto them. A free copy gives the integration time.
VCIN     comp_in     vcmc dc 0 ac 1
VCLOCK   comp_latch  0   {vdd}
XCHELD   vdd 0 comp_in vcmc comp_latch held_p held_n       torcol_comp
VHXP     xcheld.xp   drain_level 0
VHXN     xcheld.xn   drain_level 0
VDRAIN   drain_level 0   0.2
BPAIR    pair_out    0   v={1k*(i(VHXP)-i(VHXN))}

VCKFREE  free_latch  0   pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
VFREEIN  free_in     vcmc 0.5m
XCFREE   vdd 0 free_in vcmc free_latch free_p free_n       torcol_comp
BTRIP    trip        0   v={v(xcfree.rawp)+v(xcfree.rawn)}

BSAMPLE  clamp_sample 0  v={v(cmpp)-v(cmpn)-kc*(v(xcds.xnetwork.held_p)-v(xcds.xnetwork.held_n))}

.csparam twindow = {tcds}

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The HOLD, clamp and comparator spectra go to benches/measure/input_noise.ctl.
* After the clamp opens, CMPP moves by kc times the held node, so the clamp
* sample is the clamped node less kc times the held node.
.control
set num_threads=1

* attenuation onto the comparator nodes, HOLD closed
op
ac lin 1 1meg 1meg
let kcmeas  = abs(v(cmpp) - v(cmpn)) / abs(v(xcds.xnetwork.held_p) - v(xcds.xnetwork.held_n))
let gaincol = abs(v(cmpp) - v(cmpn)) / abs(v(col))
set kcval   = "$&kcmeas"
set gainval = "$&gaincol"
echo "attenuation onto comparator nodes $&kcmeas, gain from column $&gaincol"

* HOLD sample
noise v(cmpp,cmpn) VPD dec 20 1k 100G
set hold_plot = noise1

* clamp sample
alterparam clamp = 1
alterparam kc    = $kcval
reset
op
noise v(clamp_sample) VPD dec 20 1k 100G
set clamp_plot = noise3

* comparator, white density over its integration time
noise v(pair_out) VCIN dec 10 100meg 1G
set comparator_plot = noise5
tran 0.01n 20n
meas tran latched when v(free_latch)=0.6 rise=1
meas tran tripped when v(trip)=0.1 rise=1
let column_gain = $gainval
source $ROOT/benches/measure/input_noise.ctl
.endc

.end
