powtank_pa release of pd with en high, from settled biases

* ------------------------------------------------------------------
*  release.sp   switch stress across a packet from the pd edge
* ------------------------------------------------------------------

.include ../spice/powtank_pa.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* carrier amplitude, zero in the second case
.param f0=2.44e9 arf=0.6325

* Biases start from the operating point with pd high and en high.
* pd falls at 1 ns, so the stage starts to switch on the first carrier
* cycles. en falls after 40 cycles, rises 4 ns later for 20 cycles, and
* falls again with the carrier still on, as the datasheet requires.
.param trel=1n  tenoff={trel+40/f0}  tenon={tenoff+4n}  tenend={tenon+20/f0}
.param tend={tenend+3n}

vpa    vdd_pa   0  {vdd}
vdrv   vdd_drv  0  {vdd}
v25    vdd25    0  {vdd25}
vpd    pd_src   0  pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rpd    pd_src   pd  200
ven    en_src   0  pwl(0 {vdd} {tenoff} {vdd} {tenoff+50p} 0
+                      {tenon} 0 {tenon+50p} {vdd} {tenend} {vdd} {tenend+50p} 0)
ren    en_src   en  200

vrf    src      0  sin(0 {arf} {f0})
rsrc   src      rf_in  50

xpa    rf_in  rf_out  en  pd  vdd_pa  vdd_drv  vdd25  0  powtank_pa
rload  rf_out   0  50

.control
set num_threads=1

let tper   = 1/2.44e9
let trel   = 1e-9
let tenoff = trel + 40*tper
let tenon  = tenoff + 4e-9
let tenend = tenon + 20*tper
let tend   = tenend + 3e-9
let tgate  = tenoff - 10*tper
let tquiet = trel + 2e-9
let tstill = trel + 10e-9

save v(xpa.xcore.gate) v(xpa.drain) v(xpa.xcore.mid) v(xpa.xcore.cas)

* ------------------------------------------------------------------
*  pd released with en high and the carrier on
* ------------------------------------------------------------------
tran 1p $&tend 0 2p

* The peak measure is a control script, sourced from $ROOT, which
* signoff fills in. Set ROOT in the environment to run the deck by hand.

* stress from the pd edge, packet end and restart included
let vds_hv = v(xpa.drain) - v(xpa.xcore.mid)
set peak_kind   = max
set peak_from   = trel
set peak_to     = tend
set peak_name   = vds_lv_packet_v
set peak_vector = "v(xpa.xcore.mid)"
source $ROOT/benches/measure/peak.sp
set peak_name   = vds_hv_packet_v
set peak_vector = vds_hv
source $ROOT/benches/measure/peak.sp
set peak_name   = drain_packet_v
set peak_vector = "v(xpa.drain)"
source $ROOT/benches/measure/peak.sp

* gate swing before the first en fall, cascode gate swing
set peak_kind   = pp
set peak_from   = tgate
set peak_to     = tenoff
set peak_name   = gate_pp_v
set peak_vector = "v(xpa.xcore.gate)"
source $ROOT/benches/measure/peak.sp
set peak_from   = trel
set peak_to     = tend
set peak_name   = cas_pp_release_v
set peak_vector = "v(xpa.xcore.cas)"
source $ROOT/benches/measure/peak.sp
echo "vds_lv_packet_v = $&vds_lv_packet_v"
echo "vds_hv_packet_v = $&vds_hv_packet_v"
echo "drain_packet_v = $&drain_packet_v"
echo "gate_pp_v = $&gate_pp_v"
echo "cas_pp_release_v = $&cas_pp_release_v"

* ------------------------------------------------------------------
*  en high and no carrier
* ------------------------------------------------------------------
alterparam arf = 0
reset
tran 2p $&tstill 0 5p
set peak_kind   = max
set peak_from   = tquiet
set peak_to     = tstill
set peak_name   = gate_idle_v
set peak_vector = "v(xpa.xcore.gate)"
source $ROOT/benches/measure/peak.sp
echo "gate_idle_v = $&gate_idle_v"
.endc

.end
