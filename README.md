<!-- ------------------------------------------------------------------
     README.md   powtank class-E PA IP on IHP SG13G2
     ------------------------------------------------------------------ -->

# powtank

powtank is a 2.44 GHz class-E power amplifier IP on IHP SG13G2 for the radio of a coin-cell wearable patch. It delivers 10 dBm into 50 ohm from a 1.2 V drain rail (1.08 to 1.32 V), with the cascode gate taken from the 2.5 V rail (2.4 to 2.6 V), over -20 to 85 C. A 0 dBm carrier from a 50 ohm source is squared by a self-biased inverter, gated by en and pd in a predriver that ramps the switch-gate pulses at the start of a packet, and sharpened by a tapered driver that switches a cascode of an sg13_lv nMOS under an sg13_hv nMOS. A lumped DC-feed and output network with a 4.88 GHz trap turns the drain waveform into the output. The switch is sized by the class-E solution with finite switch-on resistance and finite DC-feed inductance (Wang, Larson and Asbeck, "Improved Design Technique of a Microwave Class-E Power Amplifier with Finite Switching-on Resistance", section II), solved by `make size` on Rs and Cds from ngspice runs of the switch, and the design point is set by a transistor search of the whole IP (`make search`). Each supply reaches its pin through the chip's routing (1 nH and 0.1 ohm in every bench), and the IP carries its own decoupling: cap_cmim on vdd_drv in the drawn core, and a damped cap_cmim bank on vdd_pa at the top of L1. powtank has no logic: en and pd are plain transistor gates, so it has no logic testbench, no Icarus reset test and no OpenROAD flow. The pins, modes, packet rules, design point and every figure are in the datasheet, doc/datasheet.rst.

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

The core (final driver, switch pair, divider and vdd_drv decoupling) is drawn and extracted, and every row of the whole IP is simulated with the extracted core beside the schematic buffer, predriver and network, with each supply fed through the chip's routing (1 nH and 0.1 ohm). The figures below come from the fresh-clone `.ci/run` of commit 9cb6b9d (2026-12-25, empty HOME, 21 min 47 s on 8 cores, 291 tests passed and 1 expected failure), whose `signoff run signoff/powtank.toml` ended in SIGNOFF OPEN with every failure on the pending list, signoff/pending, and whose `signoff run signoff/pa_core.toml` ended in SIGNOFF PASS. Only a run whose last line is SIGNOFF PASS is signed off. signoff's own table marks every row of the powtank configuration "on the schematic", because the buffer, predriver and network stay schematic; the pa_core netlist in each of its decks is the Magic extraction. The stress rows are judged at the fast corners only, each over vdd25 of 2.4 and 2.6 V, and the table gives the worse of the two. The IP is not released: on commit 0b21185, before the predriver change of doc/failures.rst, note 34, and the network change of note 35, `signoff run signoff/pa_core.toml --release` ended in SIGNOFF PASS, and `signoff run signoff/powtank.toml --release` in SIGNOFF FAIL (doc/runs.rst, section 2), because signoff cannot read the records of the locked overall-efficiency row (below), while the three own rows granted out of reach were printed as unmet and recorded. Drain efficiency also misses at one crossing of the ranges, and the power control (pa_supply, powtank_pc) is not built; all stand on signoff/pending. The two packet rows include a 5 ns pd pulse in a packet, released with en high, which the predriver now restarts through the soft start (doc/failures.rst, note 34).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Output power, dBm | at least 10 at tt, 8 elsewhere | 10.51 | 8.30 | 8.87 | 11.54 | 11.15 |
| Drain efficiency at the port, pa bench, % | at least 30 | 35.3 | 32.3 | 33.9 | 35.3 | 33.1 |
| Drain efficiency at the port, rails settled, % | at least 30 | 34.9 | 30.9 | 35.0 | 35.6 | 32.9 |
| Overall efficiency, % | at least 22 | 22.8 | **19.8** | **21.3** | 22.8 | **21.2** |
| Total DC power, mW | at most 60 at tt | 49.3 | 34.2 | 36.2 | 62.5 | 61.5 |
| Second harmonic at the port, dBc | at most -25 | -42.6 | -36.6 | -36.3 | -33.9 | -34.2 |
| Peak VDS of the sg13_lv device from t = 0, V | at most 1.5 at ff | | | | 1.43 | 1.40 |
| Peak VDS of the sg13_hv device from t = 0, V | at most 3.6 at ff | | | | 2.93 | 2.73 |
| First-pulse sg13_hv peak over the steady one, V | at most 0.2 at ff_cold | | | | 0.080 | |
| First-pulse sg13_lv peak over the steady one, V | at most 0.03 at ff_cold | | | | **0.149** | |
| Peak VDS of sg13_lv across a packet's start and end, V | at most 1.5 at ff | | | | 1.43 | 1.40 |
| Peak VDS of sg13_hv across a packet's start and end, V | at most 3.6 at ff | | | | 2.96 | 2.75 |
| Switch gate, rise / fall, ps | at most 30 | **44.4 / 36.7** | **63.3 / 56.7** | **57.9 / 52.8** | **31.5** / 26.4 | **34.5 / 30.6** |
| Switch-gate duty, % | 45 to 55 | 51.3 | 49.8 | 48.7 | 51.2 | 51.6 |
| Longest stay of the switch gate between 0.3 and 0.8 V from en rising, ps | at most 205 | 17.8 | 30.8 | 29.4 | 11.5 | 13.3 |
| Start-up settling, ns | at most 1000 | 571 | 696 | 684 | 454 | 464 |
| Buffer loop phase margin, deg | at least 45 | 80.7 | 82.7 | 80.3 | 77.0 | 79.7 |
| Switch gate with en high, no carrier, V | at most 0.1 | 7.1e-08 | 1.2e-07 | 1.7e-09 | 1.1e-07 | 5.7e-06 |
| Cascode gate, peak to peak while switching, mV | at most 50 | 36.2 | 26.9 | 28.1 | 47.4 | 46.1 |
| vdd_pa ripple at the pin, peak to peak, mV | at most 60 | 36.0 | 45.2 | 45.5 | 47.1 | 42.6 |
| vdd_drv ripple at the pin, peak to peak, mV | at most 60 | 44.3 | 40.7 | 41.0 | 51.0 | 47.1 |

