powtank_pa with en high and no carrier, from settled biases

* ------------------------------------------------------------------
*  idle.sp   switch gate held low with en high and no carrier
* ------------------------------------------------------------------

.include ../spice/powtank_pa.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* supplies through the chip's routing, metered at the pins
vpa    vpa_src   0        {vdd}
lpa    vpa_src   vpa_l    1n
rpa    vpa_l     vdd_pa   0.1
vdrv   vdrv_src  0        {vdd}
ldrv   vdrv_src  vdrv_l   1n
rdrv   vdrv_l    vdd_drv  0.1
v25    v25_src   0        {vdd25}
l25    v25_src   v25_l    1n
r25    v25_l     vdd25    0.1

vpd    pd       0  0
ven    en_src   0  {vdd}
ren    en_src   en  200

* carrier source at rest, so rf_in sees its 50 ohm
vrf    src      0  0
rsrc   src      rf_in  50

xpa    rf_in  rf_out  en  pd  vdd_pa  vdd_drv  vdd25  0  powtank_pa
rload  rf_out   0  50

.control
set num_threads=1

* en high and settled from the operating point; the first 2 ns are
* left out of the window
let tquiet = 2e-9
let tstill = 10e-9

save v(xpa.xcore.gate)
tran 2p $&tstill 0 5p

* The peak measure is a control script, sourced from $ROOT, which
* signoff fills in. Set ROOT in the environment to run the deck by hand.
set peak_kind   = max
set peak_from   = tquiet
set peak_to     = tstill
set peak_name   = gate_idle_v
set peak_vector = "v(xpa.xcore.gate)"
source $ROOT/benches/measure/peak.sp
echo "gate_idle_v = $&gate_idle_v"
.endc

.end
