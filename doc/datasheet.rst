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

The final driver, the switch pair, the cascode divider, the cascode
decoupling and the vdd_drv decoupling form the drawn core, pa_core.
Every transistor figure below comes from the whole IP with the extracted
core beside the schematic buffer, predriver and network, with each
supply fed through the chip's routing (section 2), unless a figure says
otherwise.

powtank has no logic. en and pd are plain transistor gates, so there is
no logic testbench, no Icarus reset test and no OpenROAD flow.

The IP is not released. One row of the specification, overall
efficiency, misses at three of the five corners (met at tt and ff_cold), and the
project's own rows on the sg13_lv first-pulse peak and the switch-gate
rise and fall miss; all stand on the project's pending list, and the
project's three rows are granted out of reach with their records. The
locked overall-efficiency row is granted out of reach too, but signoff
cannot read its records (section 3). Drain efficiency misses at one
crossing of the ranges (section 11), and the power control, pa_supply
and powtank_pc, is not built yet. The release runs were last made on
commit 0b21185, before the predriver change of doc/failures.rst, note
34, and the network change of note 35: `signoff run signoff/pa_core.toml --release` ended in SIGNOFF PASS and `signoff run
signoff/powtank.toml --release` in SIGNOFF FAIL: the only failed item
not marked as one that may stand was the overall-efficiency row, whose
records signoff cannot read, and the three own rows granted out of
reach were printed as unmet and recorded
(doc/runs.rst, section 2).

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

Every supply pin is fed from the chip's rail through its routing,
taken as 1 nH in series with 0.1 ohm per pin, and the IP carries its own
decoupling. The drawn core holds 93 pF of cap_cmim between vdd_drv and
vss beside the final driver, so that the driver's edge current closes
inside the core. The network holds 169 pF between vdd_pa and vss at the
top of L1, and a further 101 pF in series with a 2.5 ohm rppd that damps
the resonance of the routing with that bank near 400 MHz. vdd25 draws
only the divider's current and has no added decoupling. Every figure of
this datasheet is taken at the pins behind that routing, and the supply
powers are taken at the pins.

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
cascode gate settles within 696 ns of the release at the slowest corner.

A packet starts through a soft start. en reaches the gating stage of the predriver
through an RC of about 43 kohm and a cap_cmim (en_slow), which opens a
weak gating path first, so the switch-gate pulses grow over several
carrier periods before the full-strength path is switched in, at ff_cold
and tt (section 7). The rules below keep every packet on that start and
keep the switch within its stress rows. At the fast corners, a carrier
that appears under a settled en, stops or pauses while en is high, or
stops too soon after en falls fails the sg13_hv stress row.

- The carrier runs before en rises and before pd is released.
- The carrier does not stop or pause while en is high. en high without
  a carrier is a static state only, in which the switch gate stays low
  (at most 5.7e-06 V, idle bench).
- After en falls the carrier runs on for the delay to the last
  switch-gate pulse plus 1.4 ns, because the switch gate stays high
  for about 1.4 ns after the carrier ends. That delay is at
  most 0.359 ns at the slowest crossing of the ranges (ss_bcs_hot: slow transistors, bcs passives, 85 C, 1.08 V,
  ``make crossings``), and en_slow is emptied as en falls, so a packet
  that follows any en gap starts from the bottom of the ramp.
- pd may be released with en high and the carrier on. The predriver
  takes pd's rise at once and its fall through an RC of about 9 ns,
  which holds en_slow low until it has let go, so the stage runs the
  same ramp once the buffer has settled (release bench). pd may also be
  asserted in the middle of a packet: the pulses stop at once, and when
  pd falls again, however soon, the stage restarts through the same
  ramp. A pd pulse shorter than about 0.15 ns does not stop the stage
  (release bench, section 7).
- While pd and en are both high, en draws about 30 uA (vdd_drv across
  the 43 kohm rppd of the RC) into the clamp that holds en_slow low.

3. Electrical characteristics
-----------------------------

The table gives every row of the specification at the five locked
corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-20 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), with vdd25 at
2.5, 2.4, 2.4, 2.6 and 2.6 V. The transistor and model figures come from
the fresh-clone CI run of commit 9cb6b9d (`signoff run
signoff/powtank.toml`, 2026-12-25, extracted core), with every supply fed through
the routing of section 2. Rows that miss their limit stand on the
project's pending list.

