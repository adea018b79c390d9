Supply measure on three rails of known average current

* ------------------------------------------------------------------
*  measure_supply.sp   known-answer deck of the supply measure
* ------------------------------------------------------------------

* rails
vpa    vdd_pa   0  1.2
vdrv   vdd_drv  0  1.2
v25    vdd25    0  2.5

* Loads of known average: 40 mA pulses, 100 ps of 400 ps counting half
* of each 1 ps edge (10 mA, 12 mW), 10 mA pulses at 50 % (5 mA, 6 mW)
* and 0.4 mA DC (1 mW). With 6 mW out, drain efficiency is 50 %,
* overall efficiency 31.58 % and the DC power 19 mW.
ipa    vdd_pa   0  pulse(0 40m 0 1p 1p 99p 400p)
idrv   vdd_drv  0  pulse(0 10m 50p 1p 1p 199p 400p)
i25    vdd25    0  dc 0.4m

.control
set num_threads=1

let pout = 6e-3
let t1   = 400e-12
let t2   = t1 + 10*400e-12
tran 1p $&t2 0 1p

set supply_names    = ( ppa pdrv p25 )
set supply_voltages = ( "v(vdd_pa)" "v(vdd_drv)" "v(vdd25)" )
set supply_currents = ( "i(vpa)" "i(vdrv)" "i(v25)" )
set supply_output   = pout
set supply_from     = t1
set supply_to       = t2
source $ROOT/benches/measure/supply.sp
echo "ppa_w = $&ppa"
echo "pdrv_w = $&pdrv"
echo "p25_w = $&p25"
echo "de_pct = $&de_pct"
echo "eta_pct = $&eta_pct"
echo "pdc_mw = $&pdc_mw"
.endc

.end
