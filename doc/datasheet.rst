.. ------------------------------------------------------------------
..  datasheet.rst   powtank class-E PA datasheet
.. ------------------------------------------------------------------

powtank 2.44 GHz class-E power amplifier
========================================

1. Description
--------------

powtank is a 2.44 GHz class-E power amplifier on IHP SG13G2 for the radio
of a coin-cell wearable patch. It delivers 10 dBm into 50 ohm from a 1.2 V
drain rail (1.08 to 1.32 V), with the gate of its cascode switch taken
from the 2.5 V rail (2.4 to 2.6 V), over -20 to 85 C. A 0 dBm carrier
from a 50 ohm source is squared by a self-biased inverter, gated by en and
pd in a predriver, and sharpened by a two-stage driver into a cascode of
an sg13_lv nMOS under an sg13_hv nMOS. A lumped DC-feed and output network
with a trap at 4.88 GHz delivers the fundamental to the port.

The final driver, the switch pair, the cascode divider and its decoupling
form the drawn core, pa_core. Every transistor figure below comes from the
whole IP with the extracted core beside the schematic buffer, predriver
and network, unless a figure says otherwise.

powtank has no logic. en and pd are plain transistor gates, so there is
no logic testbench, no Icarus reset test and no OpenROAD flow.

The IP is not released. Two rows of the specification (drain efficiency
and overall efficiency) and the project's own rows on the switch-gate rise
and fall miss at some corners. The one `signoff run --release`, on commit
ad0e62d (2026-12-23), ended in SIGNOFF FAIL on exactly those four rows.

.. figure:: pa_core_layout.png
   :width: 60%

   Drawn core, pa_core (doc/pa_core_layout.png, made by `make picture`).

2. Pins and modes
-----------------

The IP has the pins below. Both 1.2 V pins are tied to one rail on the
chip and are separate so that the stage and the drive can be metered
apart.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_in
     - input
     - 0 dBm, 50 ohm source
     - carrier, AC-coupled inside
   * - rf_out
     - output
     - 50 ohm
     - carrier output
   * - en
     - input
     - 0 / vdd_drv
     - high: the switch follows the carrier
   * - pd
     - input
     - 0 / vdd_drv
     - high: buffer and drivers draw no current
   * - vdd_pa
     - supply
     - 1.08 to 1.32 V
     - drain feed through L1
   * - vdd_drv
     - supply
     - 1.08 to 1.32 V
     - buffer, predriver and driver
   * - vdd25
     - supply
     - 2.4 to 2.6 V
     - cascode divider, biased in every mode
   * - vss
     - ground
     - 0 V
     - common ground and substrate

The modes follow from en and pd as below. The divider draws about 0.3 mA
from vdd25 in every mode.

.. list-table::
   :header-rows: 1

   * - pd
     - en
     - Mode
   * - high
     - any
     - power-down: buffer and drivers off, switch gate held low
   * - low
     - low
     - idle: buffer biased, switch gate held low
   * - low
     - high
     - transmit: the switch follows the carrier

The supplies may come up in any order with en low or pd high. en may rise,
with pd low, only from 1 us after vdd25 has reached 2.4 V, because the
cascode gate settles within @SETTLE_SLOW@ ns of the release at the slowest corner.

A packet starts softly. en reaches the gating stage of the predriver
through an RC of about 43 kohm and a cap_cmim (en_slow), which opens a
weak gating path first, so the switch-gate pulses grow over several
carrier periods before the full-strength path is switched in (section
7). The rules below keep every packet on that ramp:

- The carrier runs before en rises and before pd is released.
- The carrier does not stop or pause while en is high. en high without
  a carrier is a static state only: the switch gate then stays low
  (at most @GATE_IDLE@ V, idle bench), but a carrier that appears under
  a settled en starts the stage without the ramp.
- After en falls the carrier runs on for the delay to the last
  switch-gate pulse plus 1.4 ns, because the buffer holds the switch
  gate high for about 1.4 ns after the carrier ends. That delay is at
  most @EN_LAST@ ns at the slowest crossing of the ranges (@EN_LAST_WHERE@,
  ``make crossings``), and en_slow is emptied as en falls, so a packet
  that follows any en gap starts from the bottom of the ramp.
- pd may be released with en high and the carrier on. The predriver
  sees pd through an RC of about 9 ns, which holds en_slow low until it
  has let go, so the stage runs the same ramp once the buffer has
  settled (release bench). pd may also be asserted in the middle of a
  packet: the last pulse comes within @PD_LAST@ ns of pd rising.