The switching passes of the pa, settled and release benches run at a reltol of
1e-4 with a truncation-error factor (trtol) of 14 and a 3 ps step cap.
Against ngspice's factor of 7 and a 1 ps cap they read the stress peaks
0.4 to 2.9 mV low at ff_cold, and output power within 0.006 dB (hand
runs of the pa decks that signoff writes, extracted core, on the
previous design; doc/failures.rst, note 27).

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
     - 10.51
     - 
     - dBm
     - extracted
   * - Output power, every corner
     - at least 8
     - 8.30 (ss_hot)
     - 10.51
     - 11.54 (ff_cold)
     - dBm
     - extracted
   * - Drain efficiency at the port, rails settled
     - at least 30
     - 30.85 (ss_hot)
     - 34.94
     - 35.58 (ff_cold)
     - %
     - extracted
   * - Drain efficiency at the port, pa bench window
     - at least 30
     - 32.31 (ss_hot)
     - 35.26
     - 35.32 (ff_cold)
     - %
     - extracted
   * - Drain efficiency over 10 mismatch samples, tt
     - at least 30
     - 35.17
     - 
     - 35.36
     - %
     - extracted
   * - Overall efficiency
     - at least 22
     - 19.8 (ss_hot), missed
     - 22.8
     - 22.8 (ff_cold)
     - %
     - extracted
   * - Total DC power, typical
     - at most 60
     - 
     - 49.3
     - 
     - mW
     - extracted
   * - Second harmonic at the port
     - at most -25
     - -42.6 (tt)
     - -42.6
     - -33.9 (ff_cold)
     - dBc
     - extracted
   * - Peak VDS, sg13_lv, fast corners, from t = 0
     - at most 1.5
     - 1.396
     - 
     - 1.426 (ff_cold, vdd25 2.4 V)
     - V
     - extracted
   * - Peak VDS, sg13_hv, fast corners, from t = 0
     - at most 3.6
     - 2.544
     - 
     - 2.925 (ff_cold, vdd25 2.4 V)
     - V
     - extracted
   * - Start-up settling after pd release
     - at most 1000
     - 454 (ff_cold)
     - 571
     - 696 (ss_hot)
     - ns
     - extracted
   * - Buffer loop phase margin
     - at least 45
     - 77.0 (ff_cold)
     - 80.7
     - 82.7 (ss_hot)
     - deg
     - extracted
   * - Model output power against the transistors
     - at most 1
     - 0.22
     - 0.22
     - 0.33
     - dB
     - model and extracted
   * - Output-power spread on the model, five corners
     - at most 4
     - 
     - 2.72
     - 
     - dB
     - model
   * - Drain efficiency at typical, stretch
     - at least 50
     - 
     - 35.3, missed
     - 
     - %
     - extracted
   * - Output power at typical, stretch
     - at least 12
     - 
     - 10.51, missed
     - 
     - dBm
     - extracted

The locked overall-efficiency row is granted out of reach with the
three attempts of doc/failures.rst, note 29, written as text. signoff
reads each out_of_reach entry as the path of a record file, so it
reports that row as one that it cannot judge ("there is no file ..."),
and the row cannot stand at a release; its pending reason starts with
'tool:'. At ss_hot 22 % would need about 39 % drain efficiency at this
drive, against 30.85 % with the rails settled.

The settled bench gives the drain efficiency of the stage itself. It
starts the cascode gate at its switching level, as the pa bench does,
and measures 20 periods from 100 periods after the first switch-gate
pulse, when the routing has handed the stage's current step over to
the rail. The pa bench measures periods 28 to 37 after en rises, and at
ss_hot, where the first pulse comes in period 20, its window still sees
the vdd_pa bank supplying part of the stage's current, so it reads 1.46
points high there. The project's own row drain_eff_settled holds the
settled figure to 30 % at every corner, with 0.85 points of margin at
ss_hot.

