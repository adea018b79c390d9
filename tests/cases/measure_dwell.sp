Band dwell measure on runt pulses, longer stay first and last

* ------------------------------------------------------------------
*  measure_dwell.sp   known-answer deck of the band dwell measure
* ------------------------------------------------------------------

* The band is 0.3 V to 0.8 V and the window 1 ns to 6 ns. Every edge
* moves 0.5 V in 10 ps, so it spends 5 ps in the band, except the full
* fall from 1.05 V, which spends 10 ps. A runt held at 0.55 V for 300 ps
* stays 310 ps and a step held at 0.55 V for 150 ps stays 160 ps, so
* both orders give 310 ps. Stays of 500 ps before the window and 1 ns
* after it must not count.
vfirst  long_first  0  pwl(0 0.05  0.2n 0.05  0.21n 0.55  0.7n 0.55  0.71n 0.05
+                          2n 0.05  2.01n 0.55  2.31n 0.55  2.32n 0.05
+                          3n 0.05  3.01n 0.55  3.16n 0.55  3.17n 1.05  3.5n 1.05  3.52n 0.05
+                          6.5n 0.05  6.51n 0.55  7.5n 0.55  7.51n 0.05  8n 0.05)
vlast   long_last   0  pwl(0 0.05  0.2n 0.05  0.21n 0.55  0.7n 0.55  0.71n 0.05
+                          2n 0.05  2.01n 0.55  2.16n 0.55  2.17n 1.05  2.5n 1.05  2.52n 0.05
+                          3n 0.05  3.01n 0.55  3.31n 0.55  3.32n 0.05
+                          6.5n 0.05  6.51n 0.55  7.5n 0.55  7.51n 0.05  8n 0.05)

* In the band when the window opens, leaving at 1.405 ns: 405 ps. Back
* in the band at 5.605 ns until after the window closes: 395 ps.
vopen   start_in    0  pwl(0 0.55  1.4n 0.55  1.41n 0.05
+                          3n 0.05  3.01n 0.55  3.16n 0.55  3.17n 1.05  3.5n 1.05  3.52n 0.05  8n 0.05)
vclose  end_in      0  pwl(0 0.05  2n 0.05  2.01n 0.55  2.31n 0.55  2.32n 0.05
+                          5.6n 0.05  5.61n 0.55  7n 0.55  7.01n 0.05  8n 0.05)

* Inside for the whole window (5 ns), and never inside it from below or
* from above, though both enter the band outside the window.
vinside inside      0  0.55
vbelow  below       0  pwl(0 0.55  0.5n 0.55  0.51n 0.05  2n 0.05  2.1n 0.25  2.2n 0.05
+                          6.5n 0.05  6.51n 0.55  8n 0.55)
vabove  above       0  pwl(0 0.55  0.5n 0.55  0.51n 1.05  2n 1.05  2.1n 0.85  2.2n 1.05
+                          6.5n 1.05  6.51n 0.55  8n 0.55)

.control
set num_threads=1

let tstart = 1e-9
let tstop  = 6e-9
tran 1p 8n 0 1p

set dwell_low  = 0.3
set dwell_high = 0.8
set dwell_from = tstart
set dwell_to   = tstop

set dwell_vector = "v(long_first)"
source $ROOT/benches/measure/dwell.sp
echo "long_first_ps = $&dwell_time_ps"
set dwell_vector = "v(long_last)"
source $ROOT/benches/measure/dwell.sp
echo "long_last_ps = $&dwell_time_ps"
set dwell_vector = "v(start_in)"
source $ROOT/benches/measure/dwell.sp
echo "start_in_ps = $&dwell_time_ps"
set dwell_vector = "v(end_in)"
source $ROOT/benches/measure/dwell.sp
echo "end_in_ps = $&dwell_time_ps"
set dwell_vector = "v(inside)"
source $ROOT/benches/measure/dwell.sp
echo "inside_ps = $&dwell_time_ps"
set dwell_vector = "v(below)"
source $ROOT/benches/measure/dwell.sp
echo "below_ps = $&dwell_time_ps"
set dwell_vector = "v(above)"
source $ROOT/benches/measure/dwell.sp
echo "above_ps = $&dwell_time_ps"

* worst of two calls, shorter first
unset dwell_worst
set dwell_vector = "v(long_first)"
source $ROOT/benches/measure/dwell.sp
set dwell_vector = "v(start_in)"
source $ROOT/benches/measure/dwell.sp
echo "worst_short_first_ps = $dwell_worst"

* longer first
unset dwell_worst
set dwell_vector = "v(start_in)"
source $ROOT/benches/measure/dwell.sp
set dwell_vector = "v(long_first)"
source $ROOT/benches/measure/dwell.sp
echo "worst_long_first_ps = $dwell_worst"
.endc

.end
