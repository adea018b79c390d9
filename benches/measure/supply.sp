*ng_script
* ------------------------------------------------------------------
*  supply.sp   rail powers, drain and overall efficiency
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let supply_start = -1
let supply_stop  = -1
let supply_pout  = -1
let supply_start = $supply_from
let supply_stop  = $supply_to
let supply_pout  = $supply_output
let supply_rails = $#supply_names

if supply_rails < 1 | $#supply_voltages <> supply_rails | $#supply_currents <> supply_rails
  echo "Error: supply: $#supply_names names, $#supply_voltages voltages and $#supply_currents currents"
  quit 1
end
if supply_pout < 0
  echo "Error: supply: no output power in $supply_output"
  quit 1
end

* window inside the run, allowing for the rounding of a printed time
let supply_first = time[0]
let supply_last  = time[length(time) - 1]
if supply_start < supply_first | supply_stop > supply_last*(1 + 1e-5) | supply_stop <= supply_start
  echo "Error: supply: window $&supply_start to $&supply_stop is outside the run"
  quit 1
end

* Average power of each rail. A rail that delivers no power points to
* a current read with the wrong sign, which would flatter both figures.
let supply_total = 0
let rail = 1
while rail <= supply_rails
  let supply_points = 0
  let supply_points = length(($supply_voltages[$&rail]))*length(($supply_currents[$&rail]))
  if supply_points = 0
    echo "Error: supply: no vector $supply_voltages[$&rail] or $supply_currents[$&rail]"
    quit 1
  end
  let supply_drawn = -($supply_voltages[$&rail])*($supply_currents[$&rail])
  meas tran $supply_names[$&rail] avg supply_drawn from=$&supply_start to=$&supply_stop
  if $supply_names[$&rail] <= 0
    echo "Error: supply: rail $supply_names[$&rail] delivers no power"
    quit 1
  end
  let supply_total = supply_total + $supply_names[$&rail]
  let rail = rail + 1
end

* The first rail feeds the output stage alone.
let supply_stage = $supply_names[1]
let de_pct  = 100*supply_pout/supply_stage
let pdc_mw  = 1e3*supply_total
let eta_pct = 100*supply_pout/supply_total
.endc
