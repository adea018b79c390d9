Edge measure on two pulse trains with one slower pulse each

* ------------------------------------------------------------------
*  measure_edges.sp   known-answer deck of the edge measure
* ------------------------------------------------------------------

* Nine measured pulses of 400 ps from 1.2 V, one pulse a line. A normal
* pulse has 20 ps and 30 ps edges (10 to 90 %) and is high for
* 206.25 ps at half swing. The slower pulse has 40 ps and 60 ps edges and
* is high for 212.5 ps, so the worst edges are 40 ps and 60 ps and the
* duty is 51.736 %. The tenth pulse, past the nine, is slower still
* (100 ps and 120 ps) and must not count.
vdd    vdd        0  1.2

* slower pulse first
vfirst gate_first 0  pwl(0 0  100p 0  150p 1.2  300p 1.2  375p 0
+                      500p 0  525p 1.2  700p 1.2  737.5p 0
+                      900p 0  925p 1.2  1100p 1.2  1137.5p 0
+                      1300p 0  1325p 1.2  1500p 1.2  1537.5p 0
+                      1700p 0  1725p 1.2  1900p 1.2  1937.5p 0
+                      2100p 0  2125p 1.2  2300p 1.2  2337.5p 0
+                      2500p 0  2525p 1.2  2700p 1.2  2737.5p 0
+                      2900p 0  2925p 1.2  3100p 1.2  3137.5p 0
+                      3300p 0  3325p 1.2  3500p 1.2  3537.5p 0
+                      3700p 0  3825p 1.2  3900p 1.2  4050p 0)

* slower pulse last of the nine
vlast  gate_last  0  pwl(0 0  100p 0  125p 1.2  300p 1.2  337.5p 0
+                      500p 0  525p 1.2  700p 1.2  737.5p 0
+                      900p 0  925p 1.2  1100p 1.2  1137.5p 0
+                      1300p 0  1325p 1.2  1500p 1.2  1537.5p 0
+                      1700p 0  1725p 1.2  1900p 1.2  1937.5p 0
+                      2100p 0  2125p 1.2  2300p 1.2  2337.5p 0
+                      2500p 0  2525p 1.2  2700p 1.2  2737.5p 0
+                      2900p 0  2925p 1.2  3100p 1.2  3137.5p 0
+                      3300p 0  3350p 1.2  3500p 1.2  3575p 0
+                      3700p 0  3825p 1.2  3900p 1.2  4050p 0)

.control
set num_threads=1

let tper = 400e-12
let t1   = 50e-12
tran 0.5p 4.2n 0 0.5p

set edges_level  = "v(vdd)[0]"
set edges_from   = t1
set edges_period = tper
set edges_pulses = 9

set edges_vector = "v(gate_first)"
source $ROOT/benches/measure/edges.sp
echo "first_rise_ps = $&rise_ps"
echo "first_fall_ps = $&fall_ps"
echo "first_duty_pct = $&duty_pct"

set edges_vector = "v(gate_last)"
source $ROOT/benches/measure/edges.sp
echo "last_rise_ps = $&rise_ps"
echo "last_fall_ps = $&fall_ps"
echo "last_duty_pct = $&duty_pct"
.endc

.end
