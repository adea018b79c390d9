*ng_script
* ------------------------------------------------------------------
*  margin.sp   return ratio and phase margin from a 2-port Z
* ------------------------------------------------------------------
* ngspice reads a file that starts with *ng_script as a control script,
* so sourcing it leaves the circuit and the current plot in place.
* Inputs are read as expressions from the bench's variables. Quote one
* that holds spaces, because set keeps only its first word.

.control

* inputs from the bench
let margin_points = 0
let margin_points = length(($margin_z11))*length(($margin_z12))*length(($margin_z21))*length(($margin_z22))
if margin_points = 0
  echo "Error: margin: no vector among $margin_z11, $margin_z12, $margin_z21, $margin_z22"
  quit 1
end

* Return ratio of the forward transfer from node 1 to node 2, with
* Z(i,j) = v(i) per current into j:
*   Y = inverse of Z
*   T = -Y12 (Y21 - Y12) / (Y11 Y22 - Y12^2)
* so that 1 + T = det(Y) / det(Y with Y21 set to Y12), the same circuit
* without its forward gain. T is positive at DC.
let det_z = ($margin_z11)*($margin_z22) - ($margin_z12)*($margin_z21)
let y11   = ($margin_z22)/det_z
let y12   = -($margin_z12)/det_z
let y21   = -($margin_z21)/det_z
let y22   = ($margin_z11)/det_z
let loop_gain = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_mag  = mag(loop_gain)
let loop_deg  = 180/pi*cph(loop_gain)

* A loop that never reaches unity gain means a broken measurement, and
* so does one that is not negative feedback at the lowest frequency.
let gain_low  = loop_mag[0]
let gain_high = loop_mag[length(loop_mag)-1]
let phase_low = loop_deg[0]
if gain_low <= 1
  echo "Error: margin: loop gain at the lowest frequency is $&gain_low, never reaching unity"
  quit 1
end
if gain_high >= 1
  echo "Error: margin: loop gain at the highest frequency is $&gain_high, still above unity"
  quit 1
end
if abs(phase_low) >= 90
  echo "Error: margin: return ratio at the lowest frequency has phase $&phase_low deg, not positive"
  quit 1
end

* crossing and margin
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let dc_gain_db       = 20*log10(gain_low)
let unity_mhz        = unity_hz/1e6
let phase_margin_deg = 180 + phase_deg
.endc
