*ng_script
* ------------------------------------------------------------------
*  edges.sp   worst 10-90 % edges and duty of a pulse train
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let edges_start  = -1
let edges_cycle  = 0
let edges_count  = 0
let edges_supply = 0
let edges_points = 0
let edges_start  = $edges_from
let edges_cycle  = $edges_period
let edges_count  = $edges_pulses
let edges_supply = $edges_level
let edges_points = length(($edges_vector))

if edges_points = 0
  echo "Error: edges: no vector $edges_vector in plot $curplot"
  quit 1
end
if edges_cycle <= 0 | edges_count < 1 | edges_supply <= 0
  echo "Error: edges: period, pulse count and level must be positive"
  quit 1
end
if edges_start < time[0]
  echo "Error: edges: window starts at $&edges_start, before the run"
  quit 1
end

* thresholds
let vlow  = 0.1*edges_supply
let vhalf = 0.5*edges_supply
let vhigh = 0.9*edges_supply

* Each pulse after the start is followed on from its 10 % crossing, so
* every pulse lies whole inside the window. A failed meas keeps its
* old value, so each time is cleared before its meas and must then
* come after the one before it.
let rise_ps   = 0
let fall_ps   = 0
let high_time = 0
let found     = 0
let k = 1
while k <= edges_count
  let t_low_rise  = 0
  let t_half_rise = 0
  let t_high_rise = 0
  let t_high_fall = 0
  let t_half_fall = 0
  let t_low_fall  = 0
  meas tran t_low_rise  when $edges_vector=$&vlow  rise=$&k td=$&edges_start
  meas tran t_half_rise when $edges_vector=$&vhalf rise=1 td=$&t_low_rise
  meas tran t_high_rise when $edges_vector=$&vhigh rise=1 td=$&t_half_rise
  meas tran t_high_fall when $edges_vector=$&vhigh fall=1 td=$&t_high_rise
  meas tran t_half_fall when $edges_vector=$&vhalf fall=1 td=$&t_high_fall
  meas tran t_low_fall  when $edges_vector=$&vlow  fall=1 td=$&t_half_fall
  if t_low_rise > edges_start & t_half_rise > t_low_rise & t_high_rise > t_half_rise & t_high_fall > t_high_rise & t_half_fall > t_high_fall & t_low_fall > t_half_fall
    let found = found + 1
  end

  * worst edges, summed high time
  let pulse_rise_ps = 1e12*(t_high_rise - t_low_rise)
  let pulse_fall_ps = 1e12*(t_low_fall - t_high_fall)
  if pulse_rise_ps > rise_ps
    let rise_ps = pulse_rise_ps
  end
  if pulse_fall_ps > fall_ps
    let fall_ps = pulse_fall_ps
  end
  let high_time = high_time + t_half_fall - t_half_rise
  let k = k + 1
end

if found < edges_count
  echo "Error: edges: only $&found of $&edges_count pulses found on $edges_vector"
  quit 1
end
let duty_pct = 100*high_time/(edges_count*edges_cycle)
.endc
