powtank_pa transient, drain efficiency once the rails have settled

* ------------------------------------------------------------------
*  settled.sp   drain efficiency 100 periods after the first pulse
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

* enable with a 50 ps edge through a gate-driver resistance
.param en0=0
ven    en_src   0  pulse({en0*vdd} {vdd} {ten} 50p 50p 1 2)
ren    en_src   en  200
vpd    pd       0  0

xpa    rf_in  rf_out  en  pd  vdd_pa  vdd_drv  vdd25  0  powtank_pa
rload  rf_out   0  50

.ic v(xpa.xcore.cas)={vcas0}

.control
set num_threads=1
set noaskquit

* carrier period and run length
* The first pulse comes at most 20 periods after en (ss_hot), so a run
* of 145 periods holds 100 settling periods and the 20 measured ones.
* The routing and the vdd_pa bank hand the stage's current step over
* to the rail within about 60 periods.
let f0      = 2.44e9
let tper    = 1/f0
let ten     = 1e-9
let tp0     = 4*tper
let tprobe  = 10*tper
let tstop   = ten + 145*tper
let nsettle = 100
let nwindow = 20

* unloaded divider level, en low
op
let vdiv = v(xpa.xcore.cas)
set vdiv = "$&vdiv"

* The cascode gate starts above the divider by the step that switching
* takes off its average, found by a short pass with en high, as in the
* pa bench, because the divider itself needs 300 periods.
save v(xpa.xcore.cas)
alterparam vcas0 = $vdiv
alterparam en0 = 1
reset
option reltol=1e-3
tran 1p $&tprobe 0 4p
option reltol=1e-4
meas tran cas_probe avg v(xpa.xcore.cas) from=$&tp0 to=$&tprobe
let vnext = 2*$vdiv - cas_probe
set vstart = "$&vnext"
alterparam vcas0 = $vstart
alterparam en0 = 0
reset

* measured pass, with the step settings of the pa bench
save v(rf_out) v(vdd_pa) v(vdd_drv) v(vdd25) i(vpa) i(vdrv) i(v25)
save v(xpa.xcore.gate) v(xpa.drain) v(xpa.xcore.mid) v(xpa.xcore.cas)
option trtol=14
tran 1p $&tstop 0 3p

* window from the first switch-gate pulse
* A window that runs past the end of the run fails the measures below.
let vhalf = 0.5*v(vdd_drv)[0]
meas tran tfirst when v(xpa.xcore.gate)=$&vhalf rise=1 td=$&ten
let t1 = tfirst + nsettle*tper
let t2 = t1 + nwindow*tper
let first_pulse_periods = (tfirst - ten)/tper
echo "first_pulse_periods = $&first_pulse_periods"

* output power at the port, and power from each rail
set fourier_vector    = "v(rf_out)"
set fourier_load      = 50
set fourier_frequency = f0
set fourier_from      = t1
set fourier_to        = t2
source $ROOT/benches/measure/fourier.sp

set supply_names    = ( ppa pdrv p25 )
set supply_voltages = ( "v(vdd_pa)" "v(vdd_drv)" "v(vdd25)" )
set supply_currents = ( "i(vpa)" "i(vdrv)" "i(v25)" )
set supply_output   = pout
set supply_from     = t1
set supply_to       = t2
source $ROOT/benches/measure/supply.sp
meas tran ipa avg i(vpa) from=$&t1 to=$&t2
let ipa_ma = -1e3*ipa
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "eta_pct = $&eta_pct"
echo "pdc_mw = $&pdc_mw"
echo "ipa_ma = $&ipa_ma"
.endc

.end
