powtank_pa start-up, supply ramp with the stage idle

* ------------------------------------------------------------------
*  startup.sp   bias settling after the supply ramp and pd release
* ------------------------------------------------------------------

.include ../spice/powtank_pa.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* ramps, and the delay of vdd25 in the second case
.param f0=2.44e9 tramp=100n tlate=0

* The 1.2 V rails ramp from 0, vdd25 from tlate. pd is held high
* through the ramp and released at the end of the last one; en stays
* low and the carrier runs, so the stage must stay idle.
vpa    vdd_pa   0  pwl(0 0 {tramp} {vdd})
vdrv   vdd_drv  0  pwl(0 0 {tramp} {vdd})
v25    vdd25    0  pwl(0 0 {tlate} 0 {tlate+tramp} {vdd25})
vpd    pd_src   0  pwl(0 0 {tramp} {vdd} {tlate+tramp} {vdd} {tlate+tramp+50p} 0)
rpd    pd_src   pd  200
ven    en       0  0

vrf    src      0  sin(0 0.6325 {f0})
rsrc   src      rf_in  50

xpa    rf_in  rf_out  en  pd  vdd_pa  vdd_drv  vdd25  0  powtank_pa
rload  rf_out   0  50

* Probe of the buffer input: the carrier rides on its bias, so the
* bias is read through two 5 ns poles (ripple under 0.1 mV). The probe
* draws no current from the buffer, and its own settling (about 35 ns)
* is counted in the figure.
bprobe probe_in 0  v = v(xpa.xbuffer.gate)
rpole1 probe_in p1  5k
cpole1 p1       0   1p
rpole2 p1       p2  5k
cpole2 p2       0   1p

.control
set num_threads=1

let tper    = 1/2.44e9
let tramp   = 100e-9
let tlate   = 400e-9
let tstep   = tper/20
let trelease = tramp
let tend    = trelease + 1.1e-6
let tlate_end = tlate + tramp + 300e-9

save v(xpa.xcore.cas) v(p2) v(xpa.xcore.gate) v(xpa.drain) v(xpa.xcore.xswitch.mid)

* ------------------------------------------------------------------
*  Rails together, pd released at the end of the ramp
* ------------------------------------------------------------------
tran $&tstep $&tend 0 $&tstep

* Settling is the last time each bias leaves a band of 1 % around its
* level at the end of the run, counted from the pd release.
meas tran cas_end find v(xpa.xcore.cas) at=$&tend
meas tran buf_end find v(p2) at=$&tend
let cas_dev = abs(v(xpa.xcore.cas) - cas_end)
let buf_dev = abs(v(p2) - buf_end)
let cas_tol = 0.01*cas_end
let buf_tol = 0.01*buf_end
meas tran t_cas when cas_dev=$&cas_tol cross=last from=$&trelease to=$&tend
meas tran t_buf when buf_dev=$&buf_tol cross=last from=$&trelease to=$&tend
let settle_cas_ns = 1e9*(t_cas - trelease)
let settle_buf_ns = 1e9*(t_buf - trelease)
let settle_ns = settle_cas_ns
if settle_buf_ns > settle_ns
  let settle_ns = settle_buf_ns
end
echo "settle_cas_ns = $&settle_cas_ns"
echo "settle_buf_ns = $&settle_buf_ns"
echo "settle_ns = $&settle_ns"

* the switch gate and the stress with the stage idle
meas tran gate_ramp_v max v(xpa.xcore.gate) from=0 to=$&tend
let vds_hv = v(xpa.drain) - v(xpa.xcore.xswitch.mid)
meas tran vds_lv_ramp_v max v(xpa.xcore.xswitch.mid) from=0 to=$&tend
meas tran vds_hv_ramp_v max vds_hv from=0 to=$&tend
echo "gate_ramp_v = $&gate_ramp_v"
echo "vds_lv_ramp_v = $&vds_lv_ramp_v"
echo "vds_hv_ramp_v = $&vds_hv_ramp_v"

* ------------------------------------------------------------------
*  vdd25 ramped after the 1.2 V rails
* ------------------------------------------------------------------
* The second case needs only the ramp and the first few hundred ns of
* the cascode gate, so it stops 300 ns after pd is released.
alterparam tlate = 400n
reset
tran $&tstep $&tlate_end 0 $&tstep
meas tran gate_late_v max v(xpa.xcore.gate) from=0 to=$&tlate_end
let vds_hv = v(xpa.drain) - v(xpa.xcore.xswitch.mid)
meas tran vds_lv_late_v max v(xpa.xcore.xswitch.mid) from=0 to=$&tlate_end
meas tran vds_hv_late_v max vds_hv from=0 to=$&tlate_end
echo "gate_late_v = $&gate_late_v"
echo "vds_lv_late_v = $&vds_lv_late_v"
echo "vds_hv_late_v = $&vds_hv_late_v"
.endc

.end
