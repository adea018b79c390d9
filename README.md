<!-- ------------------------------------------------------------------
     README.md   powtank class-E PA IP on IHP SG13G2
     ------------------------------------------------------------------ -->

# powtank

powtank is a 2.44 GHz class-E power amplifier IP on IHP SG13G2 for the radio of a coin-cell wearable patch. It delivers 10 dBm into 50 ohm from a 1.2 V drain rail (1.08 to 1.32 V), with the cascode gate taken from the 2.5 V rail (2.4 to 2.6 V), over -20 to 85 C. A 0 dBm carrier from a 50 ohm source is squared by a self-biased inverter, gated by en and pd in a predriver, and sharpened by a tapered driver that switches a cascode of an sg13_lv nMOS under an sg13_hv nMOS. A lumped DC-feed and output network with a 4.88 GHz trap turns the drain waveform into the output. The switch width, the DC-feed inductance and the network come from the class-E solution with finite switch-on resistance and finite DC-feed inductance (Wang, Larson and Asbeck, "Improved Design Technique of a Microwave Class-E Power Amplifier with Finite Switching-on Resistance", section II), solved by `make size` on Rs and Cds from ngspice runs of the switch.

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

The core (final driver, switch pair, divider and decoupling) is drawn and extracted, and every row of the whole IP is simulated with the extracted core beside the schematic buffer, predriver and network. The figures below come from one `signoff run signoff/powtank.toml` in a fresh-clone `.ci/run` of commit 9a90e4b (2026-12-23, empty HOME), which ended in SIGNOFF OPEN with every failure on the pending list. The stress rows are judged at the fast corners only, each over vdd25 of 2.4 and 2.6 V, and the table gives the worse of the two. Note that signoff's own table marks every row of this configuration "on the schematic", because the buffer, predriver and network stay schematic. The pa_core netlist in each of its decks is the Magic extraction. `signoff run signoff/powtank.toml --release` was run once, on commit ad0e62d (2026-12-23, extracted core, 28 min on 8 cores), and ended in SIGNOFF FAIL with exit status 1. Its spec check passed 18 of 22 rows and failed drain_eff (27.9 % at ss_hot), overall_eff (18.1 % at ss_hot), gate_rise (53.6 ps at ss_hot) and gate_fall (51.5 ps at ss_hot), the four rows of the pending list, with the same figures as the CI run above. Its goals (model spread 2.57 dB) and both planted faults passed. A release takes no pending row, and none of the four is granted out of reach in the locked file, so the IP is not released. Every unmet row stands in signoff/pending with its reason. The sign-off command `signoff` is needed by the project; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure stands on the pending list.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, dBm | at least 10 at tt, 8 elsewhere | 10.91 | 8.84 | 9.48 | 11.78 | 11.36 |
| Drain efficiency at the port, % | at least 30 | 32.2 | **27.9** | 31.5 | 32.2 | **29.9** |
| Overall efficiency, % | at least 22 | **21.5** | **18.1** | **20.5** | **21.3** | **19.5** |
| Total DC power, mW | at most 60 at tt | 57.4 | 42.4 | 43.3 | 70.9 | 70.1 |
| Second harmonic at the port, dBc | at most -25 | -49.4 | -43.7 | -43.2 | -39.7 | -39.9 |
| Peak VDS of the sg13_lv device, V | at most 1.5 at ff | | | | 1.48 | 1.45 |
| Peak VDS of the sg13_hv device, V | at most 3.6 at ff | | | | 3.53 | 3.33 |
| Peak VDS of sg13_lv from a pd release, V | at most 1.5 at ff | 1.30 | 1.17 | 1.19 | 1.47 | 1.43 |
| Peak VDS of sg13_hv from a pd release, V | at most 3.6 at ff | 2.77 | 2.09 | 2.24 | 3.53 | 3.31 |
| Switch gate, rise / fall, ps | at most 30 | **37.2 / 33.4** | **53.6 / 51.5** | **48.5 / 47.6** | 26.3 / 24.0 | 29.6 / 28.0 |
| Switch-gate duty, % | | 50.2 | 50.4 | 49.9 | 50.1 | 50.3 |
| Start-up settling, ns | at most 1000 | 572 | 696 | 684 | 455 | 464 |
| Buffer loop phase margin, deg | at least 45 | 73.9 | 74.6 | 73.1 | 76.1 | 80.6 |
| Switch gate with en high, no carrier, V | at most 0.1 | 8e-8 | 1.2e-7 | 2e-9 | 1.1e-7 | 5.7e-6 |