The project adds rows of its own, which hold the packet start, the bias,
the switch gate and the ripple on the supply pins (same CI run,
extracted core). The rows on the switch-gate rise and fall and on the
sg13_lv first-pulse excess are granted out of reach in
signoff/powtank.toml, each with three records under doc/attempts/.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
   * - First-pulse sg13_hv peak over the steady one, ff_cold
     - at most 0.2
     - 0.079
     - 
     - 0.080
     - V
   * - First-pulse sg13_lv peak over the steady one, ff_cold
     - at most 0.03
     - 0.023
     - 
     - 0.149 (vdd25 2.4 V), missed
     - V
   * - Peak VDS, sg13_lv, across a packet's start and end, fast corners
     - at most 1.5
     - 1.398
     - 
     - 1.426
     - V
   * - Peak VDS, sg13_hv, across a packet's start and end, fast corners
     - at most 3.6
     - 2.560
     - 
     - 2.955
     - V
   * - Switch gate with en high and no carrier
     - at most 0.1
     - 1.7e-09
     - 7.1e-08
     - 5.7e-06
     - V
   * - Longest stay of the switch gate between 0.3 and 0.8 V from en rising
     - at most 205
     - 11.5
     - 17.8
     - 30.8
     - ps
   * - Switch-gate duty
     - 45 to 55
     - 48.7
     - 51.3
     - 51.6
     - %
   * - Cascode gate average less the divider level
     - -5 to 5
     - -1.24
     - -0.76
     - -0.54
     - mV
   * - Cascode gate, peak to peak while switching
     - at most 50
     - 26.9
     - 36.2
     - 47.4 (ff_cold)
     - mV
   * - Cascode gate drift over the measured cycles
     - -10 to 10
     - -0.020
     - 0.016
     - 0.025
     - mV
   * - Buffer input drift over the measured cycles
     - -10 to 10
     - -0.083
     - 0.242
     - 0.304
     - mV
   * - vdd_pa ripple at the pin while switching, peak to peak
     - at most 60
     - 36.0
     - 36.0
     - 47.1 (ff_cold)
     - mV
   * - vdd_drv ripple at the pin while switching, peak to peak
     - at most 60
     - 40.7
     - 44.3
     - 51.0 (ff_cold)
     - mV
   * - Switch-gate rise, 10 to 90 %
     - at most 30
     - 31.5 (ff_cold), missed
     - 44.4, missed
     - 63.3 (ss_hot), missed
     - ps
   * - Switch-gate fall, 90 to 10 %
     - at most 30
     - 26.4 (ff_cold)
     - 36.7, missed
     - 56.7 (ss_hot), missed
     - ps

The main figures at each corner are below (same CI run, extracted core).
The drain efficiency is given in the pa bench's window and with the
rails settled (settled bench). vdd_drv feeds the buffer, the predriver at
half its first-cut widths and the final driver.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power, dBm
     - Drain eff., pa bench / settled, %
     - Overall eff., %
     - DC power, mW
     - vdd_drv, mW
     - H2, dBc
     - Model output power, dBm
   * - tt
     - 10.51
     - 35.3 / 34.9
     - 22.8
     - 49.3
     - 16.6
     - -42.6
     - 10.30
   * - ss_hot
     - 8.30
     - 32.3 / 30.9
     - 19.8
     - 34.2
     - 12.6
     - -36.6
     - 8.52
   * - ss_cold
     - 8.87
     - 33.9 / 35.0
     - 21.3
     - 36.2
     - 12.8
     - -36.3
     - 9.16
   * - ff_cold
     - 11.54
     - 35.3 / 35.6
     - 22.8
     - 62.5
     - 21.2
     - -33.9
     - 11.24
   * - ff_hot
     - 11.15
     - 33.1 / 32.9
     - 21.2
     - 61.5
     - 21.3
     - -34.2
     - 10.82

The model bench was also run along the supply and the temperature at tt
(`make plots`, 2026-12-25, on the design of commit 9cb6b9d, record
doc/model_sweep.csv). Over those 13 runs the model's output power lies
from 8.52 to 11.30 dBm, a spread of 2.78 dB over corners, supplies and
temperatures against the 4 dB of the specification, and it agrees with
the transistors within 0.33 dB (ff_hot).

.. figure:: model_curves.png
   :width: 80%

   Output power and drain efficiency against supply and temperature: the
   model's curves and the transistor figures of the same model bench runs
   (`make plots`, record doc/model_sweep.csv).

4. Design point and network
---------------------------

