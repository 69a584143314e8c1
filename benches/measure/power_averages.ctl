*ng_script
* =============================================================================
* power_averages.ctl        Active power and power-down currents of the channel
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads logic_header and always_header, the drain currents of the two headers.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
let active_last = -1
let active_last = floor((tconvert + period)/tstep + 0.5)
let idle_last   = -1
let idle_last   = floor((tpowerdown + 485n)/tstep + 0.5)
let points      = 0
let points      = length(i(vdd) + i(vrefsrc) + i(vibias) + i(valways)
+                        + v(vref_source) + v(xdut.xseq.logic_supply)
+                        + logic_header + always_header)
let covered = 0
let covered = (active_last ge 0) and (idle_last ge 0) and (vdd_level gt 0)
+             and (points gt active_last) and (points gt idle_last)
+             and (abs(time[idle_last] - idle_last*tstep) lt tstep/4)
if covered eq 0
  echo "no supply current vectors on the grid of tstep over both averages"
  quit 1
end

* branches
* Active power counts the supply, the reference and the bias current drawn
* at the supply voltage. The power-down split takes the logic from the IP's
* header, the always-on cells from the bench copy less its header, and the
* analog blocks with the clock buffer as the rest of the supply plus the
* reference.
let supply    = -i(vdd)
let reference = -i(vrefsrc)
let bias      = i(vibias)
let header    = logic_header
let copy      = -i(valways) - always_header

* active power
let total     = supply*vdd_level + reference*v(vref_source) + bias*vdd_level
let first     = floor(tconvert/tstep + 0.5)
let last      = floor((tconvert + period)/tstep + 0.5)
let active_uw = mean(total[first,last])*1e6
let supply_ua = mean(supply[first,last])*1e6
let logic_ua  = mean(header[first,last])*1e6
let lowest    = vecmin(v(xdut.xseq.logic_supply)[first,last])
echo "active supply current $&supply_ua uA, of which the logic header $&logic_ua uA"
echo "lowest logic supply $&lowest V"
echo "active_uw = $&active_uw"

* power-down branches
let first        = floor((tpowerdown + 385n)/tstep + 0.5)
let last         = floor((tpowerdown + 485n)/tstep + 0.5)
let idle         = abs(supply) + abs(reference) + abs(bias)
let powerdown_ua = mean(idle[first,last])*1e6
let logic_na     = mean(header[first,last])*1e9
let always_na    = mean(copy[first,last])*1e9
let rest         = supply + reference
let analog_na    = mean(rest[first,last])*1e9 - logic_na - always_na
let ibias_na     = mean(bias[first,last])*1e9
let first        = floor((tpowerdown + 285n)/tstep + 0.5)
let last         = floor((tpowerdown + 385n)/tstep + 0.5)
let earlier_ua   = mean(idle[first,last])*1e6
echo "power-down current $&earlier_ua uA from 285 to 385 ns"
echo "powerdown_ua = $&powerdown_ua"
echo "powerdown_logic_na = $&logic_na"
echo "powerdown_always_on_na = $&always_na"
echo "powerdown_analog_na = $&analog_na"
echo "powerdown_ibias_na = $&ibias_na"
.endc
