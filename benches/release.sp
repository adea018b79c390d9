powtank_pa packet start and end from pd and en, from settled biases

* ------------------------------------------------------------------
*  release.sp   switch stress across packet starts and ends
* ------------------------------------------------------------------

.include ../spice/powtank_pa.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* carrier
.param f0=2.44e9 arf=0.6325

* Every node is tied to ground through 1e12 ohm. Without it the sparse
* solver kept the pivot order that it took at the gmin-stepped operating
* point, which in some runs gave 60 times the fill-in and five times the
* run time.
.option rshunt=1e12

* ------------------------------------------------------------------
*  Times set by the predriver
* ------------------------------------------------------------------
* tlast and tpdlast must cover en_last_ns and pd_last_ns, or the
* last-pulse measures stop the run. en_slow is emptied as en falls, so
* the pulses stop within a carrier cycle of en falling (0.05 ns at the
* fast corners). The soft start reaches full duty within 20 cycles of
* en, and starts about 8 ns after a pd release at the fast corners, once
* pd_slow has let go of en_slow.
.param tlast   = 1n
.param tramp   = {20/f0}
.param tpdhold = 10n
.param tpdlast = 1n

* length of the pd pulse in the middle of a packet, at least tpdlast
.param tpdpulse = 5n

* margin past each delay, buffer high after the carrier stops, and
* full-duty cycles after the ramp in the first packet and in the others
.param tspare  = 2n
.param tstuck  = 1.4n
.param nsteady = 10
.param nshort  = 5