The switch, the cascode tap, the network and the final driver's scale
come from the transistor search of the stage (`make search`,
doc/search.csv, 146 points of seven runs each, 2026-12-24). Each point
is the whole IP on schematics, with the trimmed predriver, the final
driver scaled within 0.6 to 1.2 (the search ran 0.9 to 1.2), the matched switch with its strap loads
scaled to the point and the soft-started packet, at the five corners and
at ff_cold and ff_hot with vdd25 at 2.4 V for the stress peaks. The
search keeps the point of best worst-corner drain efficiency that holds
at least 30.5 % there, 10.3 dBm at tt, 8.3 dBm at ss_hot, both stress
rows from the first pulse on and the total DC power row, and among the
points within 0.3 points of the best it takes the one of best
worst-corner overall efficiency. It chose 30.53 % and 19.43 % (both at
ss_hot, schematic), at the final driver's size of the previous design,
against 30.79 % and 18.84 % at the best drain efficiency with the driver
at 1.2. The search ran on the switch netlist as drawn before the redraw
for this point (252 sg13_hv fingers of 4.91 um and that extraction's
strap loads, each scaled to the point). Its start point, run again on
the redrawn switch netlist, reads 0.11 to 0.34 points less drain
efficiency and 0.02 to 0.03 dB less output power at the five corners
(`python3 -m powtank.search --runs 1`, 2026-12-24), and the point was
not searched again; the extracted core is the reference for every row
(section 3). The devices and values are given below (schematic, which
matches the drawn core device for device).

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - Switch, sg13_lv
     - 600 um, l 0.13 um
     - 120 instances of 5 um, one per drawn finger
   * - Switch, sg13_hv
     - 1116 um, l 0.45 um
     - 252 instances of 4.43 um, one per drawn finger, so that the
       model's gate resistance per instance adds up as drawn
   * - Switch straps
     - 8 capacitances, 30 to 409 fF
     - taken from the extraction, ignored by LVS
   * - Predriver, gating NAND
     - 36 / 12 um (p / n), full en device 36 um
     - half the first-cut widths
   * - Predriver, NOR, correcting stage and output
     - NOR 24 / 6 um, correcting stage 40 / 22 um, output 76 / 32 um
       (p / n)
     - half the first-cut widths, the correcting pull-up at 40 um for a
       50 % duty (doc/failures.rst, note 26)
   * - Soft start
     - rppd 0.5 x 82 um (about 43 kohm), cap_cmim 7 um to ground and
       5.3 um from en; weak gating device 16 um
     - en_slow regenerated by an inverter tripping at about 0.67 vdd_drv
   * - pd hold (pd_slow)
     - rppd 0.5 x 48 um (about 25 kohm), cap_cmim 11.5 um; pMOS 8 um
       from vdd_drv, gated by pd inverted
     - rises within about 0.2 ns of pd and falls in about 9 ns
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
   * - Drain shunt
     - none
     - the drawn drain's own wiring, 350 fF in the extraction, is all
       the shunt that the point needs
   * - L2, series
     - 14.02 nH
     - Q 10, loaded Q 5 against R_L
   * - C2, series
     - 336 fF
     - cap_cmim 14.92 um, takes the match's series arm (17.4 ohm) and
       leaves X of +4 ohm
   * - Lt, trap
     - 2.694 nH
     - Q 10
   * - Ct, trap
     - 395 fF
     - cap_cmim 16.17 um

The network is designed for a load resistance R_L of 43 ohm and a branch
reactance of +4 ohm. The search chose -6 ohm; X was then raised by a
larger C2 for the crossings of the ranges, in hand runs on the extracted
core at the locked corners and at both crossings (section 11;
doc/failures.rst, note 33), and the search was not run again. The trap
at the port is the shunt arm of the match from 50 to 43 ohm. The
match's series arm lies in series with L2, so C2 takes its reactance
and the match has no inductor of its own (doc/failures.rst, note 35).
The search and the network attempts of note 33 ran with the arm in an
inductor of its own (1.132 nH). With the series loss of L2, the model sees 64.1 + 4.0j ohm at the drain
at tt. The model puts Rs at 3.2 ohm at the drain current and the drain
capacitance at 3720 fF below the cascode's knee (1.27 V) and 754 fF
above it (model bench at tt, extracted core, CI run of commit 9cb6b9d).

