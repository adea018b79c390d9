*ng_script
* ------------------------------------------------------------------
*  settle.sp   settling into a band around the final level
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let settle_start    = -1
let settle_stop     = -1
let settle_fraction = 0
let settle_keep     = -1
let settle_points   = 0
let settle_start    = $settle_from
let settle_stop     = $settle_to
let settle_fraction = $settle_band
let settle_keep     = $settle_hold
let settle_points   = length(($settle_vector))

if settle_points = 0
  echo "Error: settle: no vector $settle_vector in plot $curplot"
  quit 1
end
if settle_fraction <= 0 | settle_keep < 0
  echo "Error: settle: band must be positive and hold not negative"
  quit 1
end
let settle_last_point = time[length(time) - 1]
if settle_start < time[0] | settle_stop > settle_last_point*(1 + 1e-5) | settle_stop - settle_start <= settle_keep
  echo "Error: settle: window $&settle_start to $&settle_stop is outside the run or shorter than the hold"
  quit 1
end

* Settling is the last time the signal leaves the band around its level
* at the end of the window, counted from the start of the window.
meas tran settle_end find $settle_vector at=$&settle_stop
let settle_deviation = abs(($settle_vector) - settle_end)
let settle_tolerance = settle_fraction*abs(settle_end)
meas tran settle_peak max settle_deviation from=$&settle_start to=$&settle_stop
let settle_last = settle_start
if settle_peak > settle_tolerance
  meas tran settle_last when settle_deviation=$&settle_tolerance cross=last from=$&settle_start to=$&settle_stop
end

* A signal still moving at the end has no level to settle to, so the
* band must hold over the last part of the window.
if settle_last > settle_stop - settle_keep
  echo "Error: settle: $settle_vector leaves the band at $&settle_last, within the hold before the end"
  quit 1
end
let settle_time_ns = 1e9*(settle_last - settle_start)

* worst over the calls of one run
if $?settle_worst
  if settle_time_ns > $settle_worst
    set settle_worst = "$&settle_time_ns"
  end
else
  set settle_worst = "$&settle_time_ns"
end
.endc