* At ff_cold on the schematic core, en rising at 0.64 to 0.84 of a
* carrier cycle (from the source's rising zero crossing) put 0.4 to
* 1.1 V less across the sg13_hv device in the first pulses than other
* phases, so every en rise is placed at 0.25 of a cycle.
.param phase   = 0.25

* ------------------------------------------------------------------
*  Sequence of the cases
* ------------------------------------------------------------------
* Release case, from the operating point with pd and en high: pd falls
* at trel, en falls at tenoff with the carrier on and rises again at
* tenon, and falls a last time at tenend. The carrier stops exactly
* tlast after that fall, at the end of a whole carrier cycle.
.param trel    = 1n
.param tenoff  = {trel + tpdhold + tramp + nsteady/f0}
.param tenon   = {(ceil((tenoff + tlast + tspare)*f0 - phase) + phase)/f0}
.param tstop   = {ceil((tenon + tramp + nshort/f0 + tlast)*f0)/f0}
.param tenend  = {tstop - tlast}
.param tenda   = {tstop + tstuck + tspare}

* Assert case, from the operating point with pd and en low: en rises at
* tenb, pd rises at tassert with the packet at full duty and falls again
* at tpdfall, with en high and the carrier on, and the stage restarts.
.param tenb    = {(ceil(1n*f0 - phase) + phase)/f0}
.param tassert = {tenb + tramp + nshort/f0}
.param tpdfall = {tassert + tpdpulse}
.param tendb   = {tpdfall + tpdhold + tramp + nshort/f0 + tspare}

* Each edge takes tedge and is centred on its time. case_assert selects
* the assert sources (1) in place of the release sources (0).
.param tedge        = 50p
.param case_assert  = 0
.param case_release = {1 - case_assert}

.csparam tper    = {1/f0}
.csparam tlast   = {tlast}
.csparam tpdlast = {tpdlast}
.csparam trel    = {trel}
.csparam tenoff  = {tenoff}
.csparam tenon   = {tenon}
.csparam tenend  = {tenend}
.csparam tenda   = {tenda}
.csparam tenb    = {tenb}
.csparam tassert = {tassert}
.csparam tpdfall = {tpdfall}
.csparam tendb   = {tendb}

* ------------------------------------------------------------------
*  Supplies, controls and carrier
* ------------------------------------------------------------------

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

* release case
vpda   pd_src   pd_b  pwl(0 {case_release*vdd}  {trel-tedge/2} {case_release*vdd}  {trel+tedge/2} 0)
vena   en_src   en_b  pwl(0 {case_release*vdd}  {tenoff-tedge/2} {case_release*vdd}  {tenoff+tedge/2} 0
+                         {tenon-tedge/2} 0  {tenon+tedge/2} {case_release*vdd}
+                         {tenend-tedge/2} {case_release*vdd}  {tenend+tedge/2} 0)

* assert case
vpdb   pd_b     0     pwl(0 0  {tassert-tedge/2} 0  {tassert+tedge/2} {case_assert*vdd}
+                         {tpdfall-tedge/2} {case_assert*vdd}  {tpdfall+tedge/2} 0)
venb   en_b     0     pwl(0 0  {tenb-tedge/2} 0  {tenb+tedge/2} {case_assert*vdd})

rpd    pd_src   pd  200
ren    en_src   en  200

* The second source cancels the first from tstop, a whole number of
* cycles, so the carrier ends at a zero crossing with no step.
vrf    src      stop  sin(0 {arf} {f0})
vstop  stop     0     sin(0 {-case_release*arf} {f0} {tstop})
rsrc   src      rf_in  50

xpa    rf_in  rf_out  en  pd  vdd_pa  vdd_drv  vdd25  0  powtank_pa
rload  rf_out   0  50

.control
set num_threads=1

let tgate  = tenoff - 10*tper

save v(xpa.xcore.gate) v(xpa.drain) v(xpa.xcore.mid) v(xpa.xcore.cas) v(vdd_drv)

* The measures are control scripts under benches/measure, sourced from
* $ROOT, which signoff fills in. Set ROOT in the environment to run the
* deck by hand.

* ------------------------------------------------------------------
*  Release case: pd release, en gap, carrier stopped after en falls
* ------------------------------------------------------------------
* The step settings of the pa bench's measured pass (benches/pa.sp):
* against 7 and 2 ps, a truncation-error factor of 14 and a 3 ps cap read
* the packet peaks 1.8 mV (sg13_lv) and 2.5 mV (sg13_hv) lower at
* ff_cold with vdd25 at 2.4 V, and the last-pulse delays within 0.3 ps,
* with a quarter fewer iterations (extracted core).
option trtol=14
tran 1p $&tenda 0 3p

* stress from the pd edge
let vds_hv = v(xpa.drain) - v(xpa.xcore.mid)
set peak_kind   = max
set peak_from   = trel
set peak_to     = tenda
set peak_name   = vds_lv_release_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_hv_release_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
set peak_name   = drain_release_v
set peak_vector = "v(xpa.drain)"
source $ROOT/benches/measure/peak.sp
set vds_lv_release = "$&vds_lv_release_v"
set vds_hv_release = "$&vds_hv_release_v"
set drain_release  = "$&drain_release_v"

* gate swing before the first en fall, cascode gate swing
set peak_kind   = pp
set peak_from   = tgate
set peak_to     = tenoff
set peak_name   = gate_pp_v
set peak_vector = "v(xpa.xcore.gate)"
source $ROOT/benches/measure/peak.sp
set peak_from   = trel
set peak_to     = tenda
set peak_name   = cas_pp_release_v
set peak_vector = "v(xpa.xcore.cas)"
source $ROOT/benches/measure/peak.sp
echo "gate_pp_v = $&gate_pp_v"
echo "cas_pp_release_v = $&cas_pp_release_v"

* Last gate pulse after each en fall, the second with the carrier
* stopped. Each window opens one cycle early, so that a stage that stops
* at once still has a last pulse, and each hold puts that pulse no later
* than tlast after the fall.
set last_vector    = "v(xpa.xcore.gate)"
set last_level     = "v(vdd_drv)[0]/2"
set last_reference = tenoff
set last_from      = "tenoff - tper"
set last_to        = tenon
set last_hold      = "tenon - tenoff - tlast"
source $ROOT/benches/measure/last.sp
set last_reference = tenend
set last_from      = "tenend - tper"
set last_to        = tenda
set last_hold      = "tenda - tenend - tlast"
source $ROOT/benches/measure/last.sp
echo "en_last_ns = $last_worst"
unset last_worst

* runt pulses from the pd edge
set dwell_vector = "v(xpa.xcore.gate)"
set dwell_low    = 0.3
set dwell_high   = 0.8
set dwell_from   = trel
set dwell_to     = tenda
source $ROOT/benches/measure/dwell.sp

* ------------------------------------------------------------------
*  Assert case: pd pulse in a packet with en high and the carrier on
* ------------------------------------------------------------------
alterparam case_assert = 1
reset
option trtol=14
tran 1p $&tendb 0 3p

* stress from the en edge to the pd fall, and across the restart
let vds_hv = v(xpa.drain) - v(xpa.xcore.mid)
set peak_kind   = max
set peak_from   = tenb
set peak_to     = tpdfall
set peak_name   = vds_lv_assert_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_hv_assert_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
set peak_name   = drain_assert_v
set peak_vector = "v(xpa.drain)"
source $ROOT/benches/measure/peak.sp
set peak_from   = tpdfall
set peak_to     = tendb
set peak_name   = vds_lv_pulse_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_hv_pulse_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
set peak_name   = drain_pulse_v
set peak_vector = "v(xpa.drain)"
source $ROOT/benches/measure/peak.sp

* last gate pulse after pd rises, as after en falls
set last_reference = tassert
set last_from      = "tassert - tper"
set last_to        = tpdfall
set last_hold      = "tpdfall - tassert - tpdlast"
source $ROOT/benches/measure/last.sp
echo "pd_last_ns = $&last_delay_ns"

set dwell_from = tenb
set dwell_to   = tendb
source $ROOT/benches/measure/dwell.sp
echo "gate_runt_ps = $dwell_worst"

* worst of the release case, the assert and the restart after the pulse
let vds_lv_packet_v = $vds_lv_release
let vds_hv_packet_v = $vds_hv_release
let drain_packet_v  = $drain_release
if vds_lv_assert_v > vds_lv_packet_v
  let vds_lv_packet_v = vds_lv_assert_v
end
if vds_hv_assert_v > vds_hv_packet_v
  let vds_hv_packet_v = vds_hv_assert_v
end
if drain_assert_v > drain_packet_v
  let drain_packet_v = drain_assert_v
end
if vds_lv_pulse_v > vds_lv_packet_v
  let vds_lv_packet_v = vds_lv_pulse_v
end
if vds_hv_pulse_v > vds_hv_packet_v
  let vds_hv_packet_v = vds_hv_pulse_v
end
if drain_pulse_v > drain_packet_v
  let drain_packet_v = drain_pulse_v
end
echo "vds_lv_packet_v = $&vds_lv_packet_v"
echo "vds_hv_packet_v = $&vds_hv_packet_v"
echo "drain_packet_v = $&drain_packet_v"

.endc

.end
