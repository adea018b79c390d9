<!-- ------------------------------------------------------------------
     README.md   powtank class-E PA IP on IHP SG13G2
     ------------------------------------------------------------------ -->

# powtank

powtank is a 2.44 GHz class-E power amplifier IP on IHP SG13G2 for the radio of a coin-cell wearable patch. It delivers 10 dBm into 50 ohm from a 1.2 V drain rail (1.08 to 1.32 V), with the cascode gate taken from the 2.5 V rail (2.4 to 2.6 V), over -20 to 85 C. A 0 dBm carrier from a 50 ohm source is squared by a self-biased inverter, gated by en and pd in a predriver that ramps the switch-gate pulses at the start of a packet, and sharpened by a tapered driver that switches a cascode of an sg13_lv nMOS under an sg13_hv nMOS. A lumped DC-feed and output network with a 4.88 GHz trap turns the drain waveform into the output. The switch width, the DC-feed inductance and the network come from the class-E solution with finite switch-on resistance and finite DC-feed inductance (Wang, Larson and Asbeck, "Improved Design Technique of a Microwave Class-E Power Amplifier with Finite Switching-on Resistance", section II), solved by `make size` on Rs and Cds from ngspice runs of the switch.

## 1. Block diagram

The drawn core, pa_core, holds the part inside the dashed box.

```
rf_in --Cc--+--[inv]--+-- predriver --+- - - - - - - - - - - - - - - - - - +
  50 ohm    |         |  (en, pd gate)|  pa_core                            |
 source     +---Rf----+               |  driver_final --> pa_switch drain --+--> pa_network --> rf_out
                                      |  cascode_bias --> cas gate          |     L1 to vdd_pa   (50 ohm)
                                      + - - - - - - - - - - - - - - - - - - +
```

## 2. Results

The core (final driver, switch pair, divider and decoupling) is drawn and extracted, and every row of the whole IP is simulated with the extracted core beside the schematic buffer, predriver and network. The figures below come from one `signoff run signoff/powtank.toml` in the fresh-clone `.ci/run` of commit 4702550 (2026-12-24, empty HOME), which ended in SIGNOFF OPEN with every failure on the pending list. The stress rows are judged at the fast corners only, each over vdd25 of 2.4 and 2.6 V, and the table gives the worse of the two. Note that signoff's own table marks every row of this configuration "on the schematic", because the buffer, predriver and network stay schematic; the pa_core netlist in each of its decks is the Magic extraction. `signoff run signoff/powtank.toml --release` was not run on this design. The last release run, on commit ad0e62d (2026-12-23, before the soft start), ended in SIGNOFF FAIL on the four rows then pending, and no pending row is granted out of reach in the locked file, so the IP is not released. The sign-off command `signoff` is needed by the project; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, dBm | at least 10 at tt, 8 elsewhere | 10.93 | 8.74 | 9.38 | 11.82 | 11.41 |
| Drain efficiency at the port, % | at least 30 | 32.2 | **27.8** | 31.4 | 32.0 | **29.6** |
| Overall efficiency, % | at least 22 | 22.3 | **18.7** | **21.2** | **22.0** | **20.1** |
| Total DC power, mW | at most 60 at tt | 55.6 | 40.1 | 41.0 | 69.3 | 68.7 |
| Second harmonic at the port, dBc | at most -25 | -49.1 | -43.6 | -43.0 | -39.6 | -39.7 |
| Peak VDS of the sg13_lv device from t = 0, V | at most 1.5 at ff | | | | 1.42 | 1.40 |
| Peak VDS of the sg13_hv device from t = 0, V | at most 3.6 at ff | | | | 2.34 | 2.25 |
| First-pulse sg13_hv peak over the steady one, V | at most 0.2 at ff_cold | | | | 0.052 | |
| First-pulse sg13_lv peak over the steady one, V | at most 0.03 at ff_cold | | | | **0.176** | |
| Peak VDS of sg13_lv across a packet's start and end, V | at most 1.5 at ff | | | | 1.42 | 1.40 |
| Peak VDS of sg13_hv across a packet's start and end, V | at most 3.6 at ff | | | | 2.47 | 2.37 |
| Switch gate, rise / fall, ps | at most 30 | **39.3 / 35.1** | **55.9 / 53.6** | **50.3 / 49.4** | 27.9 / 25.4 | **31.4** / 29.7 |
| Switch-gate duty, % | 45 to 55 | 50.7 | 49.6 | 49.1 | 50.9 | 51.3 |
| Longest stay of the switch gate between 0.3 and 0.8 V from en rising, ps | at most 205 | 16.1 | 27.9 | 26.0 | 10.5 | 12.3 |
| Start-up settling, ns | at most 1000 | 572 | 696 | 684 | 455 | 464 |
| Buffer loop phase margin, deg | at least 45 | 84.2 | 83.0 | 80.3 | 87.8 | 91.5 |
| Switch gate with en high, no carrier, V | at most 0.1 | 7.1e-08 | 1.2e-07 | 1.7e-09 | 1.1e-07 | 5.7e-06 |
| Cascode gate, peak to peak while switching, mV | at most 50 | 37.1 | 27.0 | 28.2 | 49.77 | 48.5 |

