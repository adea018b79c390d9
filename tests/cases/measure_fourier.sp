Fourier measure on two ports of known carrier and second harmonic

* ------------------------------------------------------------------
*  measure_fourier.sp   known-answer deck of the Fourier measure
* ------------------------------------------------------------------

* Port a: 1 V carrier and 0.1 V H2 into 50 ohm (10 dBm, -20 dBc).
* Port b: 0.5 V carrier and 15.81 mV H2 into 25 ohm (6.990 dBm,
* -30 dBc). A DC offset, a third harmonic and odd phases must drop out.
va1    a1    0   sin(0.3  1       2.44g  0  0   30)
va2    a2    a1  sin(0    0.1     4.88g  0  0  -70)
va3    port_a a2 sin(0    0.2     7.32g)
rla    port_a 0  50

vb1    b1    0   sin(-0.2 0.5     2.44g  0  0  110)
vb2    port_b b1 sin(0    15.81m  4.88g  0  0   15)
rlb    port_b 0  25

.control
set num_threads=1

let f0   = 2.44e9
let tper = 1/f0
let t1   = 2*tper
let t2   = t1 + 10*tper
tran 0.5p $&t2 0 0.5p

* port a
set fourier_vector    = "v(port_a)"
set fourier_load      = 50
set fourier_frequency = f0
set fourier_from      = t1
set fourier_to        = t2
source $ROOT/benches/measure/fourier.sp
echo "pout_a_dbm = $&pout_dbm"
echo "h2_a_dbc = $&h2_dbc"

* port b
set fourier_vector = "v(port_b)"
set fourier_load   = 25
source $ROOT/benches/measure/fourier.sp
echo "pout_b_dbm = $&pout_dbm"
echo "h2_b_dbc = $&h2_dbc"
.endc

.end
