*ng_script
* ------------------------------------------------------------------
*  bias.sp   average of a bias node and its drift
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let bias_start  = -1
let bias_stop   = -1
let bias_points = 0
let bias_start  = $bias_from
let bias_stop   = $bias_to
let bias_points = length(($bias_vector))

if bias_points = 0
  echo "Error: bias: no vector $bias_vector in plot $curplot"
  quit 1
end
let bias_last = time[length(time) - 1]
if bias_start < time[0] | bias_stop > bias_last*(1 + 1e-5) | bias_stop <= bias_start
  echo "Error: bias: window $&bias_start to $&bias_stop is outside the run"
  quit 1
end

* average over the window, drift as second half less first half
let bias_middle = (bias_start + bias_stop)/2
meas tran bias_avg    avg $bias_vector from=$&bias_start  to=$&bias_stop
meas tran bias_first  avg $bias_vector from=$&bias_start  to=$&bias_middle
meas tran bias_second avg $bias_vector from=$&bias_middle to=$&bias_stop
let bias_drift_mv = 1e3*(bias_second - bias_first)
.endc
