.. ------------------------------------------------------------------
..  failures.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------

powtank design failures
=======================

Each note gives a failure met while the first cut was designed, its cause
and its fix. Figures come from the schematic unless a note says otherwise,
and name the run that made them.

1. Cascode mid node followed the drain
--------------------------------------

The first pa_switch drew the sg13_hv device as one 320-finger instance.
The mid node then followed the drain up to 2.54 V (class-E check with an
ideal gate drive, tt). The kit's sg13_hv_nmos model carries a fixed gate
resistance of 35 ohm per instance, whatever its finger count, so 35 ohm
sat in series with 2.7 pF of gate and the drain edge lifted the gate
through Cgd. The device is now 16 arrays (m=16, 2.2 ohm in all), as the
layout will draw it. The mid node fell to 1.29 V, and the output rose
from 6.5 to 9.1 dBm in the same check. The layout must keep 16 separate
devices, or the gate resistance returns.

2. Switch drain capacitance twice the budget
--------------------------------------------

The first-cut budget expected Cds of 0.8 to 1.0 pF at 550 um (sg13_lv) under 1600 um
(sg13_hv). The charge average from 0 V to the peak is 1.93 pF there
(ngspice operating points of pa_switch with pa_cascode_bias, tt), because
the sg13_hv channel charge leaves through the drain below the turn-off
step. The sizing takes the simulated value, so it chose a smaller switch.

3. Buffer and driver first cuts
-------------------------------

Single-finger wide devices were slow (150 ps edges at a fan-out of 3), so
the cells use fingers of 2 um (nMOS) and 4 um (pMOS). A taper of 3 back
from the switch gate left the buffer and predriver short of the rails
(switch gate peak 0.98 V, duty 28 %), so the front end was enlarged to a
fan-out of 1.5 to 2.5. A first NAND skew by a stronger nMOS lowered its
trip point below the buffer's rest level, the wrong way, so the skew is now
a larger pMOS. A skew of 0.1 to 0.2 V by ratio alone cost 7 to 14 % of
duty cycle and stopped the chain at ss_hot, so the ratio is 3, with a
strong NOR pull-up and first-driver nMOS to win the duty cycle back.
Equal en, pd and signal devices doubled the signal load at the ss corners,
so the static devices are the larger ones.

4. Buffer loop could not be cut from a deck
-------------------------------------------

The Rf loop closes inside pa_buffer, so a deck that instantiates only the
cell cannot insert a series break. A first estimate from forward and
feedback gains read 17 dB of loop gain at DC instead of 24 dB. The
stability bench now takes the return ratio of the inverter from the
two-port impedance matrix of the inverter's input and output, measured
with two injections that carry no DC. It agrees with a cut copy of the
buffer exactly at DC and within 2 to 4 degrees at the crossover.

5. Charge-average Cds gave the wrong waveform
---------------------------------------------

The first sizing took the switch as one linear capacitance equal to its
charge average and chose 300 um (sg13_lv) under 873 um (sg13_hv), with a
predicted 12.6 mW and 32.5 % drain efficiency at the port. The same
switch and network in a transistor transient with an ideal gate drive
gave 8.7 mW, 20.4 % and a drain peak of 4.6 V against 3.5 V (tt). Below
a knee near 1.29 V the sg13_hv device still conducts, and the drain sees
its gate-channel capacitance to the decoupled cascode gate (about 4 pF at
500 um), while above the knee it sees about 0.7 pF. The off-state pulse
therefore rang on the small capacitance alone, and the drain then dwelt
near 0.5 V in the large one. A larger linear shunt made both the model
and the transistors worse. The solver now takes the charge below the
knee behind the sg13_hv channel, with that channel's conductance in bands
from a DC sweep, and Rs at the real drain current. Its port power agrees
with the transistor check within 0.32 dB at 500, 600 and 700 um.

6. No exact class-E point at the design power
---------------------------------------------

With the cascode's drain law, no width below 900 um has a point with
zero drain voltage and zero slope at turn-on that delivers 12.6 mW at the
port, and 200 to 400 um cannot deliver the power at all. The sizing takes
the nearest point, the least drain voltage at turn-on with the slope and
power conditions held, and says so in its table. At the chosen 500 um the
drain turns on at 0.41 V. The sizing now refuses that case by default and
takes, by name, the periodic point with the highest drain efficiency at
the power. At 500 um (ratio 2.9) this is 26.5 % against 18.2 % for the
point of least turn-on voltage (``make size``, sizing model).

7. Drain efficiency, DC power and stress far from the budget
------------------------------------------------------------

The first-cut budget was 40 % drain efficiency and 42 mW of DC power. The whole
IP at 500 um gives 18.3 % and 79.2 mW at tt, and 10.6 % with 6.5 dBm at
ss_hot (signoff run of 2026-12-23, schematic). The loss split of the
sizing puts 48 % of the stage's DC power in the switch, most of it in the
sg13_hv channel while the charge below the knee flows through it, and the
Q = 10 inductors take another 32 %, of which L2 alone takes one third of
the branch power at a loaded Q of 5. The drain peak at 1.32 V and -20 C
puts 4.29 V across the sg13_hv device. The attempts recorded for the
drain efficiency row are these:

* the charge-average sizing at 300 um, 20.4 % at tt (whole IP,
  ``signoff sim`` of the pa bench);
* the cascode drain law at 500 um, 18.3 % at tt and 10.6 % at ss_hot
  (signoff run of 2026-12-23);
* about 420 transistor transients of switch, bias and network with an
  ideal gate drive over switch scale, sg13_hv to sg13_lv ratio, L1, R_L,
  X and the shunt, which reached at most 30.8 % at tt, off the class-E
  conditions.

The rows stand on the pending list with these figures.

8. Driver edges and power over their budget
-------------------------------------------