Figures in bold miss their row, and each stands on signoff/pending with its reason. Over the ten mismatch samples at tt the drain efficiency lies from 35.17 to 35.36 %. The cascode gate average stays within -1.24 to -0.54 mV of the divider level and drifts by at most 0.03 mV over the measured cycles, and the buffer input drifts by at most 0.30 mV. The cascode gate swing has 2.6 mV of margin at ff_cold. All of these come from the extracted core. The pa_core configuration's own row, core_pout, gives 8.38 dBm at ss_hot (10.54 dBm at tt, 11.56 dBm at ff_cold), and the drawn core passes DRC with zero errors in the kit's KLayout deck and matches its schematic in LVS (same CI run).

Every supply now reaches its pin through 1 nH and 0.1 ohm, and the IP carries its own decoupling: 93 pF of cap_cmim on vdd_drv in the drawn core beside the final driver, and on vdd_pa at the top of L1 169 pF with a further 101 pF through a 2.5 ohm rppd that damps the routing's resonance (doc/failures.rst, notes 31 and 32). Fed through the routing with vdd_pa decoupled but no decoupling on vdd_drv, the IP gave 9.10 dBm and 38 % switch-gate duty at tt (note 31). The drain efficiency holds 30 % at every corner with the rails settled, with 0.85 points of margin at ss_hot (30.85 %). The settled bench, which gives that row of the project's own, measures 20 periods from 100 periods after the first switch-gate pulse, with the cascode gate started at its switching level. The pa bench reads 32.31 % there, because its window falls while the routing still hands the stage's current step over to the rail. C2 carries the series arm of the output match, so the match has no inductor of its own and saves that inductor's loss (note 35). The output power at ss_hot has 0.30 dB of margin in the pa bench (8.30 dBm) and 0.38 dB with the rails settled, with X at +4 ohm for the crossings of the ranges (note 33). The overall efficiency meets 22 % at tt (22.84 %) and ff_cold (22.85 %) and misses at the three other corners, because the drive chain takes a third of the DC power: at ss_hot 22 % would need about 39 % drain efficiency with this drive, against 19.76 % overall there, and three recorded attempts on the previous network (a smaller final driver, a higher R_L, both) reached at most 19.77 % (note 29). The locked row grants it out of reach, but signoff reads the row's out_of_reach entries as paths of record files, and the locked row gives its records as text, so signoff reports the row as one that cannot be judged; its pending reason says so and starts with 'tool:'. The switch-gate rise misses 30 ps at every corner and the fall at all but ff_cold, and the project's configuration grants both rows out of reach with three records each (doc/attempts/), because faster edges cost more drive than they return in efficiency (notes 10 and 28). The sg13_lv first-pulse row misses with vdd25 at 2.4 V, because the idle mid node sits at vdd_pa (note 22), and is granted out of reach the same way, while the absolute sg13_lv peak holds its 1.5 V row. Outside CI, the benches at four crossings of the ranges (`make crossings`, 2026-12-25, on the design of this run, datasheet section 11) miss drain efficiency at ff_hot_1v08, with 29.28 % in the pa bench's window and 29.99 % with the rails settled, listed on the pending list with three recorded attempts on the network (note 33). ss_bcs_hot now meets it (30.49 and 31.64 %) and its 8 dBm floor (8.33 dBm), every block keeps working at the crossings, and the stress peaks stay under their rows (at most 1.441 V and 3.182 V).