Figures in bold miss their row. Over the ten mismatch samples at tt the drain efficiency lies from 32.21 to 32.34 %. The cascode gate moves at most 49.5 mV peak to peak while switching (ff_cold, against 50 mV), its average stays within 0.06 mV of the divider level and drifts by under 0.01 mV, and the buffer input drifts by at most 0.27 mV. All of these come from the extracted core. The pa_core configuration's own row, core_pout, gives 8.70 dBm at ss_hot (extracted, same CI run), and that configuration ended in SIGNOFF PASS.

The drawn core passes DRC with zero errors in the kit's KLayout deck and matches its schematic in LVS (same CI run, 101,450 um2). Both stress peaks fall in the first pulses of a packet, about 0.5 ns after en rises, and leave little margin at ff_cold: 1.48 V on the sg13_lv device with vdd25 at 2.6 V, and 3.53 V on the sg13_hv device with vdd25 at 2.4 V. The drain efficiency row misses at ss_hot and ff_hot, the overall efficiency row at every corner, and the switch-gate edge rows at tt and at both slow corners, because faster edges would cost the total DC power row (doc/failures.rst, notes 10 and 16).

The model (`powtank.model`, section 5) is run by the model bench at each corner, on the same extracted core, beside a whole-IP transient of its own. Its figures below come from `make plots` (2026-12-23, record doc/model_sweep.csv). The model meets its 1 dB agreement row at every corner, and its spread of output power over the corners, supply and temperature is under the 4 dB goal.

| Corner | Model output power, dBm | Transistor output power, dBm | Error, dB | Model drain eff., % | Transistor drain eff., % |
|---|---|---|---|---|---|
| tt | 10.76 | 10.91 | 0.15 | 26.0 | 32.2 |
| ss_hot | 8.98 | 8.84 | 0.14 | 23.4 | 27.9 |
| ss_cold | 9.68 | 9.48 | 0.21 | 26.4 | 31.5 |
| ff_cold | 11.54 | 11.78 | 0.24 | 25.8 | 32.2 |
| ff_hot | 11.12 | 11.36 | 0.25 | 24.0 | 29.9 |

The spread of the model's output power is 2.57 dB over the five corners, the figure that the goal judges, and 2.79 dB over all 13 runs of the record, which add the supply from 1.08 to 1.32 V and the temperature from -20 to 85 C at tt.

The model reads drain efficiency 5 to 6 points low, because its cascode drain law leaves out the coupling of the drawn drain-to-mid wiring and the finite gate edge (doc/failures.rst, note 19). Its packet-start stress also reads low, so the stress rows are judged on the transistors only.

Two circuit faults and one layout fault are planted in copies of the project by `signoff run` and must each be caught. C2 drawn at the drain shunt's size (tests/faults/c2_shunt_size.patch) drops the output power at tt to -11.2 dBm on the transistors and -11.1 dBm on the model (model bench at tt on the patched copy), and must fail the typical output power row. The pd resistor drawn with its width and length swapped (tests/faults/pd_rc_swapped.patch) lets pd reach the gating stage at once, and puts 7.35 V across the sg13_hv device at ff_cold (release bench on the patched copy), so it must fail the packet stress row. The cut mid-node strap (tests/faults/mid_strap_cut.patch) must fail LVS of pa_core.

The datasheet (doc/datasheet.rst) gives the pins and modes, every row with its least, typical and greatest figure, the design point and network, the loss split, stress, start-up, the waveforms and the layout. powtank has no logic (en and pd are plain transistor gates), so it has no logic testbench, Icarus reset test or OpenROAD flow.

The benches were also run at four crossings of the specification's ranges, outside CI (`make crossings`, 2026-12-23, extracted core, written to doc/crossings.csv with every figure). Each takes the tt deck that signoff writes and changes only its model corners, temperature and rails. The table below gives the main figures, with those that miss their row in bold.

| Crossing | Process, passives, temperature, rails | Output power, dBm | Drain eff., % | Overall eff., % | Peak VDS lv / hv, V | Gate rise / fall, ps | Settling, ns | Phase margin, deg |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | ss, wcs, -20 C, 1.32 V and 2.6 V | 12.02 | 33.7 | 22.8 | 1.44 / 3.28 | **35.3 / 31.7** | 683 | 71.1 |
| ff_hot_1v08 | ff, bcs, 85 C, 1.08 V and 2.4 V | 9.15 | **27.3** | **17.8** | 1.27 / 2.30 | **37.8 / 36.5** | 466 | 76.4 |
| ff_wcs_cold | ff, wcs, -20 C, 1.32 V and 2.6 V | 12.18 | 33.0 | 22.4 | 1.47 / 3.33 | 26.7 / 24.3 | 685 | 79.0 |
| ss_bcs_hot | ss, bcs, 85 C, 1.08 V and 2.4 V | 8.61 | **29.5** | **18.3** | 1.17 / 2.09 | **53.4 / 50.4** | 464 | 73.9 |