The final driver was budgeted for edges under 30 ps into about 1.5 pF
and 10 mW for the buffer and drivers together. Into the first 550 um
switch its edges were 31 to 32 ps at tt and 44 to 46 ps at ss_hot, and
into 1.5 pF of cap_cmim 38 to 44 ps at tt (block runs of the chain). The
whole IP with the 500 um switch draws 12.0 mW from vdd_drv at tt
(signoff run of 2026-12-23, schematic). The last stage has a taper near
1 rather than 3, because a weaker front end left the buffer and
predriver short of the rails (note 3). A smaller final stage gave
10.3 mW with 37 to 38 ps edges at tt and 53 ps at ss_hot. The larger one
was kept, because the slow corners already miss their output power.

9. The stage sat at a fallback point
------------------------------------

The first cut took the periodic point with the least drain voltage at
turn-on, which the solver returned without saying so when no exact
class-E point reached the power. That point had R_L of 11.3 ohm, 54 mA of
DC current and about half of the stage's DC power in the switch, for
18.3 % drain efficiency at tt and 10.6 % at ss_hot (signoff run of
2026-12-23, schematic). An ideal-drive transistor search of the stage
(``make search``, doc/search.csv) moved it to 600 um of sg13_lv under
1236 um of sg13_hv, L1 of 2.6 nH, 290 fF of shunt, R_L of 28 ohm and a
branch reactance near zero. The whole IP then gave 28.9 % at tt and
25.0 % at ss_hot, at 10.60 and 8.59 dBm, with 57.2 mW of total DC power
at tt (pa bench, schematic). The solver no longer falls back by itself.

10. Faster switch-gate edges cost more than they return
-------------------------------------------------------

The last two driver stages were made plain inverters, with the duty cycle
corrected in the predriver. Edges under 30 ps at ss_hot needed a last
stage of 920 um and 23.2 mW from vdd_drv at tt, which put the total DC
power at 65 mW, over its 60 mW row, while the output power and the drain
efficiency moved by under 0.1 dB and 0.3 points against slower edges
(pa bench at tt and ss_hot, schematic). Scaling the restoring stage and
both driver stages together gave these edges at ss_hot and powers at tt
into the 500 um switch of the first cut.

.. list-table::
   :header-rows: 1

   * - Scale
     - Rise / fall at ss_hot, ps
     - vdd_drv power at tt, mW
   * - 0.8
     - 31.0 / 31.3
     - 18.4
   * - 0.9
     - 29.6 / 29.9
     - 20.2
   * - 1.0
     - 28.4 / 28.7
     - 21.8
   * - 1.1
     - 27.5 / 27.7
     - 23.5

The stages are kept at 0.6 of the 28 ps design, which gives 45 ps and
40 ps at ss_hot and 16.7 mW at tt into the 600 um switch. A taper of
about 2 into the last stage gave 35 to 38 ps at ss_hot, because an
sg13_lv inverter's edge grows by 25 to 30 ps per unit of fan-out there.
Tapering the earlier stages down more steeply (0.35, 0.45 and 0.8) gave
59 ps and lost 0.27 dB at ss_hot.

11. Predriver stages that failed at ss_hot
------------------------------------------

A 240 um NOR as the drive stage collapsed the pulse to 5 to 29 % duty at
ss_hot, because the NAND's stacked 24 um nMOS could not switch that load.
The NOR is now 60 um, followed by a correcting and a restoring inverter.
A correcting stage with a 30 um pull-up overcorrected to 56 % duty with a
190 ps edge and about 7 mW of crowbar current. Its pull-up is now 1.5
times its pull-down, for 50.7 to 51.2 % duty at every corner.

12. Releasing pd with en high rang the drain to 6.8 V
-----------------------------------------------------

In power-down the buffer's output is held low, and with it its input
through Rf. On release its output therefore rose at once and stayed high
for about 2 ns while the input charged, so the first switch-gate pulse
was about 0.6 ns long with the carrier on, and 2.5 ns with no carrier.
L1 built up current in that pulse, and the drain rang to 6.8 V at tt,
5.96 V across the sg13_hv device (release bench at tt, schematic). pd
now reaches the predriver's pd devices through 25 kohm and about
0.35 pF, so the predriver holds the switch gate low for a few ns more,
until the buffer has settled. The peak fell to 2.52 V at tt, and to
3.31 V at ff_cold with vdd25 at 2.4 V, and the switch gate stays below
6 uV with en high and no carrier.

13. The cascode gate swung twice its budget
-------------------------------------------

With 40 pF of decoupling the cascode gate swung 82 mV peak to peak at tt
and 110 mV at ff_cold while switching, against 50 mV. 80 pF gave 56 mV
at ff_cold, and 100 pF gives 45 mV (pa bench, schematic). The divider
current was doubled to 300 uA (1.33 kohm Thevenin) to keep its time
constant near 130 ns, so that the start-up row still holds.

14. The start-up deck outran its time limit on the extracted core
-----------------------------------------------------------------

Magic extracts every finger of the core as its own device, 594 in all,
so a carrier cycle of the whole IP costs about half a second of ngspice
against about 0.02 s on the schematic. The start-up deck with the
carrier on for 1.8 us had not finished after 10 minutes at tt (signoff
sim of the startup bench), and 200 ns of it took 252 s. The microsecond
of the cascode gate and the late vdd25 case now run without the
carrier, which only moves the buffer while en is low, and the buffer's
settling is followed with the carrier on over 200 ns after the release.

15. The drawn drain strap replaced most of the shunt
----------------------------------------------------

The extracted core puts about 370 fF of wiring on the drain (95 fF to
vss, 98 fF to the cascode gate, 179 fF to the mid node), against the
110 fF that the schematic carried. With the search's 330 fF shunt kept,
the drain capacitance would have been about 260 fF over its design. The
shunt is now 75 fF, and the whole IP with the extracted core gives
10.91 dBm and 32.2 % at tt (pa bench at tt, extracted core).

16. Drain efficiency at the slow corners
----------------------------------------