5. Loss split
-------------

The rail powers come from the pa bench at tt, and the split of the
stage's own power from the model at tt (model bench at tt), both from
the CI run of commit 9cb6b9d, extracted core. The model draws 37.2 mW from
vdd_pa where the transistors draw 31.9 mW, so its split is a guide to
where the power goes rather than a measure.

.. list-table::
   :header-rows: 1

   * - Part
     - Power, mW
     - Source
   * - vdd_pa, stage
     - 31.9
     - extracted
   * - vdd_drv, buffer, predriver and driver
     - 16.6
     - extracted
   * - vdd25, divider
     - 0.75
     - extracted
   * - Port
     - 11.3
     - extracted
   * - Switch (conduction and the drain left charged at turn-on)
     - 14.3
     - model
   * - L1 series loss
     - 6.6
     - model
   * - L2 series loss
     - 5.5
     - model
   * - Trap inductor
     - 0.14
     - model
   * - Port
     - 10.7
     - model

The drive chain takes a third of the DC power at tt, so overall
efficiency misses its row where drain efficiency holds
(doc/failures.rst, note 29). The model reads drain efficiency 5 to 7
points low (28.8 % against 35.3 % at tt). Its drain is 1.25 V at
turn-on where the transistor drain is 0.90 to 1.01 V, because it holds the mid
node behind the sg13_hv channel without the coupling of the drawn
drain-to-mid wiring (0.16 pF) and switches at an ideal edge. The output
power still agrees within 1 dB, the row that the model is held to
(section 3).

6. Device stress
----------------

Device stress is judged at 1.32 V at ff_cold and ff_hot, each with vdd25
at 2.4 and 2.6 V. The pa bench measures from t = 0, so the first pulses
after en rises count, and prints the steady peaks over its measured
window beside them. The release bench measures across a pd release with
en high, an en gap with the carrier on, a packet whose carrier stops at
the last-pulse delay after en falls, and a 5 ns pd pulse in the middle
of a packet, released with en high and the carrier on (CI run of commit
9cb6b9d, extracted core, with the routing of section 2).

.. list-table::
   :header-rows: 1

   * - Case
     - sg13_lv, V
     - sg13_hv, V
   * - pa bench from t = 0, ff_cold, vdd25 2.4 V
     - 1.426
     - 2.925
   * - same, steady
     - 1.277
     - 2.845
   * - pa bench from t = 0, ff_cold, vdd25 2.6 V
     - 1.423
     - 2.723
   * - same, steady
     - 1.400
     - 2.645
   * - pa bench from t = 0, ff_hot, vdd25 2.4 V
     - 1.403
     - 2.732
   * - pa bench from t = 0, ff_hot, vdd25 2.6 V
     - 1.396
     - 2.544
   * - release bench, ff_cold, vdd25 2.4 V
     - 1.426
     - 2.955
   * - release bench, ff_cold, vdd25 2.6 V
     - 1.425
     - 2.758
   * - release bench, ff_hot, vdd25 2.4 V
     - 1.401
     - 2.746
   * - release bench, ff_hot, vdd25 2.6 V
     - 1.398
     - 2.560
   * - Limit
     - 1.5
     - 3.6

Without a drain shunt, with R_L at 43 ohm and X at +4 ohm the drain
swings to 4.1 V at ff_cold, so the sg13_hv device sees up to 2.93 V in
the pa bench, with 0.67 V of margin. The lower vdd25 gives the larger
sg13_hv peak, because the mid node sits lower. The soft start keeps the
first pulses within 0.080 V of the steady peak on the sg13_hv device at
ff_cold; the largest peak of the run comes after the ramp, when the
routing's ring lifts vdd_pa (section 9). The sg13_lv peak from t = 0 is
set by the idle mid node, which sits at vdd_pa, and by the first gate
edge that lifts it (doc/failures.rst, note 22), so it stays 0.149 V over
the steady peak with vdd25 at 2.4 V, against the project's 0.03 V row,
while the peak itself stays under its 1.5 V row. The release bench
reads up to 2.96 V on the sg13_hv device and 4.23 V on the drain at
ff_cold with vdd25 at 2.4 V, in the restart after the pd pulse, 0.11 V
over the pa bench's steady peak.
At the crossings of the ranges the peaks stay at or under 1.441 V and
3.182 V, at ss_cold_1v32 (section 11).

