*ng_script
* ------------------------------------------------------------------
*  peak.sp   maximum or peak to peak of a vector in a window
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let peak_start  = -1
let peak_stop   = -1
let peak_points = 0
let peak_start  = $peak_from
let peak_stop   = $peak_to
let peak_points = length(($peak_vector))
strcmp peak_is_max "$peak_kind" "max"
strcmp peak_is_pp  "$peak_kind" "pp"

if peak_points = 0
  echo "Error: peak: no vector $peak_vector in plot $curplot"
  quit 1
end
if $peak_is_max <> 0 & $peak_is_pp <> 0
  echo "Error: peak: kind $peak_kind is neither max nor pp"
  quit 1
end

* A window past the end of the run is cut short by meas without a word,
* and one wholly past it reads zero, so both are refused here. The end
* may pass the last point by the rounding of a printed time.
let peak_last = time[length(time) - 1]
if peak_start < time[0] | peak_stop > peak_last*(1 + 1e-5) | peak_stop <= peak_start
  echo "Error: peak: window $&peak_start to $&peak_stop is outside the run"
  quit 1
end

meas tran $peak_name $peak_kind $peak_vector from=$&peak_start to=$&peak_stop
.endc
