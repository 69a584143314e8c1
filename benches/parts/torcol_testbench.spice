* =============================================================================
* torcol_testbench.spice    Channel with bench pixel, bias and reference
* =============================================================================

.include cells/torcol_cds.spice
.include cells/torcol_channel.spice
.include benches/parts/torcol_pixel.spice
.include benches/parts/torcol_bench_bias.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

.param ton        = 10n
.param clockdelay = 250n
.param tclk       = {ton+clockdelay}
.param tconv0     = {tclk+240n}
.param tconv1     = {tconv0+200n}
.param tconv2     = {tconv0+400n}
.param tconv3     = {tconv0+600n}
.param tconv4     = {tconv0+800n}
.param vref       = 0.092

.csparam vdd_level  = {vdd}
.csparam tpower     = {ton}
.csparam tfirst     = {tconv0}

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

VDD      vdd          0     {vdd}
VREFSRC  vref_source  0     {vref}
RREF     vref_source  vref  50
XIBIAS   ibias_bench 0      torcol_bench_bias
VIBIAS   ibias_bench  ibias 0

* -----------------------------------------------------------------------------
* Pixel and channel
* -----------------------------------------------------------------------------

XPIXEL   vdd 0 col pixrst photodiode                        torcol_pixel
XDUT     vdd 0 ibias vref col vstep clk pwr_on test pixrst
+        code4 code3 code2 code1 code0 valid                 torcol_channel

XLOAD4   code4 0 cparasitic c=5f
XLOAD3   code3 0 cparasitic c=5f
XLOAD2   code2 0 cparasitic c=5f
XLOAD1   code1 0 cparasitic c=5f
XLOAD0   code0 0 cparasitic c=5f
XLOADV   valid 0 cparasitic c=5f
