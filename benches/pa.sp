powtank_pa transient, 0 dBm from 50 ohm into 50 ohm

* ------------------------------------------------------------------
*  pa.sp   output power, efficiency, stress and H2 of the IP
* ------------------------------------------------------------------

.include ../spice/powtank_pa.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* carrier and timing
.param f0=2.44e9 ten=1n
* starting level of the cascode gate, set in .control below
.param vcas0=2.0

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

* 0 dBm available from a 50 ohm source
vrf    src      0  sin(0 0.6325 {f0})
rsrc   src      rf_in  50

* enable with a 50 ps edge through a gate-driver resistance; en0 = 1
* holds en high from the operating point on (probe pass only)
.param en0=0
ven    en_src   0  pulse({en0*vdd} {vdd} {ten} 50p 50p 1 2)
ren    en_src   en  200
vpd    pd       0  0

xpa    rf_in  rf_out  en  pd  vdd_pa  vdd_drv  vdd25  0  powtank_pa
rload  rf_out   0  50

* The cascode gate starts above the divider by the step that switching
* takes off its average, so that the stress points see the divider's
* own level from the first cycle (the divider needs 300 cycles).
.ic v(xpa.xcore.cas)={vcas0}

.control
set num_threads=1
set noaskquit

* carrier period and windows
* The first pulse comes within 20 cycles of en at every corner, so the
* measured window lies behind it: 6 cycles settle after cycle 21 before
* the 10 measured. At ss_hot the routing still hands the stage's current
* step over to the rail in this window, and the vdd_pa power reads about
* 6 % low there. The settled bench reads it 100 cycles later. The probe
* pass starts with en already high, so that it switches at full duty
* from the first cycle, and averages cycles 4 to 10. Against 11 settling
* cycles and a probe of cycles 5 to 15, this moved output power by at
* most 0.006 dB, drain efficiency by 0.002 points and the cascode offset
* by 0.18 mV at tt, ss_hot and ff_cold, with a sixth fewer cycles a run
* (extracted core).
let f0     = 2.44e9
let tper   = 1/f0
let ten    = 1e-9
let tramp  = ten + 21*tper
let tp0    = 4*tper
let tprobe = 10*tper
let t1     = tramp + 6*tper
let t2     = t1 + 10*tper

* unloaded divider level, en low
op
let vdiv = v(xpa.xcore.cas)
set vdiv = "$&vdiv"

* One short pass finds the step that switching takes off the cascode
* gate average, and the measured pass starts above the divider by it.
* The divider's own recovery during the pass leaves a remainder of a
* few percent of the step (one more pass cut it to under 0.1 mV at tt,
* at the cost of a quarter more run time).
save v(xpa.xcore.cas)
alterparam vcas0 = $vdiv
alterparam en0 = 1
reset
* The probe gives only an average, so it runs at a looser tolerance and
* a 4 ps step cap: against 2 ps at the same tolerance, the probe's
* average moved by 17 uV at tt (extracted core). The measured pass goes
* back to the reltol of 1e-4 that signoff/powtank.toml sets under
* [spice]; change both together. At 1e-3 the first-pulse peaks read 6 to
* 9 mV low.
option reltol=1e-3
tran 1p $&tprobe 0 4p
option reltol=1e-4
meas tran cas_probe avg v(xpa.xcore.cas) from=$&tp0 to=$&tprobe
let vnext = 2*$vdiv - cas_probe
set vstart = "$&vnext"
alterparam vcas0 = $vstart
alterparam en0 = 0
reset

* measured pass
* A truncation-error factor (trtol) of 14 in place of 7 and a 3 ps step
* cap take a fifth to a third fewer iterations than 7 and 2 ps. Against
* 7 and a 1 ps cap at ff_cold (vdd25 2.4 and 2.6 V), the stress peaks
* read 0.4 to 2.9 mV low, output power within 0.006 dB, drain efficiency
* within 0.013 points and the edges within 0.5 ps (extracted core).
save v(rf_out) v(xpa.drain) v(xpa.xcore.mid) v(xpa.xcore.cas) v(xpa.xbuffer.gate)
save v(vdd_pa) v(vdd_drv) v(vdd25) i(vpa) i(vdrv) i(v25)
save v(xpa.xcore.gate)
option trtol=14
tran 1p $&t2 0 3p

