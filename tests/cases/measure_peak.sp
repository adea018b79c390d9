Peak measure on two nodes with unequal peaks in both orders

* ------------------------------------------------------------------
*  measure_peak.sp   known-answer deck of the peak measure
* ------------------------------------------------------------------

* In the window from 0.5 ns to 5 ns each node peaks at 1.3 V and 1.5 V,
* in opposite orders, and dips to -0.2 V, so the maximum is 1.5 V and
* the peak to peak 1.7 V. A 2 V peak at 6 ns lies past the window.
vfirst  high_first  0  pwl(0 0  1n 1.5  2n 0  2.5n -0.2  3n 0  4n 1.3  5n 0  6n 2  7n 0  8n 0)
vlast   high_last   0  pwl(0 0  1n 1.3  2n 0  2.5n -0.2  3n 0  4n 1.5  5n 0  6n 2  7n 0  8n 0)

.control
set num_threads=1

let tstart = 0.5e-9
let tstop  = 5e-9
tran 10p 8n 0 10p

set peak_from = tstart
set peak_to   = tstop
set peak_kind = max
set peak_name   = max_first_v
set peak_vector = "v(high_first)"
source $ROOT/benches/measure/peak.sp
set peak_name   = max_last_v
set peak_vector = "v(high_last)"
source $ROOT/benches/measure/peak.sp
echo "max_first_v = $&max_first_v"
echo "max_last_v = $&max_last_v"

set peak_kind = pp
set peak_name   = pp_first_v
set peak_vector = "v(high_first)"
source $ROOT/benches/measure/peak.sp
set peak_name   = pp_last_v
set peak_vector = "v(high_last)"
source $ROOT/benches/measure/peak.sp
echo "pp_first_v = $&pp_first_v"
echo "pp_last_v = $&pp_last_v"
.endc

.end