The model (`powtank.model`) holds the stage and network fixed and solves their periodic steady state at a corner with conditions (8), (9) and (15) of the finite-resistance reference, section II, without the class-E conditions (10), which hold only at a design point. L1's series loss sits in the feed equation, the losses of L2, the trap and any inductor of the match in the branch impedance, and the drain voltage left at turn-on discharges through the on-state channels inside the same solution. The switch is the two-region cascode drain law that `make size` uses, with Rs and the drain charge from ngspice runs of the drawn pa_core at the corner. The network's inductor and resistor values are read from the pa_network netlist by one short ngspice deck that prints them, and its cap_cmim units from their w and l; in place of the model's own SPICE expression reader, this left every figure that the model bench prints at tt unchanged (`signoff sim` of the model bench at tt before and after, 2026-12-24, extracted core) and model.py 16 lines shorter. The model is run by the model bench at each corner, on the same extracted core, beside a whole-IP transient of its own (the pa bench's deck). Its figures below come from the same CI run. It meets its 1 dB agreement row at every corner, and its spread of output power over the five corners is 2.72 dB against the 4 dB goal.

| Corner | Model output power, dBm | Transistor output power, dBm | Error, dB | Model drain eff., % | Transistor drain eff., % |
|---|---|---|---|---|---|
| tt | 10.30 | 10.51 | 0.22 | 28.8 | 35.3 |
| ss_hot | 8.52 | 8.30 | 0.22 | 25.5 | 32.3 |
| ss_cold | 9.16 | 8.87 | 0.29 | 28.9 | 33.9 |
| ff_cold | 11.24 | 11.54 | 0.30 | 29.5 | 35.3 |
| ff_hot | 10.82 | 11.15 | 0.33 | 26.8 | 33.1 |

The model reads drain efficiency 5 to 7 points low, because its cascode drain law leaves out the coupling of the drawn drain-to-mid wiring and the finite gate edge (doc/failures.rst, note 19). It holds the stage at its steady state and has no packet start, so the stress rows are judged on the transistors only.

Two circuit faults and one layout fault are planted in copies of the project by `signoff run`, and each must be caught. C2 drawn with its decimal point one place off (tests/faults/c2_decimal_slip.patch, 1.492 um in place of 14.92 um) must fail the typical output power row, and moves the model, which reads C2 from the network netlist: the model bench at tt on a patched copy gives -37.03 dBm from the model against 10.30 dBm unpatched (`signoff sim` of the model bench on the patched copy, 2026-12-25, and the CI run above, extracted core). R2 of the soft start drawn with its width and length swapped (tests/faults/en_rc_swapped.patch) takes the ramp away and must fail the first-pulse row start_excess_hv. The cut mid-node strap (tests/faults/mid_strap_cut.patch) must fail LVS of pa_core. All three were caught in the CI run above: the C2 slip put -36.74 dBm at the port at tt, the swapped R2 0.97 V more across the sg13_hv device in the first pulses than in steady state at ff_cold, and the strap cut failed LVS.