After the re-centring the drain efficiency row holds at tt and misses at
the slow corners. Three changes of the design were tried on the whole IP
with the schematic core (pa bench, ``signoff sim`` at tt and ss_hot).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, %
     - ss_hot, %
     - ss_hot output, dBm
   * - the search point (R_L 28 ohm, cascode gate 2.0 V)
     - 28.9
     - 25.0
     - 8.59
   * - cascode gate 80 mV lower (1.92 V at tt, 1.84 V at ss_hot)
     - 29.6
     - 25.3
     - 8.57
   * - R_L of 36 ohm, L2 and the match redesigned for it
     - 28.9
     - 26.0
     - 8.29

The ideal-drive search found at most 25.3 % at ss_hot over 129 points of
seven variables with 8.4 dBm held there (doc/search.csv), and the sizing
model's loss split at its own best point puts 35 % of the stage's DC
power in the switch, 17 % in L1 and 15 % in L2 (``make size``, tt). With
a loaded Q of 5 and Q = 10, L2 alone takes a third of the branch power,
so the network passes at most about 0.6 of the drain's power to the
port, and the switch would have to lose under a fifth of the stage's
power for 30 %. The extracted core gives 32.2 % at tt, because its
per-finger sg13_hv devices carry less gate resistance than the
schematic's 14 instances. The row stays on the pending list.

17. The planted strap cut stopped failing LVS
---------------------------------------------

With the sg13_lv device drawn in five parts, the middle part straddled
the cut that the planted layout fault puts in the mid-node strap, and
its own drain metal joined the two halves again, so LVS still matched
(CI run of 2026-12-23 on a fresh clone). The sg13_lv device is drawn in
four parts of 30 fingers, so the cut falls between two of them, and the
fault fails LVS again (hand run of the patched copy).

18. Bench measures that passed on bad input
-------------------------------------------

The known-answer tests of the decks' measures found five cases that gave
a figure where they should have failed. A measure window that ran past
the end of the run was cut short, and one wholly past it read 0 V. A
Fourier window of a fractional number of cycles was accepted. A rail
current of the wrong sign lowered the DC power and raised the overall
efficiency. A node still moving at the end of the start-up window gave
a settling time of about the window's length, which would have passed
the 1000 ns row. Each measure now checks its window against the run,
the Fourier window against whole cycles, the sign of each rail power and
the end level of the settling band, and stops with an error line. The
figures of every bench at tt were unchanged (``signoff sim`` at tt
before and after).

19. The model reads drain efficiency low
----------------------------------------

The model's output power agrees with the transistors within 0.25 dB at
every corner, but its drain efficiency reads 5 to 6 points low (26.0 %
against 32.2 % at tt, model bench). It draws 38.1 mA from the drain rail
where the transistors draw 31.9 mA, and leaves 1.90 V on the drain at
turn-on against 1.36 V (hand run of the pa deck at tt, extracted core).
In the transistor circuit the mid node is pulled down from 1.20 to
1.11 V late in the off half, which is consistent with coupling through
the 0.18 pF of drawn drain-to-mid wiring, so the sg13_hv channel conducts
again before turn-on, and the drain discharges over the 35 to 40 ps gate
edge. The cascode drain law has neither a drain-to-mid capacitance nor a
finite edge. Neither is added, because the output power, the row that
the model is held to, already agrees. The model's packet-start stress
also reads about 1 V low, because it holds the output branch at its
steady current from the first period, so the stress rows are judged on
the transistors only.

20. The benches could not run on the schematic core
---------------------------------------------------

The pa, release and startup decks probed the mid node by the label of the
drawn core (xswitch_mid). In the schematic core that node sat inside
pa_switch as xswitch.mid, so ``signoff sim --schematic`` stopped on those
decks with "no such vector". The model read the sg13_hv devices from the
flat core only, so it would have found none in the schematic core (read
from the code, not run before the fix). pa_switch now has a mid
port, which pa_core and the layout label both call mid, and the model
expands the schematic core's instances before it reads the devices.
Every bench runs on the schematic core (``signoff sim --schematic`` at
tt), and the extracted figures did not change (pa bench at tt, 10.909 dBm
and 32.24 % before and after).

21. The first pulses of a packet set the stress rows
----------------------------------------------------

With en taken straight into the NAND, the first pulse of a packet was
at full duty with L1 and the series branch at rest. At ff_cold it put
3.53 V across the sg13_hv device against 2.26 V in steady state (CI run
of commit 9a90e4b, extracted core), so the stress rows were set by the
packet start alone. The predriver now ramps the pulses: en reaches a
weak gating path (M13) through an rppd and cap_cmim RC (en_slow), and
the full-strength en device (M2) is switched in by en_slow regenerated
above the ramp (en_full). Four ramps were tried, each in hand runs of
the whole IP that print every carrier period (schematic core):

- en_slow with a time constant of about 4.6 ns at ff_cold. The pulses
  grew from 19 to 43 % over 4 periods, short of the 8 periods that the
  ramp needs at ff_cold.
- A slower RC (about 6.3 ns at ff_cold) and a more skewed en_full
  inverter. The ramp took 10 periods at ff_cold, but the slow corner
  reached full duty only after 21 to 23 periods against 20, because the
  wcs RC is about 1.4 times the bcs one.
- C7 from en to en_slow, which lifts en_slow at once to about 0.3
  vdd_drv, just short of the ramp. The ramp takes 10 periods at ff_cold
  and full duty comes at period 16 at ss_cold and 19 at ss_hot.
- The release bench then restarted a packet 7 ns after en fell and put
  3.18 V across the sg13_hv device at ff_hot with vdd25 at 2.4 V, 0.43 V
  over the steady peak, because C7 lifted the half-empty en_slow past the
  ramp. M19, gated by en inverted, now empties en_slow as en falls, so
  every packet starts from the bottom of the ramp (2.79 V, release bench
  at ff_hot, schematic core). The pulses now stop within 0.34 ns of en
  falling rather than ramping down.

On the extracted core the first-pulse sg13_hv peak at ff_cold is 2.34 V
with vdd25 at 2.4 V and 2.21 V at 2.6 V, 0.045 and 0.051 V over the
steady peaks (CI run of commit 68b0f7d, 2026-12-24, after the duty trim
of note 26).

22. The sg13_lv first-pulse peak stays above the steady one
-----------------------------------------------------------