7. Packet start
---------------

en reaches the predriver's gating stage through an rppd and cap_cmim RC
(en_slow). A weak gating device (16 um) in parallel with the
full-strength one (36 um) opens as en_slow rises, and at ff_cold and tt
the switch-gate pulses grow from short ones to full width over several
carrier periods; at ss_hot the first pulse, in period 20 after en
rises, already has 50 % duty (below).
en_slow, regenerated by two inverters that trip at about 0.67 vdd_drv,
then switches in the full-strength device, so the ramp has a defined
end. A cap_cmim from en to en_slow lifts en_slow at once to the foot of
the ramp. pd lifts pd_slow at once through a pMOS, pd_slow falls through
its RC, and it holds en_slow low through a small nMOS, so a pd release
with en high runs the same ramp after a pd pulse of any length. A second
nMOS, gated by en inverted, empties en_slow as en falls, so that every
packet starts from the bottom of the ramp.

Over the first 36 periods after en rises (doc/packet_start.png, and the
pa decks of the CI run of commit 9cb6b9d rerun with every saved vector
written out), the soft start ramps at ff_cold: the first switch-gate
pulse comes in period 7 at a quarter of the period, the pulses pass
45 % in period 11 and settle near 51 % by period 16. The drain peaks at
3.82 V in period 8; the stage's current step then rings the routing
with the decoupling, vdd_pa rises to 1.357 V, and the drain reaches
4.13 V in period 21, against at most 4.04 V in the measured window. The
mid node, which idles at vdd_pa (1.32 V), is lifted to 1.42 V by the
first gate edge and settles at 1.40 V peak. At tt the first pulse comes
in period 11, and vdd_pa sags to 1.161 V over periods 13 and 14 before
it rings back to 1.222 V. At ss_hot there is no ramp: the first pulse,
in period 20, already has 50 % duty and puts 3.41 V on the drain
against 3.01 V with the rails settled (the stress rows are judged at the
fast corners only). In steady state at ff_cold the drain is still at
1.55 to 1.86 V and falling at 37 to 39 V/ns when the gate turns on, and
the cascode gate moves 47 mV around 2.079 V.

.. figure:: packet_start.png
   :width: 80%

   The first 30 carrier periods after en rises at ff_cold and ss_hot:
   drain, mid node and switch gate (pa bench, extracted core,
   `make plots`).

The release bench gives the delay from en's falling edge to the last
switch-gate pulse: 0.146 ns at ff_cold and 0.158 ns at ff_hot (CI run of commit 9cb6b9d, extracted core; the release bench runs at the fast corners only). The slowest crossing of the ranges
gives 0.359 ns (ss_bcs_hot: slow transistors, bcs passives, 85 C, 1.08 V, `make crossings`), which sets the
rule of section 2 that the carrier runs on for that delay plus 1.4 ns.
pd asserted in the middle of a packet stops the pulses at once: the
last pulse starts 0.13 to 0.14 ns before pd rises. When pd falls 5 ns
later, with en high and the carrier on, the switch gate stays low while
pd_slow falls and the stage restarts through the ramp: at ff_cold with
vdd25 at 2.4 V the first pulse comes 8.9 ns after pd falls at 10 % of
the period, the next at 27 and 34 %, the drain peaks climb from 3.32 to
4.07 V over the next five periods, and the highest, 4.23 V (2.954 V
across the sg13_hv device, 2.955 V in the CI run of commit 9cb6b9d),
comes 14 periods after the first pulse. The
cascode gate holds 1.921 V while the stage is stopped and moves between
1.888 and 1.932 V once it switches. At tt the first pulse comes 11.0 ns after
pd falls. pd pulses of 0.15 to 20 ns restart the same way, 7.6 to 9.3
ns after pd falls, with at most 2.972 V across the sg13_hv device; a
0.1 ns pulse does not stop the stage (doc/failures.rst, note 34; hand
runs of the release bench's assert case on the design of commit
eca078b, before C2 took the match's series arm, extracted core,
2026-12-25).
No switch-gate pulse stays between 0.3 and
0.8 V for longer than 30.8 ps in the pa bench's ramp
(ss_hot), against half a carrier period (205 ps).