Every block keeps working at the crossings. The only rows that miss there are those that already miss at the locked corners (drain and overall efficiency, and the edges), and their pending reasons give these figures too. The stress peaks, including those from a pd release, stay under 1.5 V and 3.6 V at every crossing (at most 1.47 V and 3.33 V, at ff_wcs_cold).

The waveforms of the pa bench at tt with the extracted core were read over the last ten carrier periods (`make plots`, 2026-12-23, doc/waves_tt.png). The switch gate is high for 50.2 % of the period, with edges of 37 and 33 ps. When the switch opens the drain rises to a 3.01 V peak about 127 ps after the gate falls, and it is at 1.40 V when the gate turns on again, so the stage switches hard rather than at zero voltage. This is the best periodic point of the search, not a class-E point, which the cascode cannot reach at this power. The mid node rises to 1.20 V while the switch is off and is at 1.15 V at turn-on. The switch gate reaches 1.26 V, 60 mV over its rail, before its fall and -63 mV before its rise. The cascode gate moves 37 mV peak to peak around 2.000 V, and its average drifts by under 0.1 mV over the measured cycles. The first pulses after en rises put 4.05 V on the drain at tt. At ss_hot, the worst corner, the same shapes hold at lower levels (`make plots`, 2026-12-23, extracted core, doc/waves_ss_hot.png). The drain peaks at 2.64 V about 107 ps after the gate falls and is at 0.85 V, still falling at 3.4 V/ns, when the gate turns on. The mid node peaks at 1.05 V and is at 1.01 V at turn-on, above the drain, so the sg13_hv device conducts back into the drain just before the sg13_lv device turns on. The gate is high for 50.4 % of the period, with 54 and 51 ps edges, and reaches 1.14 V before its fall and -70 mV before its rise. The cascode gate moves 27 mV around 1.92 V. One pa run at tt takes about 172 s of ngspice on one thread with the extracted core. pa_switch brings its mid node out as a port, so the benches probe the same net (mid) in the schematic core and in the extracted one, and every bench also runs with `signoff sim --schematic`. At tt the schematic core gives 10.85 dBm, 29.4 % drain efficiency, 20.8 % overall efficiency and switch-gate edges of 31.2 and 25.8 ps, against 10.91 dBm, 32.2 %, 21.5 %, 37.2 and 33.4 ps with the extracted core (`signoff sim` of the pa bench at tt, both ways, 2026-12-23). The drawn gate wiring adds capacitance that slows the edges by 6 to 8 ps, and the drawn sg13_hv devices carry less gate resistance than the schematic's 14 instances (doc/failures.rst, note 16). The model bench on the schematic core agrees with its transistors within 0.22 dB at tt (same day).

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

The supplies may come up in any order with en low or pd high. en may rise, with pd low, only from 1 us after vdd25 has reached 2.4 V, because the cascode gate settles within about 570 ns of the release at tt (startup bench). pd may be released with en high and the carrier on: the predriver sees pd through an RC of about 9 ns, so the stage starts once the buffer has settled (release bench). en must fall before the carrier stops, because the switch gate stays high for about 1.4 ns after the carrier ends.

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

CI (.ci/run) installs what it needs, builds the netlists and the drawn core, and runs `make test` beside `signoff run` of both configurations, on a fresh clone with an empty HOME. The three run side by side to keep CI within 30 minutes on 8 cores, and their logs are printed in order after. A fresh-clone run of commit 1e8abbd (2026-12-23), after the model, the measure tests and the circuit faults were added, gave the same transistor figures as the run of 9a90e4b in section 2. In it the model agreement row was met at every corner, the spread goal was met at 2.57 dB, both planted circuit faults were caught, and the run again ended in SIGNOFF OPEN with every failure on the pending list. That run took 30 min 24 s with the three one after another, so they were put side by side. A fresh-clone run of commit f3b871e with that change took 29 min 27 s and ended the same way (pa_core SIGNOFF PASS, powtank SIGNOFF OPEN, exit 0). A fresh-clone run of commit e837f83 ended the same way but took 30 min 50 s, of which the powtank configuration alone took 30 min 39 s. The pa bench now lets the stage settle for 30 carrier cycles after en rises rather than 50, which cuts one run at tt from 211 to 172 s (two runs side by side on one thread each). At all five corners and both vdd25 ends the 30-cycle runs gave the same output power, efficiencies, DC power, stress peaks, edges and cascode drift as the CI run of e837f83 to the printed digits, the second harmonic within 0.05 dB and the cascode offset within 0.04 mV, and the same worst cascode swing (49.5 mV) and buffer drift (0.27 mV) (`signoff sim` of the pa bench at each corner, 2026-12-23, extracted core). Running the tests and the pa_core configuration at a lower priority (nice 10) was tried in a fresh-clone run of 76d111a and dropped, because signoff times a bench by the clock: the core bench of pa_core, starved of cores, passed its 10-minute limit at tt and that configuration failed. A fresh-clone run of commit 398832f, with the 30-cycle pa bench and every part at normal priority, took 26 min 14 s on 8 cores and ended with exit status 0. Its tests gave 246 passed and 1 expected failure, pa_core ended in SIGNOFF PASS, and powtank ended in SIGNOFF OPEN. For powtank, 18 of 22 spec rows passed, with every failure on the pending list, the goals passed (spread 2.57 dB) and the faults passed 2 of 2. Its pa figures were those of the results table. A last fresh-clone run of commit d204b05, after the waveform plots were redrawn, took 24 min 7 s and ended the same way.