The first-pulse sg13_lv peak at ff_cold is 0.178 V over the steady peak
with vdd25 at 2.4 V and 0.043 V over it at 2.6 V, against 30 mV (CI run
of commit 68b0f7d, 2026-12-24, extracted core).
The cause is the idle state, not the ramp. With en low the sg13_hv
device ties the mid node to the drain, which sits at vdd_pa (1.32 V),
while in steady state the mid node peaks at 1.25 V with vdd25 at 2.4 V.
The first rising edge of the switch gate then lifts the idle mid node by
about 0.10 V through the sg13_lv gate-drain capacitance before its
channel conducts (1.318 to 1.42 V, read from the waveform of the first
pulse). All four ramps of note 21 gave 0.19 to 0.20 V at 2.4 V and 0.05
to 0.08 V at 2.6 V on the schematic core, so no ramp meets the bound.
Meeting it needs the idle mid node below the steady peak, which is a
change of the cascode bias and is not made here. The peak itself stays
under its 1.5 V row (1.424 V).

23. The planted pd resistor fault was no longer caught
------------------------------------------------------

The planted fault that swaps the width and length of R1 (pd into the
predriver) let a pd release with en high start the stage before the
buffer had settled, and failed the packet stress row. With the soft
start the same release runs the ramp, because M18 holds en_slow low
until pd_slow falls, so the swapped resistor gave 3.055 V across the
sg13_hv device against 3.046 V without it (hand run of a pd release at
ff_cold with vdd25 at 2.4 V, schematic core). The fault moved to R2 of
the new RC, whose swap removes the ramp and puts 1.19 V more on the
sg13_hv device in the first pulses than in steady state (same hand run
with the extracted core), so it fails the first-pulse row.

24. The restarted packet depended on the carrier's phase
--------------------------------------------------------

While the release bench was lengthened, its first version restarted the
packet at 0.8 of a carrier cycle and read 3.02 V across the sg13_hv
device where the old deck read 4.03 V (schematic core, ff_cold, before
the soft start). en rising at 0.64 to 0.84 of a cycle gave 0.4 to 1.1 V
less in the first pulses than other phases, so a longer gap had
silently eased the check. Every en rise of the release bench is now
placed at 0.25 of a cycle, in the worse region.

25. The schematic core read three points below the drawn one
------------------------------------------------------------

The schematic core read 29.4 % drain efficiency at tt where the
extracted core read 32.2 % (10.85 against 10.91 dBm), so the design
point, chosen by ``make search`` on the schematic switch, was the best
point of another circuit. The kit's models add some parasitics once per
instance, and Magic extracts every drawn finger as an instance of its
own. The sg13_hv model adds rgo = 35 ohm of gate resistance per
instance, so the 14 schematic instances of 18 fingers carried 2.58 ohm
against 0.22 ohm in the 252 drawn fingers (ngspice operating point), and
the sg13_lv model adds its outer fringe capacitance of about 1 fF on each
side per instance. Gate resistance alone raised the schematic only to
30.3 %, because it also lacked the capacitance of the drawn straps and
used the kit's pre-layout overlap estimate and unshared single-finger
diffusions in their place. pa_switch now holds one instance per drawn
finger (252 of sg13_hv, 120 of sg13_lv), with the extracted diffusions,
pre_layout=0 and the eight strap loads of the extraction. The loads carry
lvs_ignore, so LVS matches the layout against netlists without them
(build/lvs), and they must be taken again from the extraction whenever
the layout changes. With the first-cut predriver the schematic core gave
10.92 dBm and 32.26 % against 10.91 dBm and 32.24 % extracted, and with
the soft-started predriver 11.02 dBm and 31.94 % against 11.03 dBm and
31.89 % (``signoff sim`` of the pa bench at tt, both ways, 2026-12-24).
The schematic pa run at tt now takes about 2 minutes against 12 s, and
the sizing and search decks write the repeated instances once with m
(they draw no mismatch), which agreed with the repeated form within 2 ppm
in Rs and the charge table.

26. The trimmed predriver raised the cascode gate swing over its row
--------------------------------------------------------------------

With the predriver at half its widths the switch-gate duty rose from
50 % to 52.1 % at ff_cold and 53.2 % at ss_hot, and the cascode gate
moved 50.12 mV peak to peak at ff_cold against its 50 mV row
(``signoff run`` of commit c48254b, 2026-12-24, extracted core). The
halved correcting stage (M9, M10) no longer balanced the fixed load of
the final driver's input. Three sizes of the correcting stage were run
at ff_cold, then at ss_hot and tt (hand runs of the pa decks that
``signoff`` writes, extracted core):

- M10 at 48 um: 50.0 % duty and 49.51 mV at ff_cold, but 46.8 % at
  ss_hot, where output power fell from 9.02 to 8.49 dBm and overall
  efficiency from 19.00 to 18.26 %.
- M10 at 40 um with M9 at 16 um: 48.9 % and 49.21 mV at ff_cold, but
  43.4 % at ss_hot, under the 45 % duty row.
- M10 at 40 um: 50.9 % and 49.76 mV at ff_cold, 49.6 % at ss_hot with
  8.75 dBm, 27.86 % drain and 18.68 % overall efficiency, and 50.7 % at
  tt with 10.93 dBm and 32.19 %.

The correcting stage's ratio moves the duty about three times as much at
ss_hot as at ff_cold, so the slow corner pays for the cascode swing at
the fast one. M10 is now 40 um. The swing keeps only 0.24 mV of margin
at ff_cold, and the cascode decoupling, which would widen it, is in the
drawn core and is left to its redraw.

27. CI over its 30 minutes with the soft start
----------------------------------------------

With the soft start the fresh-clone CI took 35 min 29 s (commit 68b0f7d)
and 38 min 25 s (commit 213c036) on 8 cores. Every switching pass of the
extracted core (594 devices) ran at ngspice's truncation-error factor
(trtol) of 7 with a 2 ps step cap, and the cap set the step: a 3 or 4 ps
cap alone at a reltol of 1e-4 traded most of the steps for rejected ones
(7 % fewer iterations at 3 ps at ff_cold, 22 % at 4 ps at tt, where the
second harmonic moved by 0.7 dB). The start-up bench's carrier case, 150
ns with the carrier on, took 595 s of its 11-minute run, with 8,507 of
its 27,831 steps rejected. signoff starts the release bench's four runs
after every run of the locked rows, so they and the planted faults set
the end.