8. Start-up
-----------

The start-up bench ramps the supplies with pd high, releases pd at the
end of the ramp with en low, and also brings vdd25 up last. The settling
row takes the later of the cascode gate and the buffer input to settle.
The cascode gate sets it at every corner, at 454 to
696 ns, and the buffer settles within
65 ns with the carrier on (CI run of commit 9cb6b9d,
extracted core, with the routing of section 2). During the ramp
the switch gate stays under 0.21 V and the sg13_hv device sees at
most 1.25 V with vdd25 last.

9. Waveforms
------------

The waveforms of the pa bench with the extracted core and the routing
of section 2 were read over the ten measured carrier periods and over
the first 36 after en rises, and those of the settled bench at tt and
ss_hot over its 20 measured periods (`make plots`, 2026-12-25, and the decks of
the CI run of commit 9cb6b9d rerun by ngspice with every saved vector
written out). At tt the switch gate is high for 51.4 % of the period,
with edges of 44 and 37 ps, and reaches 1.26 V before its fall and
-51 mV before its rise. When the switch opens the drain rises to a 3.44
to 3.60 V peak about 116 ps after the gate falls, and it is still at
0.90 to 1.01 V and falling at 8 to 13 V/ns when the gate crosses half
its rail on the way up, so the stage switches hard: this is the best
periodic point of the search, not a class-E point, which the cascode
cannot reach at this power. The mid node peaks at 1.23 V while the
switch is off and is at 1.10 to 1.13 V at turn-on. The cascode gate
moves 36 mV peak to peak around 2.000 V, 13 mV under its level before
the first pulse. At the pins vdd_pa moves 36 mV and vdd_drv 44 mV peak
to peak, and vdd25 1 mV. The vdd_pa bank is damped by its rppd branch,
but the vdd_drv bank in the core has none, and its ring with the
routing, at about 490 MHz, is still alive through the measured window:
the gate's high level moves between 1.19 and 1.26 V and the drain peak
between 3.44 and 3.65 V over the first 36 periods, an amplitude
modulation that would put sidebands about 490 MHz from the carrier while
the ring lasts; no spectrum was taken. Every row of the pa bench is
judged with that ring in place. The settled bench at tt finds the ring
gone 100 periods after the first pulse: every gate pulse reaches
1.248 V, every drain peak is 3.54 V, the drain is at 0.95 V at turn-on,
falling at 10 V/ns, and vdd_pa and vdd_drv carry 30 and 19 mV peak to
peak.

At ss_hot, the corner of least drain efficiency and output power, the
settled window is exactly periodic. Every gate pulse reaches 1.129 V
and -59 mV with 49.8 % duty, and every drain peak is 3.01 V, 103 ps
after the gate falls. The drain is at 0.71 V at turn-on, falling at
only 0.8 V/ns, close to a zero-slope turn-on. The mid node is then at
0.86 V, above the drain, so the sg13_hv device conducts from the mid
node back into the drain just before the sg13_lv device turns on. The
cascode gate moves 26 mV around 1.920 V, and the pins 22 mV (vdd_pa)
and 11 mV (vdd_drv), against 45 and 41 mV in the pa bench's window.
There the vdd_pa pin current still rings with the routing, between 13
and 30 mA from one period to the next over periods 22 to 39, and the pa
bench's ten periods average 19.41 mA against 20.73 mA settled, so that
bench reads the drain efficiency 1.46 points high at ss_hot (section 3).

.. figure:: waves_tt.png
   :width: 80%

   pa bench at tt, extracted core (`make plots`).

.. figure:: waves_ss_hot.png
   :width: 80%

   pa bench at ss_hot, extracted core (`make plots`).

10. Layout
----------

