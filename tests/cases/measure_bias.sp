Bias measure on two nodes of known average and drift

* ------------------------------------------------------------------
*  measure_bias.sp   known-answer deck of the bias measure
* ------------------------------------------------------------------

* Over the window from 1 ns to 11 ns, a 1 V level with a 10 mV ripple
* at 1 GHz rises by 2 mV on one node and falls by 2 mV on the other.
* The averages are 1.001 V and 0.999 V, and the drifts, second half
* less first half, are +1 mV and -1 mV.
vlevel  level   0      1
vripple ripple  level  sin(0 10m 1g)
vup     up      ripple pwl(0 0  1n 0  11n 2m   12n 2m)
vdown   down    ripple pwl(0 0  1n 0  11n -2m  12n -2m)

.control
set num_threads=1

let tstart = 1e-9
let tstop  = 11e-9
tran 1p 12n 0 1p

set bias_from = tstart
set bias_to   = tstop

set bias_vector = "v(up)"
source $ROOT/benches/measure/bias.sp
echo "up_avg_v = $&bias_avg"
echo "up_drift_mv = $&bias_drift_mv"

set bias_vector = "v(down)"
source $ROOT/benches/measure/bias.sp
echo "down_avg_v = $&bias_avg"
echo "down_drift_mv = $&bias_drift_mv"
.endc

.end