Each pass was run again at other settings against finer ones, by hand on
the decks that signoff writes (extracted core, one thread each,
2026-12-24):

.. list-table::
   :header-rows: 1

   * - Pass
     - Setting taken
     - Against
     - Largest change
     - Iterations
   * - pa probe (cascode average)
     - reltol 1e-3, 4 ps
     - reltol 1e-3, 2 ps
     - probe average 17 uV (tt)
     - 6,372 to 3,467
   * - pa measured pass
     - trtol 14, 3 ps
     - trtol 7, 1 ps
     - peaks 0.4 to 2.9 mV low, 0.006 dB, 0.013 points, edges 0.5 ps
       (ff_cold, vdd25 2.4 and 2.6 V)
     - 29,389 to 22,933 at ff_cold and 24,660 to 16,881 at ss_hot, against
       trtol 7 and 2 ps
   * - release, both cases
     - trtol 14, 3 ps
     - trtol 7, 2 ps
     - packet peaks 1.8 and 2.5 mV low, last-pulse delays 0.3 ps
       (ff_cold, vdd25 2.4 V)
     - 93,477 to 70,229
   * - start-up carrier case
     - reltol 1e-3, trtol 14
     - reltol 1e-4, trtol 7
     - buffer settling 0.01 ns, idle gate under 0.01 mV (tt)
     - 96,970 to 34,174
   * - pa_core core bench
     - trtol 14, 3 ps
     - trtol 7, 2 ps
     - output power 0.004 dB (ss_hot)
     - 38,951 to 26,711

A reltol of 1e-3 halved the switching passes too, but read the
first-pulse sg13_lv peak 6 to 9 mV low at ff_cold, up to a third of the
30 mV first-pulse row, so the passes that read peaks stay at 1e-4
(signoff/powtank.toml [spice]). The start-up bench's first and third
cases read peaks and stay at 1e-4 and trtol 7. The fresh-clone CI of
commit 4702550 then took 27 min 1 s with exit status 0, and the figures
moved as the datasheet's section 3 gives. One pa run at tt took 143 s of
ngspice on one thread with nothing else running (the CI run's tt deck,
by hand). The release runs still start last and run alone for the last
five minutes of the spec check, ahead of the faults' three pa runs.

28. Larger final drivers starved at ss_hot
------------------------------------------

With the stage re-centred by ``make search`` (600 um under 1116 um, R_L
43 ohm, no drain shunt) the switch-gate edges still missed their 30 ps
rows at every corner but ff_cold. Three larger final drivers, both
stages scaled by the same factor with the predriver unchanged, were
drawn and extracted, and the pa bench was run at tt and ss_hot on each
(``signoff sim`` in copies of the project, 2026-12-24, extracted core).

.. list-table::
   :header-rows: 1

   * - Scale, last stage n / p
     - Rise / fall at tt, ps
     - Rise / fall at ss_hot, ps
     - Duty at ss_hot, %
     - Total DC power at tt, mW
     - Drain eff. tt / ss_hot, %
     - Overall eff. tt / ss_hot, %
   * - 1.0, 155 / 400 um (the design)
     - 40.4 / 35.0
     - 57.1 / 53.6
     - 49.4
     - 48.7
     - 33.87 / 30.33
     - 21.93 / 19.07
   * - 1.2, 185 / 480 um
     - 37.0 / 33.0
     - 52.2 / 50.0
     - 47.8
     - 50.6
     - 33.87 / 30.45
     - 21.18 / 18.36
   * - 1.5, 230 / 600 um
     - 34.3 / 31.4
     - 49.4 / 47.4
     - 44.4
     - 53.3
     - 33.88 / 30.34
     - 20.14 / 17.09
   * - 1.8, 280 / 720 um
     - 33.4 / 30.5
     - 54.6 / 46.8
     - 38.4
     - 55.6
     - 33.98 / 29.18
     - 19.18 / 15.05

The halved predriver drives the first stage of the final driver, so a
larger driver loads it and its own edges set those of the chain. At
ss_hot the duty fell under the 45 % row at 1.5 and the output power to
7.99 dBm, under its 8 dBm row, and at 1.8 to 7.24 dBm. Edges under 30 ps
would need the predriver scaled with the driver, which note 10 priced at
23 mW from vdd_drv at tt. The drive stays at 1.0, and the edge rows stay
on the pending list with the figures of the design.

29. Overall efficiency at the slow corners
------------------------------------------

The re-centred stage meets the drain efficiency row at every corner, but
the overall efficiency misses at every corner, 19.07 % at ss_hot and
21.93 % at tt (``signoff sim`` of the pa bench, 2026-12-24, extracted
core). At ss_hot the port takes 6.81 mW, the stage draws 22.45 mW from
vdd_pa, the buffer, predriver and driver 12.63 mW from vdd_drv and the
divider 0.62 mW. For 22 % the three rails may draw 30.96 mW, so with this
drive the stage may draw 17.71 mW, a drain efficiency of 38.5 % against
the 30.3 % reached. Three changes of the design were run on the drawn
core at ss_hot and tt (same way, in copies of the project):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Port at ss_hot, mW
     - Stage / drive / divider at ss_hot, mW
     - Drain / overall eff. at ss_hot, %
     - Drain eff. needed for 22 %, %
     - Overall eff. at tt, %
   * - final driver at 0.8 (125 / 320 um last stage), redrawn
     - 6.79
     - 22.53 / 11.33 / 0.62
     - 30.14 / 19.69
     - 35.9
     - 22.72
   * - R_L of 46 ohm, X of -6 ohm, network only
     - 6.68
     - 21.67 / 12.64 / 0.62
     - 30.83 / 19.13
     - 39.1
     - 21.79
   * - both
     - 6.66
     - 21.73 / 11.34 / 0.62
     - 30.65 / 19.77
     - 36.4
     - 22.60

