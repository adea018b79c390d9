*ng_script
* ------------------------------------------------------------------
*  last.sp   delay from a reference time to a last rising crossing
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let last_start     = -1
let last_stop      = -1
let last_origin    = -1
let last_threshold = 1e30
let last_quiet     = -1
let last_points    = 0
let last_start     = $last_from
let last_stop      = $last_to
let last_origin    = $last_reference
let last_threshold = $last_level
let last_quiet     = $last_hold
let last_points    = length(($last_vector))

if last_points = 0
  echo "Error: last: no vector $last_vector in plot $curplot"
  quit 1
end
if $?last_level = 0
  echo "Error: last: no level set"
  quit 1
end
if last_quiet < 0
  echo "Error: last: hold must not be negative"
  quit 1
end
let last_end = time[length(time) - 1]
if last_start < time[0] | last_stop > last_end*(1 + 1e-5) | last_stop - last_start <= last_quiet
  echo "Error: last: window $&last_start to $&last_stop is outside the run or shorter than the hold"
  quit 1
end
if last_origin < time[0] | last_origin > last_end*(1 + 1e-5)
  echo "Error: last: reference $&last_origin is outside the run"
  quit 1
end

* A window that never reaches the level on both sides has no crossing.
meas tran last_high max $last_vector from=$&last_start to=$&last_stop
meas tran last_low  min $last_vector from=$&last_start to=$&last_stop
if last_high <= last_threshold | last_low >= last_threshold
  echo "Error: last: $last_vector does not cross $&last_threshold between $&last_start and $&last_stop"
  quit 1
end

* A failed meas keeps its old value, which may be the crossing of an
* earlier call, so the result is cleared to a time before the window.
let last_cross = last_start - 1
meas tran last_cross when $last_vector=$&last_threshold rise=last from=$&last_start to=$&last_stop
if last_cross < last_start | last_cross > last_stop
  echo "Error: last: no rising crossing of $&last_threshold by $last_vector between $&last_start and $&last_stop"
  quit 1
end

* A train still running near the end of the window has no last edge.
if last_cross > last_stop - last_quiet
  echo "Error: last: $last_vector still crosses at $&last_cross, within the hold before the end"
  quit 1
end
let last_delay_ns = 1e9*(last_cross - last_origin)

* worst over the calls of one run
if $?last_worst
  if last_delay_ns > $last_worst
    set last_worst = "$&last_delay_ns"
  end
else
  set last_worst = "$&last_delay_ns"
end
.endc
