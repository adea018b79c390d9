pa_core transient, buffer and predriver ahead, output network and 50 ohm load behind

* ------------------------------------------------------------------
*  core.sp   output power of the drawn core
* ------------------------------------------------------------------

.include ../build/netlist/pa_buffer.spice
.include ../build/netlist/pa_predriver.spice
.include ../build/netlist/pa_core.spice
.include ../build/netlist/pa_network.spice

* defaults for a run by hand; the corner sets both
.param vdd=1.2 vdd25=2.5

* carrier and timing
.param f0=2.44e9 ten=1n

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

* enable with a 50 ps edge through a gate-driver resistance
ven    en_src   0  pulse(0 {vdd} {ten} 50p 50p 1 2)
ren    en_src   en  200
vpd    pd       0  0

* the drawn core between its own driving stages and the network
xbuffer     rf_in  buf     pd       vdd_drv  0          pa_buffer
xpredriver  buf    pre     en       pd       vdd_drv  0 pa_predriver
xcore       pre    drain   vdd_drv  vdd25    0          pa_core
xnetwork    drain  vdd_pa  rf_out   0                   pa_network
rload       rf_out 0  50

.control
set num_threads=1
set noaskquit

* 50 cycles to settle after en, 10 measured
let f0   = 2.44e9
let tper = 1/f0
let t1   = 1e-9 + 50*tper
let t2   = t1 + 10*tper

save v(rf_out)
* The step settings of the powtank pa bench (benches/pa.sp): against a
* truncation-error factor of 7 and a 2 ps cap, 14 and 3 ps moved the
* output power by 0.004 dB at ss_hot with a third fewer iterations
* (extracted core).
option trtol=14
tran 1p $&t2 0 3p

* The Fourier measure is a control script, sourced from $ROOT, which
* signoff fills in. Set ROOT in the environment to run the deck by hand.
set fourier_vector    = "v(rf_out)"
set fourier_load      = 50
set fourier_frequency = f0
set fourier_from      = t1
set fourier_to        = t2
source $ROOT/benches/measure/fourier.sp
echo "pout_dbm = $&pout_dbm"
.endc

.end
