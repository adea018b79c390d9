powtank_pa start-up, supply ramp with the stage idle

* ------------------------------------------------------------------
*  startup.sp   bias settling after the supply ramp and pd release
* ------------------------------------------------------------------

.include ../spice/powtank_pa.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* ramps, vdd25 delay and carrier amplitude, set per case below
.param f0=2.44e9 tramp=100n tlate=0 arf=0 tcar=0

* The 1.2 V rails ramp from 0, vdd25 from tlate. pd is held high
* through the ramp and released at the end of the last one; en stays
* low, so the stage must stay idle. Each rail reaches its pin through
* the chip's routing.
vpa    vpa_src   0        pwl(0 0 {tramp} {vdd})
lpa    vpa_src   vpa_l    1n
rpa    vpa_l     vdd_pa   0.1
vdrv   vdrv_src  0        pwl(0 0 {tramp} {vdd})
ldrv   vdrv_src  vdrv_l   1n
rdrv   vdrv_l    vdd_drv  0.1
v25    v25_src   0        pwl(0 0 {tlate} 0 {tlate+tramp} {vdd25})
l25    v25_src   v25_l    1n
r25    v25_l     vdd25    0.1

vpd    pd_src   0  pwl(0 0 {tramp} {vdd} {tlate+tramp} {vdd} {tlate+tramp+50p} 0)
rpd    pd_src   pd  200
ven    en       0  0

vrf    src      0  sin(0 {arf} {f0} {tcar})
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

* Each nanosecond with the carrier on costs about 3.5 s after the
* release with the extracted core at a reltol of 1e-4, so the
* microsecond of the cascode gate runs without the carrier, which only
* moves the buffer while en is low. The buffer settles within 65 ns of
* the release at every corner, and is followed with the carrier on in a
* second case that ends 140 ns after the release: the settling measure
* needs its 50 ns hold inside the run, and errs if the buffer has not
* settled by then.
let tper      = 1/2.44e9
let tramp     = 100e-9
let tlate     = 200e-9
let trelease  = tramp
let tend      = trelease + 1.1e-6
let tbuf_end  = trelease + 140e-9
let tlate_end = tlate + tramp + 300e-9
let tslow     = 1e-9
let tfast     = tper/10

save v(xpa.xcore.cas) v(p2) v(xpa.xcore.gate) v(xpa.drain) v(xpa.xcore.mid)

* ------------------------------------------------------------------
*  Rails together, pd released at the end of the ramp, no carrier
* ------------------------------------------------------------------
tran $&tslow $&tend 0 $&tslow

* The measures are control scripts under benches/measure, sourced from
* $ROOT, which signoff fills in. Set ROOT in the environment to run the
* deck by hand.

* Settling is counted from the pd release into a band of 1 % around the
* level at the end of the run. The band must then hold for 50 ns, so a
* bias still moving at the end is an error, not a figure.
set settle_band = 0.01
set settle_hold = 50e-9
set settle_from = trelease
set settle_to   = tend
set settle_vector = "v(xpa.xcore.cas)"
source $ROOT/benches/measure/settle.sp
echo "settle_cas_ns = $&settle_time_ns"

* the switch gate and the stress with the stage idle
let vds_hv = v(xpa.drain) - v(xpa.xcore.mid)
set peak_kind   = max
set peak_from   = 0
set peak_to     = tend
set peak_name   = gate_ramp_v
set peak_vector = "v(xpa.xcore.gate)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_lv_ramp_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_hv_ramp_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
echo "gate_ramp_v = $&gate_ramp_v"
echo "vds_lv_ramp_v = $&vds_lv_ramp_v"
echo "vds_hv_ramp_v = $&vds_hv_ramp_v"

* ------------------------------------------------------------------
*  The same with the carrier on, to 140 ns after the release
* ------------------------------------------------------------------
* The carrier starts 10 ns before the release, as the datasheet asks
* (carrier before pd is released). With pd high the buffer output is
* clamped low and its input follows the carrier through Cc and Rf within
* a few ns, and a carrier through the whole supply ramp cost about
* 2.5 minutes a run.
alterparam arf = 0.6325
* 90 ns: 10 ns before the release at tramp (100 ns)
alterparam tcar = 90n
reset
* This case reads a settling into a 1 % band and an idle gate level, so
* it runs at a reltol of 1e-3, ten times finer than the band, and a
* truncation-error factor (trtol) of 14 in place of 7: against 1e-4 and
* 7, settle_buf_ns moved by 0.01 ns and gate_carrier_v by under 0.01 mV
* at tt, in under a third of the time (extracted core). The third case
* reads peaks, and goes back to 7 and to the 1e-4 that
* signoff/powtank.toml sets under [spice]; change both together.
option reltol=1e-3 trtol=14
tran $&tfast $&tbuf_end 0 $&tfast
option reltol=1e-4 trtol=7
set settle_to     = tbuf_end
set settle_vector = "v(p2)"
source $ROOT/benches/measure/settle.sp
echo "settle_buf_ns = $&settle_time_ns"
echo "settle_ns = $settle_worst"

set peak_to     = tbuf_end
set peak_name   = gate_carrier_v
set peak_vector = "v(xpa.xcore.gate)"
source $ROOT/benches/measure/peak.sp
echo "gate_carrier_v = $&gate_carrier_v"

* ------------------------------------------------------------------
*  vdd25 ramped after the 1.2 V rails, no carrier
* ------------------------------------------------------------------
alterparam arf = 0
alterparam tcar = 0
alterparam tlate = 200n
reset
tran $&tslow $&tlate_end 0 $&tslow
let vds_hv = v(xpa.drain) - v(xpa.xcore.mid)
set peak_to     = tlate_end
set peak_name   = gate_late_v
set peak_vector = "v(xpa.xcore.gate)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_lv_late_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_hv_late_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
echo "gate_late_v = $&gate_late_v"
echo "vds_lv_late_v = $&vds_lv_late_v"
echo "vds_hv_late_v = $&vds_hv_late_v"
.endc

.end
