*ng_script
* =============================================================================
* on_resistance.ctl         Worst switch on-resistance over the node levels
* =============================================================================

* The first line makes ngspice run this file as commands on the loaded
* circuit. A plain title line would load it as a new, empty circuit.
*
* Reads the source list branches, drop and the window starts level_starts.
.control

* coverage
* A let that fails keeps its preset, so a missing input fails the check.
let last    = -1
let last    = floor((vecmax(level_starts) + 4.5n)/tstep + 0.5)
let covered = 0
let covered = (last ge 0) and (drop gt 0)
+             and (abs(time[last] - last*tstep) lt tstep/4)
if (covered eq 0) or ($?branches eq 0)
  echo "no branch list, drop or time on the grid of tstep up to the last level"
  quit 1
end

* worst level of each switch
let ron = 0
foreach branch $branches
  let points = 0
  let points = length(i($branch))
  if points le last
    echo "no current of $branch up to the last level"
    quit 1
  end
  let wave  = i($branch)
  let worst = 0
  let level = 0
  while level lt length(level_starts)
    let first   = floor(level_starts[level]/tstep + 0.5)
    let final   = floor((level_starts[level] + 4.5n)/tstep + 0.5)
    let current = mean(wave[first,final])
    if current eq 0
      echo "no current through $branch at level $&level"
      quit 1
    end
    let ohms    = drop/abs(current)
    if ohms gt worst
      let worst = ohms
    end
    let level = level + 1
  end
  let worst_kohm = worst/1e3
  echo "$branch worst $&worst_kohm kOhm"
  if worst gt ron
    let ron = worst
  end
end
let ron_kohm = ron/1e3
print ron_kohm
.endc
