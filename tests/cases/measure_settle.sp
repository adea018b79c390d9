Settling measure on first-order steps of known time constant

* ------------------------------------------------------------------
*  measure_settle.sp   known-answer deck of the settling measure
* ------------------------------------------------------------------

* A 1 V step at 100 ns into RC sections of 20 ns and 50 ns. Into a 1 %
* band around the final level they settle in tau ln(100), 92.10 ns and
* 230.26 ns after the step. A flat node is inside the band throughout
* and settles at once. The ramp and the undamped ring never settle.
vstep  step   0  pwl(0 0  100n 0  100.001n 1)
rfast  step   fast  1k
cfast  fast   0     20p
rslow  step   slow  1k
cslow  slow   0     50p
vflat  flat   0  1
vramp  ramp   0  pwl(0 0  1.2u 1.2)
vring  ring   0  sin(1 50m 20meg)

.control
set num_threads=1

let tstep = 100e-9
let tend  = tstep + 1e-6
tran 0.2n $&tend 0 0.2n

set settle_band = 0.01
set settle_hold = 50e-9
set settle_from = tstep
set settle_to   = tend

* faster first
set settle_vector = "v(fast)"
source $ROOT/benches/measure/settle.sp
echo "fast_ns = $&settle_time_ns"
set settle_vector = "v(slow)"
source $ROOT/benches/measure/settle.sp
echo "slow_ns = $&settle_time_ns"
echo "worst_fast_first_ns = $settle_worst"

* slower first
unset settle_worst
set settle_vector = "v(slow)"
source $ROOT/benches/measure/settle.sp
set settle_vector = "v(fast)"
source $ROOT/benches/measure/settle.sp
echo "worst_slow_first_ns = $settle_worst"

set settle_vector = "v(flat)"
source $ROOT/benches/measure/settle.sp
echo "flat_ns = $&settle_time_ns"
.endc

.end
