pa_buffer Rf loop gain and phase margin, loaded by the drive chain

* ------------------------------------------------------------------
*  stability.sp   phase margin of the self-biased buffer loop
* ------------------------------------------------------------------

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* supplies through the chip's routing, control pins with en high and
* pd low; the switch drain is held at the rail by an ideal source,
* because this bench has no network and only biases the switch
vdrv   vdrv_src  0        {vdd}
ldrv   vdrv_src  vdrv_l   1n
rdrv   vdrv_l    vdd_drv  0.1
v25    v25_src   0        {vdd25}
l25    v25_src   v25_l    1n
r25    v25_l     vdd25    0.1
vpa    drain    0  {vdd}
ven    en       0  {vdd}
vpd    pd       0  0

* quiet 50 ohm source, the first injection point
vsrc   src      0  dc 0 ac 1
rsrc   src      rf_in  50

* second injection point, a current into the buffer output
iout   0        buf  dc 0 ac 0

xbuf   rf_in  buf  pd  vdd_drv  0             pa_buffer
xpre   buf    pre  en  pd       vdd_drv  0    pa_predriver

* the core behind the predriver, drain held at the rail
xcore  pre    drain  vdd_drv  vdd25  0         pa_core

.control
set num_threads=1

* ------------------------------------------------------------------
*  Loop gain
* ------------------------------------------------------------------
* The Rf loop closes inside pa_buffer, so no series cut can be placed
* from the deck. The loop gain is taken as the return ratio of the
* inverter's forward transfer, from the impedance matrix Z of the node
* pair 1 = xbuf.gate, 2 = buf, by the margin measure, a control script
* sourced from $ROOT, which signoff fills in (set ROOT in the
* environment to run the deck by hand). Both injections carry no DC, so
* the bias is the closed loop's own.

* injection 1: rf_in reaches the loop only through Cc, so the Norton
* current into the gate is the Cc current over (1 - v(gate))
ac dec 50 100k 100g
let current_cc = -i(vsrc)
let current_1  = current_cc/(1 - v(xbuf.gate))
let z11 = v(xbuf.gate)/current_1
let z21 = v(buf)/current_1
set first_plot = $curplot

* injection 2: unit current into buf
alter vsrc acmag=0
alter iout acmag=1
ac dec 50 100k 100g
let z12 = v(xbuf.gate)
let z22 = v(buf)
let z11 = {$first_plot}.z11
let z21 = {$first_plot}.z21

* return ratio and margin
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