Other targets: `make size` (the sizing sweep, section 5), `make search` (the ideal-drive transistor search of the stage, an analysis on which no row is judged, written to doc/search.csv), `make crossings` (the benches at the crossings of the ranges, outside CI, written to doc/crossings.csv), `make layout` and `make picture` (the drawn core and doc/pa_core_layout.png), `make model CORNER=tt` (the model bench at one corner), `make plots` (the datasheet's plots and doc/model_sweep.csv, about 25 minutes), `make signoff` and `make netlists`.

## 5. Sizing

`make size` sweeps the sg13_lv width (300 to 700 um), the sg13_hv to sg13_lv ratio (1.4 to 2.9) and the cascode divider tap (4/5, 5/6, 6/7) at POUT 11.2 mW at the port with Q = 10. It takes an exact class-E point where one reaches the power, and otherwise asks for the best periodic point of (8), (9) and (11) by name and prints it as such, with the drain voltage and slope left at turn-on. No exact point reaches the power with this cascode (at most 9.23 mW at the chosen size), so the design point is of the second kind. It chose 600 um under 840 um at 2.000 V, with 29.9 % predicted at 11.20 mW, L1 2.33 nH, R_L 36.1 ohm, 0.95 V left at turn-on and the stress rows held at 1.32 V (3.11 V on the sg13_hv device, 1.23 V on the sg13_lv device). These figures come from the sizing model at tt and 27 C, in a run of 8.5 minutes.

The schematic values come from the ideal-drive transistor search (`make search`, doc/search.csv, 129 points), which also counts the drive chain's power against the total DC power row: 600 um of sg13_lv under 1236 um of sg13_hv, L1 2.525 nH, R_L 29 ohm, a branch reactance of -2 ohm and the 4/5 tap. The sizing model puts the optimum at a lower ratio with nearly the same efficiency, because its optimum is flat in ratio and it does not count the driver. Where the two differ the transistor search was followed.

The model (`powtank.model`) holds the stage and network fixed and solves their periodic steady state at any corner, with conditions (8), (9) and (15) of the finite-resistance reference, section II, and without the class-E conditions (10), which hold only at a design point. L1's series loss sits in the feed equation, the losses of L2, the match and the trap in the branch impedance, and the drain voltage left at turn-on discharges through the on-state channels inside the same solution. The switch is the two-region cascode drain law that `make size` uses, with Rs and the drain charge taken from ngspice runs of the drawn pa_core at the corner, and the network values are read from the pa_network netlist. After the chosen point `make size` prints the model at the five locked corners: 10.49, 8.45, 9.30, 11.58 and 10.98 dBm at tt, ss_hot, ss_cold, ff_cold and ff_hot, a spread of 3.14 dB against the 3.5 dB aim (sizing model on the schematic switch and the designed network, one run of 22 minutes).

## 6. Files

| Path | Content |
|---|---|
| xschem/ | the six leaf cells |
| layout/ | the Magic Tcl script of the drawn core, the EXTBlock patch and the picture script |
| spice/ | pa_core and powtank_pa, the two SPICE levels above the cells |
| benches/ | pa, startup, release, stability and core decks; benches/measure/ holds the measures that they share |
| powtank/ | the class-E equations (circuit, drain, piecewise, conditions, solver, gathered in classe), the network, the switch extraction, the model, `make size`, `make search`, `make crossings` and `make plots` |
| tests/ | pytest suite; tests/cases/ holds inputs written for it |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | datasheet and its plots, design review table, design failures, and the records of `make search`, `make crossings` and `make plots` |