The smaller driver saves 1.3 mW of drive at ss_hot but slows the edges
to 65 / 60 ps, and the higher R_L takes less from the stage but also
less to the port, so each gains under 0.7 points where 2.9 points are
missing. The drive chain takes a third of the DC power at ss_hot, where
the port takes 6.8 mW, so 22 % would need the stage at 36 to 39 %
drain efficiency, 6 to 9 points over any point of the search
(doc/search.csv, at most 31.2 % at the worst corner over 146 points).
The row stays on the pending list with 19.07 % at ss_hot, the figure of
the design; the 0.8 driver keeps only 0.14 points over the drain
efficiency row at ss_hot, under the search's margin of 0.5 points, and
was not taken.

30. The re-centred stage misses two rows at the crossings
---------------------------------------------------------

The search ran the five locked corners only. At the crossings of the
ranges (``make crossings``, 2026-12-24, on commit 90454b3, extracted
core) the stage gives 27.88 % drain efficiency at ff_hot_1v08 (fast
transistors, bcs passives, 85 C, 1.08 V and vdd25 2.4 V) and 7.91 dBm at
ss_bcs_hot (slow transistors, bcs passives, 85 C, 1.08 V), where the
earlier design gave 27.0 % and 8.54 dBm. The ss_hot corner, with wcs
passives, gives 8.33 dBm, so the search's 8.3 dBm bound at ss_hot left
no room for the bcs passives at the same rails. No change was made in
this step. Both cases stand on the pending list; a search that also runs
the two crossings would hold them as bounds.


31. The IP ran on ideal supplies
--------------------------------

Every bench fed vdd_pa and vdd_drv from ideal sources at the pins, so
the stage's current at f0 in L1 and the final driver's edge current
never saw an impedance. With each rail fed through the chip's routing
(1 nH and 0.1 ohm) and 14 cap_cmim units (118 pF) on vdd_pa, but no
decoupling on vdd_drv, the pa bench at tt gave 9.10 dBm, 18.7 % overall
efficiency and 38.3 % switch-gate duty, with 0.69 V peak to peak on
vdd_drv (``signoff sim`` of the pa bench, 2026-12-25, extracted core
before the redraw). The driver draws about 2.2 pC from vdd_drv at each
rising edge in about 40 ps, which the routing cannot supply. The drawn
core now holds eleven 75 um cap_cmim units (93 pF) between vdd_drv and
vss in one row under the driver, with the bottom plates straight up
into the driver's vdd_drv strap, so that the edge current closes inside
the core. cap_cmim was taken over MOS capacitors because each unit is
one extracted device with 55 mohm in series. An AC run of the kit's
sg13_lv nMOS at tt as a capacitor (gate at 1.2 V, source, drain and
bulk at 0 V, 10 um wide in ten fingers, ngspice at f0, 2026-12-25)
gave 12.7 fF/um2, 8.4 times the 1.5 fF/um2 of cap_cmim, with a series
resistance whose RC was 0.17 ps at lengths of 0.5, 1 and 2 um alike:
the quasi-static model carries no channel resistance there. By hand
the channel's distributed RC, L^2 / (12 mu Vov), is about 3.5 ps at
1 um (a Q near 19 at f0) and 0.9 ps at 0.5 um, against 0.46 ps for one
75 um cap_cmim unit, so a MOS bank would need short channels in many
fingers, many extracted devices and a channel resistance that the
model does not show. MOS capacitors were not drawn.

32. The routing rang with the decoupling
----------------------------------------

