Last-crossing measure on two pulse trains that stop at different times

* ------------------------------------------------------------------
*  measure_last.sp   known-answer deck of the last-crossing measure
* ------------------------------------------------------------------

* Pulses of 0 to 1.2 V every 400 ps with 20 ps edges, measured at 0.6 V
* in the window 1 ns to 5 ns, from a reference at 1 ns. The early train
* rises for the last time at 3.01 ns into a 300 ps pulse that falls at
* 3.33 ns, so its delay is 2.01 ns. The late train rises last at
* 3.81 ns (2.81 ns). A pulse of each at 6.2 ns lies past the window.
vearly  early  early_tail  pulse(0 1.2 0.2n 20p 20p 180p 400p 7)
vetail  early_tail  0      pwl(0 0  3n 0  3.02n 1.2  3.32n 1.2  3.34n 0
+                              6.2n 0  6.22n 1.2  6.4n 1.2  6.42n 0  8n 0)
vlate   late   late_tail   pulse(0 1.2 0.2n 20p 20p 180p 400p 9)
vltail  late_tail   0      pwl(0 0  3.8n 0  3.82n 1.2  4.12n 1.2  4.14n 0
+                              6.2n 0  6.22n 1.2  6.4n 1.2  6.42n 0  8n 0)

.control
set num_threads=1

let tref   = 1e-9
let tstart = 1e-9
let tstop  = 5e-9
tran 1p 8n 0 1p

set last_level     = 0.6
set last_reference = tref
set last_hold      = 1e-9

* earlier train first
set last_from   = tstart
set last_to     = tstop
set last_vector = "v(early)"
source $ROOT/benches/measure/last.sp
echo "early_ns = $&last_delay_ns"
set last_from   = tstart
set last_to     = tstop
set last_vector = "v(late)"
source $ROOT/benches/measure/last.sp
echo "late_ns = $&last_delay_ns"
echo "worst_early_first_ns = $last_worst"

* later train first
unset last_worst
set last_vector = "v(late)"
source $ROOT/benches/measure/last.sp
set last_vector = "v(early)"
source $ROOT/benches/measure/last.sp
echo "worst_late_first_ns = $last_worst"
.endc

.end
