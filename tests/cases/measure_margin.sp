Margin measure on a two-pole loop of known phase margin

* ------------------------------------------------------------------
*  measure_margin.sp   known-answer deck of the margin measure
* ------------------------------------------------------------------

* An inverting transconductance from n1 to n2 with feedback through rf,
* as in the buffer. Its return ratio is
*   T = gm gf / (s c1 (g2 + s c2) + gf (s c1 + g2 + s c2))
* with gf = 1/rf and g2 = 1/r2, 20 dB at DC, crossing unity at
* 95.72 MHz with 51.43 deg of phase margin.
gfwd   n2   0    n1   0   10m
rf     n1   n2   10k
c1     n1   0    1p
r2     n2   0    1k
c2     n2   0    2p

* injections, one at a time
iin1   0    n1   dc 0 ac 1
iin2   0    n2   dc 0 ac 0

.control
set num_threads=1

* injection 1
ac dec 50 100k 100g
let z11 = v(n1)
let z21 = v(n2)
set first_plot = $curplot

* injection 2
alter iin1 acmag=0
alter iin2 acmag=1
ac dec 50 100k 100g
let z12 = v(n1)
let z22 = v(n2)
let z11 = {$first_plot}.z11
let z21 = {$first_plot}.z21

set margin_z11 = z11
set margin_z12 = z12
set margin_z21 = z21
set margin_z22 = z22
source $ROOT/benches/measure/margin.sp
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
