*ng_script
* ------------------------------------------------------------------
*  fourier.sp   carrier power and second harmonic at a port
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let fourier_start  = -1
let fourier_stop   = -1
let fourier_hz     = 0
let fourier_ohm    = 0
let fourier_points = 0
let fourier_start  = $fourier_from
let fourier_stop   = $fourier_to
let fourier_hz     = $fourier_frequency
let fourier_ohm    = $fourier_load
let fourier_points = length(($fourier_vector))

if fourier_points = 0
  echo "Error: fourier: no vector $fourier_vector in plot $curplot"
  quit 1
end
if fourier_hz <= 0 | fourier_ohm <= 0
  echo "Error: fourier: frequency and load must be positive"
  quit 1
end

* The window must lie inside the run and hold whole carrier cycles,
* because a part cycle leaks the DC and the other harmonics in. The
* end may pass the last point by the rounding of a printed time.
let fourier_first  = time[0]
let fourier_last   = time[length(time) - 1]
let fourier_cycles = (fourier_stop - fourier_start)*fourier_hz
let fourier_whole  = floor(fourier_cycles + 0.5)
if fourier_start < fourier_first | fourier_stop > fourier_last*(1 + 1e-5)
  echo "Error: fourier: window $&fourier_start to $&fourier_stop is outside the run"
  quit 1
end
if fourier_whole < 1 | abs(fourier_cycles - fourier_whole) > 1e-3
  echo "Error: fourier: window holds $&fourier_cycles carrier cycles, not a whole number"
  quit 1
end

* Fourier integrals of the first two harmonics
let fourier_wt = 2*pi*fourier_hz*time
let fourier_c1 = ($fourier_vector)*cos(fourier_wt)
let fourier_s1 = ($fourier_vector)*sin(fourier_wt)
let fourier_c2 = ($fourier_vector)*cos(2*fourier_wt)
let fourier_s2 = ($fourier_vector)*sin(2*fourier_wt)
meas tran ic1 integ fourier_c1 from=$&fourier_start to=$&fourier_stop
meas tran is1 integ fourier_s1 from=$&fourier_start to=$&fourier_stop
meas tran ic2 integ fourier_c2 from=$&fourier_start to=$&fourier_stop
meas tran is2 integ fourier_s2 from=$&fourier_start to=$&fourier_stop

* amplitudes, power and H2
let fourier_span = fourier_stop - fourier_start
let fourier_v1   = 2*sqrt(ic1^2 + is1^2)/fourier_span
let fourier_v2   = 2*sqrt(ic2^2 + is2^2)/fourier_span
if fourier_v1 <= 0
  echo "Error: fourier: no carrier on $fourier_vector"
  quit 1
end
let pout     = fourier_v1^2/(2*fourier_ohm)
let pout_dbm = 10*log10(pout/1e-3)
let h2_dbc   = 20*log10(fourier_v2/fourier_v1)
.endc