With 118 pF on vdd_pa and 67 pF on vdd_drv, both undamped, the pa bench
at tt gave 10.29 dBm and 34.1 % drain efficiency, but vdd_pa rang at
about 460 MHz through the measured window: its two-period averages
moved from 1.17 to 1.22 V, the drain peak varied from 3.39 to 3.62 V
from one cycle to the next, and the pin read 91 mV peak to peak
(``signoff sim`` of the pa bench, 2026-12-25, schematic core). The
routing's 1 nH and the decoupling form a tank of about 3 ohm, which the
0.1 ohm of the routing and the stage's own DC resistance (about 46 ohm)
damp only to a Q near 10, and the soft start excites it at every packet
start. pa_network now splits the vdd_pa bank: CD holds the f0 ripple,
and CS in series with RS, an rppd near the tank's impedance, damps the
ring. A small-signal sum of the rail's impedance (python, routing, CD,
CS, RS and 46 ohm of load) put the peak at 29 ohm undamped and at 5 to
8 ohm with the damping branch. The runs that set the sizes are below
(pa bench, vdd25 at 2.4 V at ff_cold, ``signoff sim``, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - vdd_pa CD / CS, units; vdd_drv units; core
     - Ripple vdd_pa / vdd_drv at tt, mV
     - Ripple vdd_pa / vdd_drv at ff_cold, mV
   * - 16 / 16 with RS 3.3 ohm; 8; schematic
     - 42.6 / 47.5
     - 55.5 / 61.0
   * - 16 / 16 with RS 3.3 ohm; 12; schematic
     - 42.0 / 46.0
     - 57.0 / 51.4
   * - 20 / 12 with RS 2.5 ohm; 11; extracted
     - 36.8 / 44.3
     - 48.5 / 50.6

At ff_cold with 8 units on vdd_drv the pin carried 10.7 mV at f0 and
10.7 mV at 2 f0, the edge droop, and a ring near 600 MHz of about
8 mV, so the bank was raised to eleven units, the most that fit in one
row under the core. The f0 component on vdd_pa was 24.7 mV with
16 units, and CD was raised to 20.

33. The series capacitor's spread sets the crossings
----------------------------------------------------

With the routing and the decoupling in place, ``make crossings``
(2026-12-25, extracted core, network with X of -6 ohm) gave 26.85 %
drain efficiency at ff_hot_1v08 and 7.83 dBm with 29.04 % at
ss_bcs_hot, against 30.67 % at ff_hot and 8.23 dBm with 31.54 % at
ss_hot (``signoff run`` of the same design, 2026-12-25). Both crossings
hold the bcs passives at 1.08 V and 85 C. cap_cmim moves by 10 % from
its typical value at the bcs and wcs corners, and C2 carries about
220 ohm of reactance at f0 at a loaded Q of 5, so the branch reactance
X moves by about -24 ohm at bcs and +20 ohm at wcs, half of R_L either
way. The locked ss_hot corner holds the wcs side and the crossings the
bcs side of that spread; a larger X helps the second and costs the
first its output power.

Three attempts were made on the network alone, each with the pa bench
deck that ``signoff sim`` writes at tt, on the extracted core, rerun by
ngspice with the header of each corner as ``make crossings`` reruns it
(2026-12-25). The table gives output power and drain efficiency; every
stress peak stayed under its row (at most 1.434 V and 3.377 V, both at
ff_cold, over vdd25 of 2.4 and 2.6 V).

.. list-table::
   :header-rows: 1

   * - Network (R_L ohm, X ohm, L1 nH)
     - tt, dBm / %
     - ss_hot, dBm / %
     - least drain eff. of the locked corners, %
     - ff_hot_1v08, %
     - ss_bcs_hot, dBm / %
   * - 43, -6, 2.525 (before)
     - 10.26 / 33.82
     - 8.23 / 31.54
     - 30.67 (ff_hot)
     - 26.85
     - 7.83 / 29.04
   * - 43, 0, 2.525 (attempt 1)
     - 10.31 / 34.09
     - 8.16 / 31.45
     - 31.45 (ss_hot)
     - 27.71
     - 8.02 / 29.41
   * - 43, +4, 2.525 (attempt 1, taken)
     - 10.32 / 34.23
     - 8.09 / 31.35
     - 31.35 (ss_hot)
     - 28.23
     - 8.13 / 29.61
   * - 43, +12, 2.525 (attempt 1)
     - 10.27 / 34.39
     - **7.93** / 31.08
     - 31.08 (ss_hot)
     - 28.99
     - 8.28 / 29.89
   * - 43, +20, 2.525 (attempt 1)
     - 10.14 / 34.38
     - **7.72** / 30.69
     - 30.69 (ss_hot)
     - 29.41
     - 8.34 / 30.03
   * - 40, +12, 2.525 (attempt 2)
     - 10.40 / 34.25
     - 8.00 / 30.60
     - 30.60 (ss_hot)
     - 29.18
     - 8.39 / 29.80
   * - 38, +20, 2.525 (attempt 2)
     - 10.34 / 34.19
     - **7.82** / **29.90**
     - **29.90** (ss_hot)
     - 29.67
     - 8.52 / 29.86
   * - 43, +4, 3.0 (attempt 3)
     - 10.05 / 33.29
     - **7.95** / 31.64
     - **29.40** (ff_hot)
     - 25.62
     - **7.84** / 28.56
   * - 43, +4, 2.1 (attempt 3)
     - 10.52 / 34.30
     - 8.19 / **29.64**
     - **29.64** (ss_hot)
     - 29.48
     - 8.30 / 29.40

Attempt 1 raised X by a larger C2, attempt 2 lowered R_L beside it for
the output power at ss_hot, and attempt 3 moved L1. No network meets
30 % at ff_hot_1v08 while ss_hot keeps its 8 dBm and 30 %: the best,
29.67 %, put ss_hot at 7.82 dBm and 29.90 %. The design takes X of +4
ohm (C2 of 14.29 um in place of 13.96 um), which meets the 8 dBm floor
at ss_bcs_hot (8.13 dBm) and raises both crossings' drain efficiency,
at 0.09 dB of margin at ss_hot, the most that the two output-power
bounds leave together. ff_hot_1v08 (28.23 %) and ss_bcs_hot (29.61 %)
stay on the pending list. A loaded Q under 5 would cut C2's reactance
and its spread, but the loaded Q of 5 is the specification's sizing
condition; the drive and the divider tap, which the drawn core fixes,
were not tried.

34. A short pd pulse restarted the stage at full width
------------------------------------------------------

pd reached the soft-start clamp on en_slow (M18) and the NOR hold (M7,
M8) of pa_predriver only through pd_slow, R1 into C5 (about 9 ns), while
it stops the buffer at once. A pd pulse of a few nanoseconds in a
packet, released with en high and the carrier on, never lifted pd_slow
far enough to empty en_slow, so en_slow and en_full stayed high, and
when pd fell the buffer restarted into the full-strength gating path.
The stage switched at full width from its first pulse. The release
bench had missed it, because its assert case never released pd and its
release case released pd only after it had been high since the
operating point, with pd_slow settled high. The assert case now
releases pd 5 ns after it rises and runs on through the restart. On the
previous predriver it gave the peaks below (``signoff sim`` of the
release bench, 2026-12-25, extracted core).

.. list-table::
   :header-rows: 1

   * - Point
     - sg13_lv, V
     - sg13_hv, V
     - Drain, V
   * - ff_cold, vdd25 2.4 V
     - 1.394
     - **4.245**
     - 5.638
   * - ff_cold, vdd25 2.6 V
     - **1.516**
     - **4.090**
     - 5.604
   * - ff_hot, vdd25 2.4 V
     - 1.371
     - **3.620**
     - 4.930
   * - ff_hot, vdd25 2.6 V
     - 1.437
     - 3.473
     - 4.910

pd now lifts pd_slow at once through an 8 um pMOS (M24) from vdd_drv,
gated by pd inverted (M22, M23), and pd_slow still falls through R1 and
C5. Any pd pulse long enough to lift pd_slow then empties en_slow and
holds the NOR for the whole RC after pd falls, as a long one does, so
the stage restarts through the ramp. Lifting pd_slow was chosen over a
pd-gated clamp on en_slow alone, because it takes every release down
the path that the release case already covers, with the NOR held too.
The pulse case now gives 2.954 V on the sg13_hv device at ff_cold with
vdd25 at 2.4 V, the highest of the bench (same bench, new predriver).
Hand runs of the bench's assert case with the pulse's length set by
tpdpulse gave the restarts below (ff_cold, vdd25 2.4 V, decks that
signoff writes, extracted core, 2026-12-25). The widths are those of
the first three switch-gate pulses after pd falls, in percent of the
period, and the peak is the highest across the sg13_hv device from pd
falling to the end of the run.

.. list-table::
   :header-rows: 1

   * - pd pulse, ns
     - pd_slow peak, V
     - First pulse after pd falls, ns
     - First widths, %
     - sg13_hv peak, V
   * - 0.1
     - 0.41
     - 0.19
     - 44, 47, 48
     - 2.833
   * - 0.15
     - 0.82
     - 7.59
     - 26, 33, 38
     - 2.910
   * - 0.2
     - 1.11
     - 8.78
     - 20, 30, 38
     - 2.936
   * - 0.3
     - 1.32
     - 9.09
     - 20, 31, 38
     - 2.887
   * - 0.5
     - 1.36
     - 9.28
     - 27, 32, 38
     - 2.917
   * - 1
     - 1.36
     - 9.19
     - 27, 31, 37
     - 2.972
   * - 2
     - 1.36
     - 9.05
     - 5, 29, 36
     - 2.887
   * - 5
     - 1.36
     - 8.91
     - 10, 27, 34
     - 2.954
   * - 10
     - 1.36
     - 9.22
     - 24, 30, 37
     - 2.949
   * - 20
     - 1.36
     - 9.07
     - 18, 28, 36
     - 2.949

A 0.1 ns pulse, which reaches the pin through the bench's 200 ohm and
50 ps edges as a spike, lifts pd_slow to only 0.41 V and does not stop
the stage: the next switch-gate pulse comes 30 ps late at 44 % and the
pulses run on, with the peaks under the steady ones. From 0.15 ns on,
every pulse length restarts through the ramp.

The restart made the release deck longer, and two of its four runs
took 27 minutes each against 10 at the other two, close to the bench's
30-minute limit. The release case alone at ff_cold with vdd25 at 2.4 V
spent 1,087 of its 1,554 s in the LU factorization, with 88,073 fill-in
elements, and 0.7 s in reordering, so it kept one poor pivot order from
the operating point on (ngspice's rusage, hand run of the deck that
signoff writes, stopped at every nanosecond to time it). Which runs got
a poor order changed with small changes of the circuit: on the previous
predriver the slow run was the one at ff_hot with vdd25 at 2.6 V. KLU ran three points in
7 minutes but the fourth in 21. The release deck now sets rshunt to
1e12 ohm, which puts 1 pS from every node to ground. The same release
case then had 1,436 fill-in elements and took 299 s, its four runs and
a run at tt took 10.5 to 12.3 minutes side by side, and the deck of the
previous predriver that had taken 24 minutes took 11. The packet peaks
moved by at most 0.9 mV.

35. Drain efficiency at ss_hot was read before the rail settled
---------------------------------------------------------------

The pa bench measures periods 28 to 37 after en rises. At ss_hot the
first switch-gate pulse comes in period 20 at full width, and in that
window the routing's 1 nH and the vdd_pa bank still hand the stage's
current step over to the rail: the pin delivered 20.57 mW there against
21.95 mW once settled, so the drain efficiency read 31.35 % where the
settled stage gave 29.97 %, under the specification's 30 % (pa bench in
the CI run of commit eca078b, settled bench by ``signoff sim`` on the
same design, 2026-12-25, extracted core). Windows 60, 100 and 140
periods after the first pulse read 29.972, 29.973 and 29.973 % (hand run
of the settled deck that signoff writes). The settled bench now starts
the cascode gate at its switching level, as the pa bench does, and
measures 20 periods from 100 periods after the first pulse at every
corner, against the own row drain_eff_settled.