The waveforms of the pa bench with the extracted core and the routing in place were read over the ten measured carrier periods and over the first 36 after en rises, and those of the settled bench at tt and ss_hot over its 20 measured periods (`make plots`, 2026-12-25, and the decks of the CI run of commit 9cb6b9d rerun by ngspice with every saved vector written out; doc/waves_tt.png, doc/waves_ss_hot.png and doc/packet_start.png). At tt the switch gate is high for 51.4 % of the period with 44 and 37 ps edges, and reaches 1.26 V before its fall and -51 mV before its rise. The drain peaks at 3.44 to 3.60 V about 116 ps after the gate falls and is still at 0.90 to 1.01 V, falling at 8 to 13 V/ns, when the gate crosses half its rail on the way up, so the stage switches hard: it sits at the search's best periodic point, not at a class-E point, which the cascode cannot reach at this power. The mid node peaks at 1.23 V and is at 1.10 to 1.13 V at turn-on, and the cascode gate moves 36 mV peak to peak around 2.000 V, 13 mV under its idle level before the first pulse. vdd_pa moves 36 mV and vdd_drv 44 mV peak to peak at the pins. The vdd_pa bank is damped, but vdd_drv's bank in the core has no damping branch, and its ring with the routing, at about 490 MHz, is still alive through the measured window: the gate's high level moves between 1.19 and 1.26 V and the drain peak between 3.44 and 3.65 V over the first 36 periods, and every row of the pa bench is judged with that ring in place. The settled bench at tt finds the ring gone 100 periods after the first pulse: every gate pulse reaches 1.248 V, every drain peak is 3.54 V, the drain is at 0.95 V at turn-on, falling at 10 V/ns, and vdd_pa and vdd_drv carry 30 and 19 mV peak to peak.

At ss_hot, the corner of least drain efficiency and output power, the settled window is exactly periodic: every gate pulse reaches 1.129 V and -59 mV with 49.8 % duty, and every drain peak is 3.01 V, 103 ps after the gate falls. The drain is at 0.71 V at turn-on, falling at only 0.8 V/ns, so it is close to a zero-slope turn-on, while the mid node is at 0.86 V, above the drain, so the sg13_hv device conducts back into the drain just before the sg13_lv device turns on. The cascode gate moves 26 mV around 1.920 V, 9 mV under its idle level, and the pins carry 22 mV (vdd_pa) and 11 mV (vdd_drv) peak to peak, against 45 and 41 mV in the pa bench's window. The vdd_pa pin current there still rings with the routing, between 13 and 30 mA from one period to the next over periods 22 to 39, and the pa bench's ten periods average 19.41 mA against 20.73 mA settled, which is why that bench reads the drain efficiency 1.46 points high at ss_hot. At ff_cold, with vdd25 at 2.6 V, the drain peaks at 3.91 to 4.04 V in the pa bench's window and is at 1.55 to 1.86 V at turn-on, falling at 37 to 39 V/ns, and the cascode gate moves 47 mV around 2.079 V.

At the start of a packet the soft start ramps at ff_cold: the first gate pulse comes in period 7 at a quarter of the period, the pulses pass 45 % in period 11 and settle near 51 % by period 16, and the drain peaks at 3.82 V in period 8. The rails' ring then lifts vdd_pa to 1.357 V and the drain to its highest peak of the run, 4.13 V in period 21, against 4.04 V in the measured window. The mid node idles at vdd_pa (1.32 V) and is lifted to 1.42 V by the first gate edge, against 1.40 V steady, which is the sg13_lv first-pulse excess. At tt the first pulse comes in period 11 and vdd_pa sags to 1.161 V over periods 13 and 14 as the stage's current steps, then rings back to 1.222 V. At ss_hot there is no ramp: the first pulse, in period 20, already has 50 % duty and puts 3.41 V on the drain against 3.01 V settled (the stress rows are judged at the fast corners only), and vdd_pa sags by 40 mV at that step.

A 5 ns pd pulse in a packet, with en high and the carrier on, stops the switch gate at once and restarts the stage through the same ramp (hand runs of the release bench's assert case on the design of commit eca078b, before C2 took the match's series arm, 2026-12-25, extracted core). At ff_cold with vdd25 at 2.4 V the gate stays low for 20 periods after pd falls while pd_slow holds en_slow empty, and the first pulse comes 8.9 ns after pd falls at 10 % of the period, then 27 and 34 %. The drain peaks climb from 3.32 to 4.07 V over the next five periods and reach 4.23 V (2.954 V across the sg13_hv device) 14 periods after the first pulse, the highest stress of the release bench, where the CI run above reads 4.23 V and 2.955 V. The mid node sits at 1.23 to 1.26 V while the stage is stopped and peaks at 1.36 V in the restart. The cascode gate holds 1.921 V while stopped and moves between 1.888 and 1.932 V once the stage switches, and vdd_drv rings between 1.29 and 1.35 V at the pin while the stage is stopped. At tt the first pulse comes 11.0 ns after pd falls and the sg13_hv device sees at most 2.41 V in the restart.

