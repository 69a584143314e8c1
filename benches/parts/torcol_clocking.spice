* =============================================================================
* torcol_clocking.spice     Free-running clock and power-on
* =============================================================================

* PWR_ON starts low so the operating point is the power-down state and the
* sequencer leaves its asynchronous reset cleanly. PWR_ON rises in 1 ns,
* since with a 0.2 ns edge the convert deck stopped at fast with a time step
* too small just after the edge, as the logic header and the closed CMFB
* switches turned on together.
VPWRSRC  pwr_source   0  pwl(0 0 {ton} 0 {ton+1n} {vdd})
RPWR     pwr_source   pwr_on  50

VCLKSRC  clock_source 0  pulse(0 {vdd} {tclk-0.1n} 0.2n 0.2n 9.8n 20n)
RCLK     clock_source clk 50
