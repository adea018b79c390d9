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

* supplies, metered apart
vpa    vdd_pa   0  {vdd}
vdrv   vdd_drv  0  {vdd}
v25    vdd25    0  {vdd25}

* 0 dBm available from a 50 ohm source
vrf    src      0  sin(0 0.6325 {f0})
rsrc   src      rf_in  50

* enable with a 50 ps edge through a gate-driver resistance
ven    en_src   0  pulse(0 {vdd} {ten} 50p 50p 1 2)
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

* carrier period and windows: 50 cycles to settle, 10 measured
let f0     = 2.44e9
let tper   = 1/f0
let ten    = 1e-9
let tp0    = ten + 5*tper
let tprobe = ten + 15*tper
let t1     = ten + 50*tper
let t2     = t1 + 10*tper
let tmid   = t1 + 5*tper

* unloaded divider level, en low
op
let vdiv = v(xpa.xcore.cas)
set vdiv = "$&vdiv"

* Two short passes find the step that switching takes off the cascode
* gate average. The second starts from the first estimate, so that the
* divider's own recovery during a pass leaves a small remainder only.
save v(xpa.xcore.cas)
set vstart = "$vdiv"
repeat 2
  alterparam vcas0 = $vstart
  reset
  tran 1p $&tprobe 0 2p
  meas tran cas_probe avg v(xpa.xcore.cas) from=$&tp0 to=$&tprobe
  let vnext = $vstart + $vdiv - cas_probe
  set vstart = "$&vnext"
end
alterparam vcas0 = $vstart
reset

* measured pass
save v(rf_out) v(xpa.drain) v(xpa.xcore.xswitch_mid) v(xpa.xcore.cas) v(xpa.xbuffer.gate)
save v(vdd_pa) v(vdd_drv) v(vdd25) i(vpa) i(vdrv) i(v25)
save v(xpa.xcore.gate)
tran 1p $&t2 0 2p

* output power and H2 by Fourier integrals over whole cycles
let wt     = 2*pi*f0*time
let vout   = v(rf_out)
let c1     = vout*cos(wt)
let s1     = vout*sin(wt)
let c2     = vout*cos(2*wt)
let s2     = vout*sin(2*wt)
meas tran ic1 integ c1 from=$&t1 to=$&t2
meas tran is1 integ s1 from=$&t1 to=$&t2
meas tran ic2 integ c2 from=$&t1 to=$&t2
meas tran is2 integ s2 from=$&t1 to=$&t2
let span   = t2 - t1
let v1     = 2*sqrt(ic1^2 + is1^2)/span
let v2     = 2*sqrt(ic2^2 + is2^2)/span
let pout   = v1^2/(2*50)

* DC power from each rail
let ppa_t  = -v(vdd_pa)*i(vpa)
let pdrv_t = -v(vdd_drv)*i(vdrv)
let p25_t  = -v(vdd25)*i(v25)
meas tran ppa  avg ppa_t  from=$&t1 to=$&t2
meas tran pdrv avg pdrv_t from=$&t1 to=$&t2
meas tran p25  avg p25_t  from=$&t1 to=$&t2

* Drain efficiency takes the stage's own rail; overall efficiency also
* counts the buffer, predriver, driver and divider rails.
let pout_dbm = 10*log10(pout/1e-3)
let de_pct   = 100*pout/ppa
let pdc_mw   = 1e3*(ppa + pdrv + p25)
let eta_pct  = 100*pout/(ppa + pdrv + p25)
let h2_dbc   = 20*log10(v2/v1)
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "eta_pct = $&eta_pct"
echo "pdc_mw = $&pdc_mw"
echo "h2_dbc = $&h2_dbc"

* device stress from t = 0, so the start of a packet counts
let vds_hv = v(xpa.drain) - v(xpa.xcore.xswitch_mid)
meas tran vds_lv_v max v(xpa.xcore.xswitch_mid) from=0 to=$&t2
meas tran vds_hv_v max vds_hv from=0 to=$&t2

* cascode gate against the divider, and bias drift over the window
meas tran cas_avg  avg v(xpa.xcore.cas) from=$&t1 to=$&t2
meas tran cas_pp_v pp  v(xpa.xcore.cas) from=$&t1 to=$&t2
meas tran cas_a    avg v(xpa.xcore.cas) from=$&t1 to=$&tmid
meas tran cas_b    avg v(xpa.xcore.cas) from=$&tmid to=$&t2
meas tran buf_a    avg v(xpa.xbuffer.gate) from=$&t1 to=$&tmid
meas tran buf_b    avg v(xpa.xbuffer.gate) from=$&tmid to=$&t2
let cas_offset_mv = 1e3*(cas_avg - $vdiv)
let cas_drift_mv  = 1e3*(cas_b - cas_a)
let buf_drift_mv  = 1e3*(buf_b - buf_a)
echo "cas_offset_mv = $&cas_offset_mv"
echo "cas_drift_mv = $&cas_drift_mv"
echo "buf_drift_mv = $&buf_drift_mv"

* switch-gate edges and duty over the measured cycles
* Each of the first nine pulses after t1 is followed on from its 10 %
* crossing, so every pulse lies whole inside the window. A failed meas
* keeps its old value, so each time is cleared before its meas and must
* then come after the one before it.
let vsupply = v(vdd_drv)[0]
let vlow    = 0.1*vsupply
let vhalf   = 0.5*vsupply
let vhigh   = 0.9*vsupply
let pulses  = 9
let gate_rise_ps = 0
let gate_fall_ps = 0
let high_time    = 0
let found        = 0
let k = 1
while k <= pulses
  let t_low_rise  = 0
  let t_half_rise = 0
  let t_high_rise = 0
  let t_high_fall = 0
  let t_half_fall = 0
  let t_low_fall  = 0
  meas tran t_low_rise  when v(xpa.xcore.gate)=$&vlow  rise=$&k td=$&t1
  meas tran t_half_rise when v(xpa.xcore.gate)=$&vhalf rise=1 td=$&t_low_rise
  meas tran t_high_rise when v(xpa.xcore.gate)=$&vhigh rise=1 td=$&t_half_rise
  meas tran t_high_fall when v(xpa.xcore.gate)=$&vhigh fall=1 td=$&t_high_rise
  meas tran t_half_fall when v(xpa.xcore.gate)=$&vhalf fall=1 td=$&t_high_fall
  meas tran t_low_fall  when v(xpa.xcore.gate)=$&vlow  fall=1 td=$&t_half_fall
  if t_low_rise > t1 & t_half_rise > t_low_rise & t_high_rise > t_half_rise & t_high_fall > t_high_rise & t_half_fall > t_high_fall & t_low_fall > t_half_fall
    let found = found + 1
  end
  let rise_ps = 1e12*(t_high_rise - t_low_rise)
  let fall_ps = 1e12*(t_low_fall - t_high_fall)
  if rise_ps > gate_rise_ps
    let gate_rise_ps = rise_ps
  end
  if fall_ps > gate_fall_ps
    let gate_fall_ps = fall_ps
  end
  let high_time = high_time + t_half_fall - t_half_rise
  let k = k + 1
end
if found < pulses
  echo "Error: only $&found of $&pulses switch-gate pulses found after t1"
  quit 1
end
let gate_duty_pct = 100*high_time/(pulses*tper)
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"
echo "gate_duty_pct = $&gate_duty_pct"
.endc

.end