- While pd and en are both high, en draws about 30 uA (vdd_drv across
  the 43 kohm rppd of the RC) into the clamp that holds en_slow low.

3. Electrical characteristics
-----------------------------

The table gives every row of the specification at the five locked
corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-20 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), with vdd25 at
2.5, 2.4, 2.4, 2.6 and 2.6 V. The transistor figures come from the
fresh-clone CI run of commit 9a90e4b (`signoff run
signoff/powtank.toml`, 2026-12-23, extracted core), and the model figures
from the model bench runs of `make plots` on the same design (2026-12-23,
record doc/model_sweep.csv). Rows that miss their limit stand on the project's
pending list.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
     - Source
   * - Output power, typical
     - at least 10
     - 
     - 10.91
     - 
     - dBm
     - extracted
   * - Output power, every corner
     - at least 8
     - 8.84 (ss_hot)
     - 10.91
     - 11.78 (ff_cold)
     - dBm
     - extracted
   * - Drain efficiency at the port
     - at least 30
     - 27.9 (ss_hot), missed
     - 32.2
     - 32.2 (tt)
     - %
     - extracted
   * - Drain efficiency over 10 mismatch samples, tt
     - at least 30
     - 32.21
     - 
     - 32.34
     - %
     - extracted
   * - Overall efficiency
     - at least 22
     - 18.1 (ss_hot), missed
     - 21.5, missed
     - 21.5 (tt)
     - %
     - extracted
   * - Total DC power, typical
     - at most 60
     - 
     - 57.4
     - 
     - mW
     - extracted
   * - Second harmonic at the port
     - at most -25
     - -49.4 (tt)
     - -49.4
     - -39.7 (ff_cold)
     - dBc
     - extracted
   * - Peak VDS, sg13_lv, fast corners
     - at most 1.5
     - 1.40
     - 
     - 1.48 (ff_cold, vdd25 2.6 V)
     - V
     - extracted
   * - Peak VDS, sg13_hv, fast corners
     - at most 3.6
     - 3.19
     - 
     - 3.53 (ff_cold, vdd25 2.4 V)
     - V
     - extracted
   * - Start-up settling after pd release
     - at most 1000
     - 455 (ff_cold)
     - 572
     - 696 (ss_hot)
     - ns
     - extracted
   * - Buffer loop phase margin
     - at least 45
     - 73.1 (ss_cold)
     - 73.9
     - 80.6 (ff_hot)
     - deg
     - extracted
   * - Model output power against the transistors
     - at most 1
     - 0.14 (ss_hot)
     - 0.15
     - 0.25 (ff_hot)
     - dB
     - model and extracted
   * - Output-power spread on the model, five corners
     - at most 4
     - 
     - 2.57
     - 
     - dB
     - model
   * - Same, with supply and temperature swept at tt
     - at most 4
     - 
     - 2.79
     - 
     - dB
     - model
   * - Drain efficiency at typical, stretch
     - at least 50
     - 
     - 32.2, missed
     - 
     - %
     - extracted
   * - Output power at typical, stretch
     - at least 12
     - 
     - 10.91, missed
     - 
     - dBm
     - extracted

The project adds rows of its own, which hold the bias and the switch gate
(same CI run, extracted core).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
   * - Switch gate with en high and no carrier
     - at most 0.1
     - 2e-9
     - 8e-8
     - 5.7e-6
     - V
   * - Peak VDS, sg13_lv, from a pd release, fast corners
     - at most 1.5
     - 1.40
     - 
     - 1.47
     - V
   * - Peak VDS, sg13_hv, from a pd release, fast corners
     - at most 3.6
     - 3.17
     - 
     - 3.53
     - V
   * - Cascode gate average less the divider level
     - -5 to 5
     - -0.017
     - 0.031
     - 0.058
     - mV
   * - Cascode gate, peak to peak while switching
     - at most 50
     - 27.1
     - 37.0
     - 49.5
     - mV
   * - Cascode gate drift over the measured cycles
     - -10 to 10
     - -0.009
     - -0.006
     - 0.007
     - mV
   * - Buffer input drift over the measured cycles
     - -10 to 10
     - 0.004
     - 0.168
     - 0.267
     - mV
   * - Switch-gate rise, 10 to 90 %
     - at most 30
     - 26.3 (ff_cold)
     - 37.2, missed
     - 53.6 (ss_hot), missed
     - ps
   * - Switch-gate fall, 90 to 10 %
     - at most 30
     - 24.0 (ff_cold)
     - 33.4, missed
     - 51.5 (ss_hot), missed
     - ps