## 3. Set-up and commands

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice with the kit's OSDI models, xschem, Magic, KLayout's Python module, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, which judges every bench over the locked corners and rows. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

Run the whole PA at the typical corner and print its figures:

```
make pa
```

Run the tests, which is what CI calls:

```
make test
```

CI (.ci/run) installs what it needs, builds the netlists and the drawn core, and runs `make test` beside `signoff run` of both configurations, on a fresh clone with an empty HOME, side by side to keep within 30 minutes on 8 cores. The measures of the decks (Fourier power, supply powers, edges, settling, phase margin, peaks and bias drift) are ngspice control scripts under benches/measure/, sourced from `$ROOT`; signoff fills it in, so a deck run by hand needs `ROOT` set to the project's root. Each measure has a known-answer test deck under tests/cases/, and each refuses a missing vector, a window outside the run or another garbled input with an `Error:` line and a non-zero exit.

Other targets, none of them in CI:

| Command | What it does |
|---|---|
| `make search` | transistor search of the whole IP on schematics over the switch, tap, network and final driver scale, about 35 minutes, written to doc/search.csv |
| `make size` | class-E sizing sweep of the switch with the model at the five corners, about 17 minutes |
| `make crossings` | the benches at the crossings of the specification's ranges, written to doc/crossings.csv |
| `make plots` | the datasheet's waveform and model plots and doc/model_sweep.csv, about 25 minutes |
| `make layout`, `make picture` | the drawn core and doc/pa_core_layout.png |
| `make model CORNER=tt` | the model bench at one corner |
| `make signoff`, `make netlists` | the whole sign-off, the netlists |

`make size` takes an exact class-E point where one reaches the power, and otherwise asks for the best periodic point of conditions (8), (9) and (11) by name and prints it as such. At this cascode no exact point reaches 11.2 mW at the port (at most 9.04 mW at the chosen size), so its design point is of the second kind, with the drain voltage and slope left at turn-on open (0.93 V at tt). The trap sits at the port there, so C2 carries the match's series arm, and `make size` prints that beside Lm. It chose 600 um under 840 um at the 4/5 tap, with 30.4 % predicted, L1 2.15 nH and R_L 39.4 ohm, and printed the model at the five corners from 8.32 to 11.78 dBm, a spread of 3.46 dB against the 3.5 dB aim (`make size`, 2026-12-25, schematic switch, 17 minutes beside other runs). The schematic follows the transistor search, which counts the drive chain and the packet start that the sizing leaves out: 600 um under 1116 um, L1 2.525 nH, no drain shunt, R_L 43 ohm and X of -6 ohm. The search says so where no point holds its bounds, and it found 34 of 146 that do. X was then raised to +4 ohm by hand runs on the extracted core at the locked corners and the crossings of the ranges (doc/failures.rst, note 33), and C2 took the match's series arm in place of its own inductor (note 35), as the search now also does; the search was not run again.

## 4. Files

| Path | Content |
|---|---|
| xschem/ | the six leaf cells |
| layout/ | the Magic Tcl script of the drawn core, the EXTBlock patch and the picture script |
| spice/ | pa_core and powtank_pa, the two SPICE levels above the cells |
| benches/ | pa, settled, startup, release, idle, stability and core decks; benches/measure/ holds the measures that they share |
| powtank/ | the class-E equations (circuit, drain, piecewise, conditions, solver, gathered in classe), the network, the switch extraction, the model, `make size`, `make search`, `make crossings` and `make plots` |
| tests/ | pytest suite; tests/cases/ holds inputs written for it, tests/faults/ the planted faults |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | datasheet and its plots, design review table, design failures, the CI run record, the records of `make search`, `make crossings` and `make plots`, and under doc/attempts/ the three records behind each own row granted out of reach |