pa_core is drawn by one Magic Tcl script (layout/pa_core.tcl) with the
kit's device procedures. It measures 857.12 x 195.76 um (167,790 um2),
passes DRC with zero errors in the kit's KLayout deck, matches its
schematic in LVS, and is extracted with capacitance only (`signoff run
signoff/pa_core.toml`, CI run of commit 9cb6b9d). The sg13_lv fingers sit beside
the sg13_hv instances on a wide mid-node strap, the switch gate is
strapped from both ends, the divider is a row of equal rppd units with
dummies at both ends, and the cascode decoupling array sits beside the
sg13_hv devices. The vdd_drv decoupling is one row of eleven 75 um
cap_cmim units (93 pF) under the whole core, with their bottom plates
straight up into the final driver's vdd_drv strap and their top plates
joined in metal 6 and taken up the left side to vss, so that the
driver's edge current closes inside the core. Its drain wiring is
350 fF (163 fF to the mid node, 94 fF to vss and 94 fF to the cascode
gate), which pa_switch carries as strap loads, and the core bench gives
8.38 dBm at ss_hot, 10.54 dBm at tt and 11.56 dBm at ff_cold (same CI
run). The planted cut of the mid-node strap fails LVS
in the same run.

11. Crossings of the ranges
---------------------------

Outside CI the pa, settled, release, idle, stability and start-up
benches were run at four crossings of the specification's ranges (`make
crossings`, 2026-12-25, on the design of section 3, extracted core,
with the routing of section 2, doc/crossings.csv; the settled bench's
runs were made by a second call with ``--benches settled`` and tabulated
with the rest by ``--tabulate``). Each takes the tt deck that signoff
writes and changes only its model corners, temperature and rails. The
table gives the main figures, with those that miss a row in bold; the
rows bind at the locked corners, and the misses stand on the project's
pending list as crossing cases.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output power, dBm
     - Drain eff., pa bench / settled, %
     - Overall eff., %
     - Peak VDS lv / hv, V
     - Packet peak lv / hv, V
     - Gate rise / fall, ps
     - Last pulse after en falls, ns
     - Settling, ns
   * - ss_cold_1v32: ss, wcs, -20 C, 1.32 and 2.6 V
     - 11.46
     - 36.56 / 37.05
     - 24.0
     - 1.438 / 3.152
     - 1.441 / 3.182
     - **39.9** / **34.5**
     - 0.231
     - 683
   * - ff_hot_1v08: ff, bcs, 85 C, 1.08 and 2.4 V
     - 8.99
     - **29.28** / **29.99**
     - **19.1**
     - 1.203 / 1.844
     - 1.199 / 1.888
     - **44.9** / **40.1**
     - 0.216
     - 466
   * - ff_wcs_cold: ff, wcs, -20 C, 1.32 and 2.6 V
     - 11.58
     - 36.41 / 36.29
     - 23.6
     - 1.424 / 2.989
     - 1.425 / 3.021
     - **31.1** / 26.8
     - 0.158
     - 684
   * - ss_bcs_hot: ss, bcs, 85 C, 1.08 and 2.4 V
     - 8.33
     - 30.49 / 31.64
     - **19.0**
     - 1.170 / 2.272
     - 1.172 / 2.190
     - **62.3** / **55.4**
     - 0.359
     - 463

Every block keeps working at the crossings. One row misses there that
holds at the locked corners: drain efficiency at ff_hot_1v08, with fast
transistors, bcs passives, 85 C and both rails low, 29.28 % in the pa
bench's window and 29.99 % with the rails settled. ss_bcs_hot, which
missed with the match's own inductor, now gives 30.49 and 31.64 %
(doc/failures.rst, note 35). Both crossings hold the bcs passives at
1.08 V: cap_cmim is 10 % under its typical value there, so C2, which
carries about 194 ohm of reactance at f0, moves the branch reactance by
about -20 ohm, while the wcs passives of ss_hot move it by about +16 ohm
(model bench at ff_cold and ss_hot, section 3). Three recorded attempts on the
network with the match's own inductor (X, R_L with X, L1;
doc/failures.rst, note 33) found no network that holds ss_hot and meets
30 % at ff_hot_1v08, and the design took X of +4 ohm, which meets the
8 dBm floor at ss_bcs_hot. The stress peaks stay under 1.5 V and 3.6 V
at every crossing, highest at ss_cold_1v32, where the drain swings to
4.46 V in the release bench. At ss_bcs_hot, as at ss_hot, the packet
starts without a ramp and its first pulses put 0.45 V more on the
sg13_hv device than in steady state. vdd_drv carries 57 mV peak to peak
at ff_wcs_cold, the most of any run, against the project's 60 mV row.
The slowest last pulse after en falls is 0.359 ns, at ss_bcs_hot, and
the buffer loop keeps 79.1 to 81.9 degrees of phase margin.