The main figures at each corner are below (same CI run, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power, dBm
     - Drain eff., %
     - Overall eff., %
     - DC power, mW
     - H2, dBc
     - Model output power, dBm
   * - tt
     - 10.91
     - 32.2
     - 21.5
     - 57.4
     - -49.4
     - 10.76
   * - ss_hot
     - 8.84
     - 27.9
     - 18.1
     - 42.4
     - -43.7
     - 8.98
   * - ss_cold
     - 9.48
     - 31.5
     - 20.5
     - 43.3
     - -43.2
     - 9.68
   * - ff_cold
     - 11.78
     - 32.2
     - 21.3
     - 70.9
     - -39.7
     - 11.54
   * - ff_hot
     - 11.36
     - 29.9
     - 19.5
     - 70.1
     - -39.9
     - 11.12

.. figure:: model_curves.png
   :width: 80%

   Output power and drain efficiency against supply and temperature: the
   model's curves and the transistor figures of the same model bench runs
   (`make plots`, record doc/model_sweep.csv).

4. Design point and network
---------------------------

The switch and the network come from the ideal-drive transistor search
of the stage (`make search`, doc/search.csv), which takes the driver's
power into the total DC power row. `make size` solves the class-E
equations with finite switch-on resistance and finite DC-feed inductance
at 11.2 mW at the port with an inductor Q of 10. No exact class-E point
reaches that power with this cascode, so it asks for the best periodic
point of conditions (8), (9) and (11) by name, and prints it as such.
The devices and values are given below (schematic).

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - Switch, sg13_lv
     - 600 um, l 0.13 um
     - 5 instances of 120 um, 24 fingers
   * - Switch, sg13_hv
     - 1236 um, l 0.45 um
     - 14 instances of 88.3 um, 18 fingers
   * - Final driver, first stage
     - 145 / 275 um (n / p)
     - sg13_lv, l 0.13 um
   * - Final driver, last stage
     - 155 / 400 um (n / p)
     - sg13_lv, l 0.13 um
   * - Cascode divider
     - 5 rppd units, 4 x 25.4 um
     - tap at 4/5, 2.0 V at 2.5 V
   * - Cascode decoupling
     - 100 pF
     - 20 cap_cmim units of 57.68 um
   * - L1, DC feed
     - 2.525 nH
     - Q 10
   * - CSH, drain shunt
     - 75 fF
     - cap_cmim 7.02 um; the drawn drain adds its own
   * - L2, series
     - 9.458 nH
     - Q 10, loaded Q 5 against R_L
   * - C2, series
     - 441 fF
     - cap_cmim 17.10 um
   * - Lm, match
     - 1.610 nH
     - Q 10
   * - Lt, trap
     - 1.278 nH
     - Q 10
   * - Ct, trap
     - 833 fF
     - cap_cmim 23.51 um

The network is designed for a load resistance R_L of 29 ohm and a branch
reactance of -2 ohm (search). With the series losses of L2 and the match,
the model sees 45.8 - 2.0j ohm at the drain at tt. The model puts Rs at 3.0 ohm at the drain current and
the drain capacitance at 4109 fF below the cascode's knee (1.27 V) and
907 fF above it (model bench at tt, extracted core).

5. Loss split
-------------

The rail powers come from the pa bench at tt (CI run of commit 9a90e4b,
extracted core), and the split of the stage's own power from the model at
tt (model bench of `make plots`, 2026-12-23). The model draws 45.7 mW from vdd_pa where
the transistors draw 38.2 mW, so its split is a guide to where the power
goes rather than a measure.

.. list-table::
   :header-rows: 1

   * - Part
     - Power, mW
     - Source
   * - vdd_pa, stage
     - 38.2
     - extracted
   * - vdd_drv, buffer, predriver and driver
     - 18.4
     - extracted
   * - vdd25, divider
     - 0.75
     - extracted
   * - Port
     - 12.3
     - extracted
   * - Switch (conduction and the drain left charged at turn-on)
     - 18.3
     - model
   * - L1 series loss
     - 8.0
     - model
   * - L2 series loss
     - 6.2
     - model
   * - Match and trap inductors
     - 1.4
     - model
   * - Port
     - 11.9
     - model

The model reads drain efficiency 5 to 6 points low at every corner
(26.0 % against 32.2 % at tt). Its drain is 1.90 V at turn-on where the
transistor drain is 1.36 V, because it holds the mid node behind the
sg13_hv channel without the coupling of the drawn drain-to-mid wiring
(about 0.18 pF) and switches at an ideal edge. The output power still
agrees within 0.25 dB, the row that the model is held to.

6. Device stress
----------------

Device stress is judged at 1.32 V at ff_cold and ff_hot, each with vdd25
at 2.4 and 2.6 V. The pa bench measures from t = 0, so the first pulses
after en rises count, and the release bench measures from a pd release
with en high. Both give their peaks in the first pulses of a packet
(CI run of commit 9a90e4b, extracted core).

.. list-table::
   :header-rows: 1

   * - Case
     - sg13_lv, V
     - sg13_hv, V
   * - en rises, ff_cold, vdd25 2.4 V
     - 1.43
     - 3.53
   * - en rises, ff_cold, vdd25 2.6 V
     - 1.48
     - 3.38
   * - en rises, ff_hot, vdd25 2.4 V
     - 1.40
     - 3.33
   * - en rises, ff_hot, vdd25 2.6 V
     - 1.45
     - 3.19
   * - pd release, ff_cold, vdd25 2.4 V
     - 1.42
     - 3.53
   * - pd release, ff_cold, vdd25 2.6 V
     - 1.47
     - 3.37
   * - Limit
     - 1.5
     - 3.6

The lower vdd25 gives the larger sg13_hv peak, because the mid node sits
lower, and the higher vdd25 the larger sg13_lv peak. At the crossings of
the ranges (`make crossings`, doc/crossings.csv) the peaks stay at or
under 1.47 V and 3.33 V.

7. Start-up
-----------

The start-up bench ramps the supplies with pd high, releases pd at the
end of the ramp with en low, and also brings vdd25 up last. The settling
row takes the later of the cascode gate and the buffer input to settle.
The cascode gate sets it at every corner, at 455 to 696 ns, and the
buffer settles within 65 ns (CI run of commit 9a90e4b, extracted core).
During the ramp the switch gate stays under 0.21 V and the sg13_hv device
sees at most 1.24 V (ff_hot, vdd25 last).

8. Waveforms
------------

The drain, mid node, switch gate and cascode gate over the last three
carrier periods of the pa bench at tt are shown below (extracted core,
`make plots`). The gate is high for 50.2 % of the period. When the switch
opens, the drain rises to a 3.0 V peak and falls back to about 1.4 V when
the gate turns on again, so the stage switches hard rather than at zero
voltage. The mid node rises to 1.2 V while the switch is off. The cascode
gate moves 37 mV peak to peak around 2.0 V. The switch gate shows a bump of
about 60 mV just before each falling edge and a dip of about 60 mV below
ground just before each rising edge.

.. figure:: waves_tt.png
   :width: 80%

   pa bench at tt, extracted core (`make plots`).

At ss_hot (1.08 V, 85 C, vdd25 at 2.4 V), the corner with the least
output power and drain efficiency, the same shapes hold at lower levels
(extracted core, `make plots`, 2026-12-23, 8.84 dBm and 27.9 %). The drain
peaks at 2.64 V about 107 ps after the gate falls, and it is at 0.85 V
and falling at 3.4 V/ns when the gate turns on again. The mid node rises
to 1.05 V while the switch is off and is still at 1.01 V at turn-on,
above the drain, so the sg13_hv device conducts from the mid node back
into the drain just before the sg13_lv device turns on. The gate is high
for 50.4 % of the period and reaches 1.14 V before its fall and -70 mV
before its rise, and its edges take 54 and 51 ps. The cascode gate moves
27 mV peak to peak around 1.92 V.

.. figure:: waves_ss_hot.png
   :width: 80%

   pa bench at ss_hot, extracted core (`make plots`).

9. Layout
---------

pa_core is drawn by one Magic Tcl script (layout/pa_core.tcl) with the
kit's device procedures. It measures 101,450 um2, passes DRC with zero
errors in the kit's KLayout deck, matches its schematic in LVS, and is
extracted with capacitance only (`signoff run signoff/pa_core.toml`,
fresh-clone CI run of commit 9a90e4b). The sg13_lv fingers sit beside the
sg13_hv instances on a wide mid-node strap, the switch gate is strapped
from both ends, the divider is a row of equal rppd units with dummies at
both ends, and the decoupling array sits beside the sg13_hv devices.