Figures in bold miss their row, and each stands on signoff/pending with its reason. Over the ten mismatch samples at tt the drain efficiency lies from 32.12 to 32.25 %. The cascode gate average stays within -1.19 to -0.57 mV of the divider level and drifts by at most 0.018 mV over the measured cycles, and the buffer input drifts by at most 0.32 mV. The cascode gate swing keeps only 0.23 mV of margin at ff_cold, after the predriver's duty trim (doc/failures.rst, note 26). All of these come from the extracted core. vdd_drv draws 16.4 mW at tt (buffer, trimmed predriver and final driver together), against 18.4 mW before the predriver was halved, and the overall efficiency meets its row at tt only. The pa_core configuration's own row, core_pout, gives 8.76 dBm at ss_hot (extracted, same CI run), and that configuration ended in SIGNOFF PASS. The drawn core passes DRC with zero errors in the kit's KLayout deck and matches its schematic in LVS (same CI run, 101,450 um2).

Every packet now starts through the soft start (section 3, and the datasheet's section 7), which ramps the pulses at ff_cold and tt but not at ss_hot (below). The stress peaks from t = 0 are within 0.052 V of the steady peaks on the sg13_hv device at ff_cold, where the first cut's first pulses reached 3.53 V against 2.26 V steady, and the sg13_hv device now sees at most 2.34 V in the pa bench and 2.47 V across the release bench's packet starts and ends. The sg13_lv first-pulse peak stays 0.176 V over its steady peak with vdd25 at 2.4 V, because the idle mid node sits at vdd_pa and the first gate edge lifts it (doc/failures.rst, note 22); it stays under its 1.5 V row at 1.422 V.

The model (`powtank.model`, section 5) is run by the model bench at each corner, on the same extracted core, beside a whole-IP transient of its own (the pa bench's deck). Its figures below come from the same CI run. The model meets its 1 dB agreement row at every corner, and its spread of output power over the five corners is 2.57 dB against the 4 dB goal.

| Corner | Model output power, dBm | Transistor output power, dBm | Error, dB | Model drain eff., % | Transistor drain eff., % |
|---|---|---|---|---|---|
| tt | 10.76 | 10.93 | 0.17 | 26.0 | 32.2 |
| ss_hot | 8.98 | 8.74 | 0.24 | 23.4 | 27.8 |
| ss_cold | 9.68 | 9.38 | 0.30 | 26.4 | 31.4 |
| ff_cold | 11.54 | 11.82 | 0.28 | 25.8 | 32.0 |
| ff_hot | 11.12 | 11.41 | 0.29 | 24.0 | 29.6 |

The model reads drain efficiency 5 to 6 points low, because its cascode drain law leaves out the coupling of the drawn drain-to-mid wiring and the finite gate edge (doc/failures.rst, note 19). It holds the stage at its steady state and has no packet start, so the stress rows are judged on the transistors only.

Two circuit faults and one layout fault are planted in copies of the project by `signoff run`, and each must be caught. C2 drawn at the drain shunt's size (tests/faults/c2_shunt_size.patch) drops the output power at tt to -11.2 dBm (model bench at tt on the patched copy, 2026-12-23, before the soft start) and must fail the typical output power row. R2 of the soft start drawn with its width and length swapped (tests/faults/en_rc_swapped.patch) takes the ramp away and puts 1.19 V more across the sg13_hv device in the first pulses than in steady state at ff_cold (hand run of the pa deck on the patched copy, extracted core), so it must fail the first-pulse row start_excess_hv. Both were caught in the CI run above. The pd resistor's swap, planted before the soft start, is no longer a fault that the circuit shows, because a pd release now runs the same ramp (doc/failures.rst, note 23). The cut mid-node strap (tests/faults/mid_strap_cut.patch) must fail LVS of pa_core, and did.

The datasheet (doc/datasheet.rst) gives the pins and modes, every row with its least, typical and greatest figure, the design point and network, the loss split, the packet start, stress, start-up, the waveforms and the layout. powtank has no logic (en and pd are plain transistor gates), so it has no logic testbench, Icarus reset test or OpenROAD flow.

The benches were also run at four crossings of the specification's ranges, outside CI (`make crossings`, 2026-12-24, extracted core, with the benches' earlier 2 ps step cap, written to doc/crossings.csv with every figure). Each takes the tt deck that signoff writes and changes only its model corners, temperature and rails. The table below gives the main figures, with those that miss their row in bold.

| Crossing | Process, passives, temperature, rails | Output power, dBm | Drain eff., % | Overall eff., % | Peak VDS lv / hv, V | Packet peak lv / hv, V | Gate rise / fall, ps | Last pulse after en falls, ns | Phase margin, deg |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss, wcs, -20 C, 1.32 V and 2.6 V | 12.04 | 33.6 | 23.6 | 1.435 / 2.636 | 1.439 / 2.688 | **36.9** / **32.9** | 0.226 | 81.5 |
| ff_hot_1v08 | ff, bcs, 85 C, 1.08 V and 2.4 V | 9.20 | **27.0** | **18.3** | 1.238 / 1.520 | 1.227 / 1.599 | **39.9** / **38.4** | 0.221 | 86.5 |
| ff_wcs_cold | ff, wcs, -20 C, 1.32 V and 2.6 V | 12.21 | 32.8 | 23.1 | 1.420 / 2.478 | 1.422 / 2.486 | 28.0 / 25.5 | 0.153 | 90.2 |
| ss_bcs_hot | ss, bcs, 85 C, 1.08 V and 2.4 V | 8.54 | **29.5** | **19.0** | 1.167 / 2.072 | 1.169 / 1.867 | **55.7** / **52.5** | 0.352 | 82.2 |

The start-up bench was not run at the crossings on this design: its five runs take about an hour of core time, and were left out of this crossing run (`python3 -m powtank.crossings --benches pa release idle stability`); the start-up figures at the crossings in earlier records were taken before the soft start. Every block keeps working at the crossings. The rows that miss there are those that already miss at the locked corners (drain and overall efficiency, and the edges). The stress peaks stay under 1.5 V and 3.6 V at every crossing (at most 1.439 V and 2.688 V, at ss_cold_1v32, where the drain also swings highest, to 3.93 V in the release bench). At ss_bcs_hot, as at ss_hot, the packet starts without a ramp (see below), and its first pulses put 0.78 V more on the sg13_hv device than in steady state, at 2.07 V in all. The slowest last pulse after en falls is 0.352 ns, at ss_bcs_hot.

The waveforms of the pa bench with the extracted core were read over the last ten carrier periods and over the first 30 after en rises (`python3 -m powtank.plots waves` and `python3 -m powtank.plots waves packet --corner ss_hot`, the parts of `make plots` that run the pa bench, 2026-12-24, on commit c5001c2; the model plot was not run again; doc/waves_tt.png, doc/waves_ss_hot.png and doc/packet_start.png, read from the runs' waveform files). At tt the switch gate is high for 50.7 % of the period, with edges of 39 and 35 ps; it reaches 1.249 V, 49 mV over its rail, before its fall and -48 mV before its rise. When the switch opens the drain rises to a 3.02 V peak about 125 ps after the gate falls, and it is still at 1.45 V and falling at 20 V/ns when the gate crosses half its rail on the way up, so the stage switches hard rather than at zero voltage: this is the best periodic point of the search, not a class-E point, which the cascode cannot reach at this power. The mid node peaks at 1.20 V while the switch is off and is at 1.14 V at turn-on. The cascode gate moves 37 mV peak to peak around 1.999 V, and its average drifts by under 0.02 mV over the measured cycles. At ss_hot, the worst corner, the drain peaks at 2.62 V about 106 ps after the gate falls and is at 0.84 V at turn-on, falling at only 2.0 V/ns; the mid node peaks at 1.04 V and is at 1.00 V at turn-on, above the drain, so the sg13_hv device conducts from the mid node back into the drain just before the sg13_lv device turns on. The gate is high for 49.6 % of the period, with 56 and 54 ps edges, and reaches 1.132 V and -57 mV. The cascode gate moves 27 mV around 1.919 V.

Over the first 30 periods after en rises (doc/packet_start.png, same runs), the soft start ramps at ff_cold: the first switch-gate pulse comes in period 7 at 24 % duty, the pulses pass 45 % from period 12 and reach their steady 51 % in period 16, nine periods after the first (at tt the pulses run from 10 % in period 11 to 49 % in period 17, same plots run). The drain peaks at 3.53 V in period 8 and at 3.58 V in period 17, as the full-strength path comes in, against 3.53 V steady; the mid node, which idles at vdd_pa (1.32 V), is lifted to 1.42 V by the first gate edge and settles at 1.38 V peak. At ss_hot there is no ramp: no pulse reaches the switch gate before period 20, and the first, in period 20, already has 48 % duty and puts 3.14 V on the drain against 2.62 V steady (2.06 V across the sg13_hv device, 0.48 V over its steady peak; the stress rows are judged at the fast corners only). No gate pulse stays between 0.3 and 0.8 V for longer than 28 ps in either ramp. At ff_cold in steady state the drain is still at 2.59 V and falling at 27 V/ns when the gate turns on, and the gate reaches 1.365 V; the cascode gate moves 49.8 mV around 2.079 V, the corner that holds the cascode swing row to 0.23 mV of margin in the CI run of commit 4702550.

The schematic core now holds one instance per drawn switch finger, with the extracted diffusions and strap loads (doc/failures.rst, note 25). At tt it gave 11.02 dBm and 31.94 % drain efficiency against 11.03 dBm and 31.89 % with the extracted core (`signoff sim` of the pa bench at tt, both ways, 2026-12-24, on the soft-started predriver before the duty trim of note 26), where the schematic switch of 14 instances had read 29.4 % against 32.2 %. After the duty trim the schematic core gives 10.92 dBm and 32.23 % at tt against 10.93 dBm and 32.19 % extracted (`signoff sim --schematic` of the pa bench at tt with no mismatch samples, 2026-12-24, against the CI run of commit 68b0f7d; both with the benches' earlier 2 ps step cap, and the schematic run was not repeated after the step change of doc/failures.rst, note 27, which moved the extracted figures at tt by 0.001 dB and 0.01 points). One pa run at tt on the extracted core now takes 143 s of ngspice on one thread with nothing else running (the tt deck of the CI run of commit 4702550, run by hand, 2026-12-24), against 178 s before the probe, the settling and the step were shortened, and about three and a half minutes with eight runs side by side in CI; a schematic pa run at tt took about 2 minutes with the earlier step, since the switch is drawn finger by finger.

## 3. Pins

The IP has the pins below. Both 1.2 V pins are tied to one rail on the chip and are separate so that the stage and the drive can be metered apart.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 0 dBm, 50 ohm source | carrier, AC-coupled inside |
| rf_out | output | 50 ohm | carrier output |
| en | input | 0 / vdd_drv | high: the switch follows the carrier; low: the switch gate is held low |
| pd | input | 0 / vdd_drv | high: buffer and drivers draw no current, switch gate held low |
| vdd_pa | supply | 1.08 to 1.32 V | drain feed through L1 |
| vdd_drv | supply | 1.08 to 1.32 V | buffer, predriver and driver |
| vdd25 | supply | 2.4 to 2.6 V | cascode divider, biased in every mode |
| vss | ground | 0 V | common ground and substrate |

The supplies may come up in any order with en low or pd high. en may rise, with pd low, only from 1 us after vdd25 has reached 2.4 V, because the cascode gate settles within about 700 ns of the release at the slowest corner (startup bench).

A packet starts through a soft start. en reaches the predriver's gating stage through an RC of an rppd (about 43 kohm) and a cap_cmim (en_slow), which opens a weak gating path first, so that at ff_cold and tt the switch-gate pulses grow over several carrier periods before the full-strength path is switched in by en_slow regenerated through two inverters (at ss_hot the first pulse already has 48 % duty; section 2). The rules that follow keep every packet on that start:

- The carrier runs before en rises and before pd is released.
- The carrier does not stop or pause while en is high. en high without a carrier is a static state only: the switch gate then stays low (row gate_idle, idle bench), but a carrier that appears under a settled en starts the stage without the ramp.
- After en falls the carrier runs on for the delay to the last switch-gate pulse plus 1.4 ns, because the switch gate stays high for about 1.4 ns after the carrier ends. That delay is at most 0.352 ns at the slowest crossing of the ranges (ss_bcs_hot: slow transistors, bcs passives, 85 C, 1.08 V, `make crossings`). en_slow is emptied as en falls, so a packet after any en gap starts from the bottom of the ramp.
- pd may be released with en high and the carrier on: the predriver sees pd through an RC of about 9 ns, which holds en_slow low until it lets go, so the stage runs the same ramp once the buffer has settled. pd may also be asserted in the middle of a packet (release bench).
- While pd and en are both high, en draws about 30 uA (vdd_drv across the 43 kohm rppd) into the clamp that holds en_slow low.

## 4. Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice with the kit's OSDI models, xschem, Magic, KLayout's Python module, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. `signoff` judges every bench over the locked corners and rows; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

Run the whole PA at the typical corner and print its figures:

```
make pa
```

The measures of the decks (Fourier power, supply powers, edges, settling, phase margin, peaks and bias drift) are ngspice control scripts under benches/measure/, sourced from `$ROOT`. signoff fills in `$ROOT`, so a deck run by hand with ngspice needs `ROOT` set to the project's root in the environment. Each measure has a known-answer test deck under tests/cases/, run by the tests below, and each refuses a missing vector, a window outside the run or another garbled input with an `Error:` line and a non-zero exit.

Run the tests, which is what CI calls:

```
make test
```

CI (.ci/run) installs what it needs, builds the netlists and the drawn core, and runs `make test` beside `signoff run` of both configurations, on a fresh clone with an empty HOME. The three run side by side to keep CI within 30 minutes on 8 cores, and their logs are printed in order after. signoff times every bench by the clock, so nothing in CI runs at a lower priority. The fresh-clone run of commit 4702550 (2026-12-24) took 27 min 1 s on 8 cores and ended with exit status 0: its tests gave 273 passed and 1 expected failure, pa_core ended in SIGNOFF PASS, and powtank ended in SIGNOFF OPEN with every failure on the pending list, the goals met and both planted circuit faults caught. With the soft start the runs of commits 68b0f7d and 213c036 had taken 35 min 29 s and 38 min 25 s. The switching passes of the pa and release benches and the core bench now run at a truncation-error factor of 14 with a 3 ps step cap, the pa probe at a 4 ps cap and the start-up bench's carrier case at a reltol of 1e-3, each against a finer setting in doc/failures.rst, note 27, and the datasheet's section 3 gives how far the figures moved. The release bench's four runs of eight to nine minutes start after every run of the locked rows, and with the planted faults' three pa runs they set the end of the run; the pa bench's probe pass starts with en already high and averages cycles 4 to 10, and six cycles settle after the ramp.

Other targets: `make size` (the sizing sweep, section 5), `make search` (the ideal-drive transistor search of the stage, an analysis on which no row is judged, written to doc/search.csv), `make crossings` (the benches at the crossings of the ranges, outside CI, written to doc/crossings.csv), `make layout` and `make picture` (the drawn core and doc/pa_core_layout.png), `make model CORNER=tt` (the model bench at one corner), `make plots` (the datasheet's plots and doc/model_sweep.csv, about 25 minutes), `make signoff` and `make netlists`.

## 5. Sizing

`make size` sweeps the sg13_lv width (300 to 700 um), the sg13_hv to sg13_lv ratio (1.4 to 2.9) and the cascode divider tap (4/5, 5/6, 6/7) at POUT 11.2 mW at the port with Q = 10. It takes an exact class-E point where one reaches the power, and otherwise asks for the best periodic point of (8), (9) and (11) by name and prints it as such, with the drain voltage and slope left at turn-on. No exact point reaches the power with this cascode (at most 9.23 mW at the chosen size), so the design point is of the second kind. It chose 600 um under 840 um at 2.000 V, with 29.9 % predicted at 11.20 mW, L1 2.33 nH, R_L 36.1 ohm, 0.95 V left at turn-on and the stress rows held at 1.32 V (3.11 V on the sg13_hv device, 1.23 V on the sg13_lv device). These figures come from the sizing model at tt and 27 C, in a run of 8.5 minutes.

The schematic values come from the ideal-drive transistor search (`make search`, doc/search.csv, 129 points, run on the schematic switch of 14 sg13_hv instances before it was matched to the drawn fingers; it is run again with the re-centring), which also counts the drive chain's power against the total DC power row: 600 um of sg13_lv under 1236 um of sg13_hv, L1 2.525 nH, R_L 29 ohm, a branch reactance of -2 ohm and the 4/5 tap. The sizing model puts the optimum at a lower ratio with nearly the same efficiency, because its optimum is flat in ratio and it does not count the driver. Where the two differ the transistor search was followed.

The model (`powtank.model`) holds the stage and network fixed and solves their periodic steady state at any corner, with conditions (8), (9) and (15) of the finite-resistance reference, section II, and without the class-E conditions (10), which hold only at a design point. L1's series loss sits in the feed equation, the losses of L2, the match and the trap in the branch impedance, and the drain voltage left at turn-on discharges through the on-state channels inside the same solution. The switch is the two-region cascode drain law that `make size` uses, with Rs and the drain charge taken from ngspice runs of the drawn pa_core at the corner, and the network values are read from the pa_network netlist. After the chosen point `make size` prints the model at the five locked corners: 10.49, 8.45, 9.30, 11.58 and 10.98 dBm at tt, ss_hot, ss_cold, ff_cold and ff_hot, a spread of 3.14 dB against the 3.5 dB aim (sizing model on the schematic switch of 14 sg13_hv instances and the designed network, one run of 22 minutes, before the schematic switch was matched to the drawn one; `make size` was not run again on the matched switch).

## 6. Files

| Path | Content |
|---|---|
| xschem/ | the six leaf cells |
| layout/ | the Magic Tcl script of the drawn core, the EXTBlock patch and the picture script |
| spice/ | pa_core and powtank_pa, the two SPICE levels above the cells |
| benches/ | pa, startup, release, idle, stability and core decks; benches/measure/ holds the measures that they share |
| powtank/ | the class-E equations (circuit, drain, piecewise, conditions, solver, gathered in classe), the network, the switch extraction, the model, `make size`, `make search`, `make crossings` and `make plots` |
| tests/ | pytest suite; tests/cases/ holds inputs written for it, tests/faults/ the planted faults |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | datasheet and its plots, design review table, design failures, and the records of `make search`, `make crossings` and `make plots` |