The loss was cut where it could go without moving anything else. The
trap, the shunt arm of the match from 50 to 43 ohm, sits at the port,
so the match's series inductor Lm (1.132 nH, 17.4 ohm at f0) lay in
series with L2 and C2, and its Q of 10 put 1.74 ohm in series with the
43 ohm load, about 4 % of the port's power (0.29 mW at ss_hot in the
model). C2 now takes the arm's reactance, 336 fF (14.92 um) in place
of 309 fF and Lm, and the branch impedance at f0 is the same less that
loss. C2's spread at the cap corners moves X by 8 % less. network.design
and the search leave the arm to C2 wherever C2 stays positive, and the
model reads a series branch that ends at the port as a match without an
inductor. The figures below are from the settled bench before (``signoff
sim``, 2026-12-25) and after the change (CI run of commit 9cb6b9d), both
with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled, before, % / dBm
     - Settled, after, % / dBm
     - pa bench, after, %
   * - tt
     - 33.93 / 10.34
     - 34.94 / 10.53
     - 35.26
   * - ss_hot
     - **29.97** / 8.18
     - 30.85 / 8.38
     - 32.31
   * - ss_cold
     - 34.03 / 8.76
     - 35.03 / 8.97
     - 33.91
   * - ff_cold
     - 34.32 / 11.32
     - 35.58 / 11.55
     - 35.32
   * - ff_hot
     - 31.72 / 10.93
     - 32.85 / 11.15
     - 33.13

The change was the first attempt. It worsened no listed miss by more
than a tenth: the overall efficiency rose at every corner (19.06 to
19.76 % at ss_hot) and now meets 22 % at ff_cold (22.85 %), the
sg13_lv first-pulse excess moved from 0.148 to 0.149 V, the switch-gate
edges moved by at most 0.15 ps, and the sg13_hv packet peak by at most
6 mV (same runs). At the crossings of the ranges the drain efficiency in
the pa bench's window rose from 28.23 to 29.28 % at ff_hot_1v08 and from
29.61 to 30.49 % at ss_bcs_hot, and the settled bench, now among the
crossing benches, gives 29.99 and 31.64 % there (``make crossings``,
2026-12-25, extracted core). ff_hot_1v08 stays listed, and ss_bcs_hot
now meets the row.
