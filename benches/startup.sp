powtank_pa start-up, supply ramp with the stage idle

* ------------------------------------------------------------------
*  startup.sp   bias settling after the supply ramp and pd release
* ------------------------------------------------------------------

.include ../spice/powtank_pa.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* ramps, vdd25 delay and carrier amplitude, set per case below
.param f0=2.44e9 tramp=100n tlate=0 arf=0

* The 1.2 V rails ramp from 0, vdd25 from tlate. pd is held high
* through the ramp and released at the end of the last one; en stays
* low, so the stage must stay idle.
vpa    vdd_pa   0  pwl(0 0 {tramp} {vdd})
vdrv   vdd_drv  0  pwl(0 0 {tramp} {vdd})
v25    vdd25    0  pwl(0 0 {tlate} 0 {tlate+tramp} {vdd25})
vpd    pd_src   0  pwl(0 0 {tramp} {vdd} {tlate+tramp} {vdd} {tlate+tramp+50p} 0)
rpd    pd_src   pd  200
ven    en       0  0

vrf    src      0  sin(0 {arf} {f0})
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

* Each carrier cycle costs about 0.5 s with the extracted core, so the
* microsecond of the cascode gate runs without the carrier, which only
* moves the buffer while en is low. The buffer settles within tens of
* ns, and is followed with the carrier on in a short second case.
let tper      = 1/2.44e9
let tramp     = 100e-9
let tlate     = 200e-9
let trelease  = tramp
let tend      = trelease + 1.1e-6
let tbuf_end  = trelease + 200e-9
let tlate_end = tlate + tramp + 300e-9
let tslow     = 1e-9
let tfast     = tper/10

save v(xpa.xcore.cas) v(p2) v(xpa.xcore.gate) v(xpa.drain) v(xpa.xcore.xswitch_mid)

* ------------------------------------------------------------------
*  Rails together, pd released at the end of the ramp, no carrier
* ------------------------------------------------------------------
tran $&tslow $&tend 0 $&tslow

* Settling is the last time the bias leaves a band of 1 % around its
* level at the end of the run, counted from the pd release.
meas tran cas_end find v(xpa.xcore.cas) at=$&tend
let cas_dev = abs(v(xpa.xcore.cas) - cas_end)
let cas_tol = 0.01*cas_end
meas tran t_cas when cas_dev=$&cas_tol cross=last from=$&trelease to=$&tend
let settle_cas_ns = 1e9*(t_cas - trelease)
echo "settle_cas_ns = $&settle_cas_ns"
set settle_cas = "$&settle_cas_ns"

* the switch gate and the stress with the stage idle
meas tran gate_ramp_v max v(xpa.xcore.gate) from=0 to=$&tend
let vds_hv = v(xpa.drain) - v(xpa.xcore.xswitch_mid)
meas tran vds_lv_ramp_v max v(xpa.xcore.xswitch_mid) from=0 to=$&tend
meas tran vds_hv_ramp_v max vds_hv from=0 to=$&tend
echo "gate_ramp_v = $&gate_ramp_v"
echo "vds_lv_ramp_v = $&vds_lv_ramp_v"
echo "vds_hv_ramp_v = $&vds_hv_ramp_v"

* ------------------------------------------------------------------
*  The same with the carrier on, to 200 ns after the release
* ------------------------------------------------------------------
alterparam arf = 0.6325
reset
tran $&tfast $&tbuf_end 0 $&tfast
meas tran buf_end find v(p2) at=$&tbuf_end
let buf_dev = abs(v(p2) - buf_end)
let buf_tol = 0.01*buf_end
meas tran t_buf when buf_dev=$&buf_tol cross=last from=$&trelease to=$&tbuf_end
let settle_buf_ns = 1e9*(t_buf - trelease)
let settle_ns = $settle_cas
if settle_buf_ns > settle_ns
  let settle_ns = settle_buf_ns
end
meas tran gate_carrier_v max v(xpa.xcore.gate) from=0 to=$&tbuf_end
echo "settle_buf_ns = $&settle_buf_ns"
echo "settle_ns = $&settle_ns"
echo "gate_carrier_v = $&gate_carrier_v"

* ------------------------------------------------------------------
*  vdd25 ramped after the 1.2 V rails, no carrier
* ------------------------------------------------------------------
alterparam arf = 0
alterparam tlate = 200n
reset
tran $&tslow $&tlate_end 0 $&tslow
meas tran gate_late_v max v(xpa.xcore.gate) from=0 to=$&tlate_end
let vds_hv = v(xpa.drain) - v(xpa.xcore.xswitch_mid)
meas tran vds_lv_late_v max v(xpa.xcore.xswitch_mid) from=0 to=$&tlate_end
meas tran vds_hv_late_v max vds_hv from=0 to=$&tlate_end
echo "gate_late_v = $&gate_late_v"
echo "vds_lv_late_v = $&vds_lv_late_v"
echo "vds_hv_late_v = $&vds_hv_late_v"
.endc

.end
