*ng_script
* ------------------------------------------------------------------
*  dwell.sp   longest stay of a vector inside a band
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let dwell_start  = -1
let dwell_stop   = -1
let dwell_bottom = 1e30
let dwell_top    = -1e30
let dwell_points = 0
let dwell_start  = $dwell_from
let dwell_stop   = $dwell_to
let dwell_bottom = $dwell_low
let dwell_top    = $dwell_high
let dwell_points = length(($dwell_vector))

if dwell_points = 0
  echo "Error: dwell: no vector $dwell_vector in plot $curplot"
  quit 1
end
if $?dwell_low = 0 | $?dwell_high = 0
  echo "Error: dwell: low and high levels must both be set"
  quit 1
end
if dwell_bottom >= dwell_top
  echo "Error: dwell: low level $&dwell_bottom is not below high level $&dwell_top"
  quit 1
end
let dwell_last_point = time[length(time) - 1]
if dwell_start < time[0] | dwell_stop > dwell_last_point*(1 + 1e-5) | dwell_stop <= dwell_start
  echo "Error: dwell: window $&dwell_start to $&dwell_stop is outside the run"
  quit 1
end

* The product is positive strictly inside the band and negative outside
* it, so its zero crossings are the entries and exits.
let dwell_band = (($dwell_vector) - dwell_bottom)*(dwell_top - ($dwell_vector))
meas tran dwell_band_max max dwell_band from=$&dwell_start to=$&dwell_stop
meas tran dwell_band_min min dwell_band from=$&dwell_start to=$&dwell_stop
let dwell_longest = 0
if dwell_band_min > 0
  let dwell_longest = dwell_stop - dwell_start
end

* The crossings split the window into stretches that lie wholly inside
* or wholly outside the band, told apart by the sign at their middle.
* meas counts only crossings between points of the window, so a stretch
* may start up to one time step late. A failed meas keeps its old
* value, so each crossing is cleared first and must follow the last.
if dwell_band_max > 0 & dwell_band_min < 0
  meas tran dwell_final when dwell_band=0 cross=last from=$&dwell_start to=$&dwell_stop
  let dwell_edge  = dwell_start
  let dwell_count = 0
  let dwell_k     = 1
  while dwell_k <= dwell_points
    let dwell_cross = dwell_start - 1
    meas tran dwell_cross when dwell_band=0 cross=$&dwell_k from=$&dwell_start to=$&dwell_stop
    if dwell_cross < dwell_edge | dwell_cross > dwell_final
      echo "Error: dwell: crossing $&dwell_k of $dwell_vector not found in order"
      quit 1
    end
    let dwell_middle = (dwell_edge + dwell_cross)/2
    meas tran dwell_sign find dwell_band at=$&dwell_middle
    if dwell_sign > 0 & dwell_cross - dwell_edge > dwell_longest
      let dwell_longest = dwell_cross - dwell_edge
    end
    let dwell_edge  = dwell_cross
    let dwell_count = dwell_count + 1
    let dwell_k     = dwell_k + 1
    if dwell_cross = dwell_final
      let dwell_k = dwell_points + 1
    end
  end

  * from the last crossing to the end of the window
  let dwell_middle = (dwell_edge + dwell_stop)/2
  meas tran dwell_sign find dwell_band at=$&dwell_middle
  if dwell_sign > 0 & dwell_stop - dwell_edge > dwell_longest
    let dwell_longest = dwell_stop - dwell_edge
  end
end
let dwell_time_ps = 1e12*dwell_longest

* worst over the calls of one run
if $?dwell_worst
  if dwell_time_ps > $dwell_worst
    set dwell_worst = "$&dwell_time_ps"
  end
else
  set dwell_worst = "$&dwell_time_ps"
end
.endc