* The measures are control scripts under benches/measure, sourced from
* $ROOT, which signoff fills in. Set ROOT in the environment to run the
* deck by hand.

* output power and H2 at the port, over whole cycles
set fourier_vector    = "v(rf_out)"
set fourier_load      = 50
set fourier_frequency = f0
set fourier_from      = t1
set fourier_to        = t2
source $ROOT/benches/measure/fourier.sp

* DC power from each rail
* Drain efficiency takes the stage's own rail; overall efficiency also
* counts the buffer, predriver, driver and divider rails.
set supply_names    = ( ppa pdrv p25 )
set supply_voltages = ( "v(vdd_pa)" "v(vdd_drv)" "v(vdd25)" )
set supply_currents = ( "i(vpa)" "i(vdrv)" "i(v25)" )
set supply_output   = pout
set supply_from     = t1
set supply_to       = t2
source $ROOT/benches/measure/supply.sp
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "eta_pct = $&eta_pct"
echo "pdc_mw = $&pdc_mw"
echo "h2_dbc = $&h2_dbc"

* device stress from t = 0, so the start of a packet counts, and the
* steady peaks over the measured window beside it
let vds_hv = v(xpa.drain) - v(xpa.xcore.mid)
set peak_kind   = max
set peak_from   = 0
set peak_to     = t2
set peak_name   = vds_lv_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_hv_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
set peak_from   = t1
set peak_name   = steady_vds_lv_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = steady_vds_hv_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
let start_excess_lv_v = vds_lv_v - steady_vds_lv_v
let start_excess_hv_v = vds_hv_v - steady_vds_hv_v
echo "start_excess_lv_v = $&start_excess_lv_v"
echo "start_excess_hv_v = $&start_excess_hv_v"

* cascode gate against the divider, and bias drift over the window
set bias_from   = t1
set bias_to     = t2
set bias_vector = "v(xpa.xcore.cas)"
source $ROOT/benches/measure/bias.sp
let cas_offset_mv = 1e3*(bias_avg - $vdiv)
let cas_drift_mv  = bias_drift_mv
set bias_vector = "v(xpa.xbuffer.gate)"
source $ROOT/benches/measure/bias.sp
let buf_drift_mv  = bias_drift_mv
echo "cas_offset_mv = $&cas_offset_mv"
echo "cas_drift_mv = $&cas_drift_mv"
echo "buf_drift_mv = $&buf_drift_mv"

set peak_kind   = pp
set peak_from   = t1
set peak_name   = cas_pp_v
set peak_vector = "v(xpa.xcore.cas)"
source $ROOT/benches/measure/peak.sp

* ripple on the pins, behind the chip's routing
set peak_name   = ripple_pa_v
set peak_vector = "v(vdd_pa)"
source $ROOT/benches/measure/peak.sp
set peak_name   = ripple_drv_v
set peak_vector = "v(vdd_drv)"
source $ROOT/benches/measure/peak.sp

* switch-gate edges, 10 to 90 % of vdd_drv, and duty over nine pulses
set edges_vector = "v(xpa.xcore.gate)"
set edges_level  = "v(vdd_drv)[0]"
set edges_from   = t1
set edges_period = tper
set edges_pulses = 9
source $ROOT/benches/measure/edges.sp
echo "gate_rise_ps = $&rise_ps"
echo "gate_fall_ps = $&fall_ps"
echo "gate_duty_pct = $&duty_pct"

* runt pulses: the longest stay of the switch gate between 0.3 and
* 0.8 V from en rising, ramp included
set dwell_vector = "v(xpa.xcore.gate)"
set dwell_low    = 0.3
set dwell_high   = 0.8
set dwell_from   = ten
set dwell_to     = t2
source $ROOT/benches/measure/dwell.sp
echo "gate_runt_ps = $&dwell_time_ps"
.endc

.end
