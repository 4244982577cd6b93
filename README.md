# towpath-sipm

towpath-sipm is the receive channel of a SiPM LiDAR front end on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). A regulated common-gate TIA takes the current of a 30 pF silicon photomultiplier, and a post-amplifier in resistive feedback brings the transimpedance to about 80 dBohm. At every power-up a successive-approximation search trims the output baseline onto a reference with a 6-bit current DAC and a StrongARM comparator. The analog blocks are hand-written SPICE on the kit's devices, and the search is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator.

```
              vdd
               |
 SiPM --in-->[tia: NMOS regulated common gate, PMOS feed, RL]--tia_out-->[postamp: NMOS pair, folded loads, PMOS follower]--out--+-- 1 pF
 30 pF         ^                                      ^                  ^                    |                                   |
 idark         |                                      |                  +---- Rg/Rf divider -+                                   |
 iref -->[bias mirrors]                         [dac: 63 units + half]                                           vref -->[comparator]
                                                      ^ code[5:0], half                                                  ^ strobe  |
                                clk, rst_n, en -->[search logic]----------------------------------------------------------+        |
                                          done <--'      ^-------------------------------------- cmp -----------------------------'
```

We keep the circuit blocks in `circuits/`, one subcircuit a file. `core` wires `tia`, `postamp` and `bias`; it is drawn by `layout/core.py` and every bench simulates it as Magic extracts it, with capacitance. `channel` adds `dac`, `comparator` and the kit buffers between the logic and the analog blocks (`channel_rest`), and every bench includes it. The trimmed baseline is `vref` (1.1 V), and tia_out sits at vref/1.44 = 0.76 V.

A Verilog-A model of the channel (models/towpath_channel.va, compiled with OpenVAF) is fitted at each corner from the extracted core and the dac alone, and agrees with the channel on transistors within 0.12 dB on the transimpedance at 1 MHz. It stands in for the channel in the logic bench, which runs the search over every code and the awkward en and rst_n sequences, and in the long records (doc/records.rst). It has none of the overload behaviour below. The search logic also goes through the kit's stock OpenROAD flow on sky130hd (flow/run_flow.sh).

After the search, the channel follows its baseline while a level input `track` is high, which the system raises only in the quiet part of each shot period. The logic strobes the comparator every second cycle against vref moved up and down by a dead band in turn, and moves the code and half cell as one 7-bit level one step after four equal decisions in a row. The dead band is a pair of switched currents from the DAC's reference line into the out-side node of the comparator's input filter, so delta follows the level's step over the corners (0.64 to 0.72 of the largest step) and no current leaves through vref. The tracking bench runs the whole channel while the dark current steps from 0 to 5 uA and back with dark counts, and the logic bench checks the logic cycle by cycle around the model in ten tracking cases.

A strong return (10 to 50 times the rated pulse) cuts M1 off. A PMOS clamp from `in` to ground, gated by the booster's output, then sinks the excess, and the return buffer's sink has a bias diode of its own, which took away a 200 ns tail on nbias. A 1 mA return of 10 ns now leaves `out` within 10 mV of its baseline after 67 to 133 ns, where it took 478 to 680 ns without the clamp (in a run with 19.1 uA in `iref`), but the 50 ns and 10 mV that the channel is held to are not met: after the return `out` dips by up to 226 mV while M1 refills `in` (doc/datasheet.rst, Overload, and signoff/pending).

## Layout

![core layout](doc/img/core_layout.png)

The core is 277 x 304.9 um (84,458 um2), drawn by `make layout` and shown by scripts/layout_png.py (picture of commit 2f38531). The overload clamp and the return buffer's bias diode close the TIA's rows. The three blocks are stacked beside one channel of met3 tracks, one per net, that straps them together, with every port labelled in the top cell. Each device is a multi-finger transistor or a straight res_high_po bar in its own guard ring, the MIM capacitors sit on met3 and met4, and the matched groups are drawn together: the post-amplifier's input pair in a common-centroid line (ABBA) with dummies, its folded sources interleaved, its loads as seven interleaved 20 kOhm units and Rf and Rg as 36 interleaved units, each group with dummies at the ends, RL as one straight bar, and M1 beside its replica. The core passes the kit's KLayout DRC and Magic's full rules and matches in netgen (`signoff run signoff/core.toml`).

## Results

| Row | Source | Limit | tt | ss_hot_low | ss_cold_low | ff_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|
| function_typical | channel, extracted core | at least 78 dBohm | 80.38 | not held here | not held here | not held here | not held here |
| function | channel, extracted core | at least 78 dBohm | 80.38 | 79.12 | 78.45 | 78.9 | 82.19 |
| transimpedance | extracted core / model | at least 78 dBohm | 80.27 / 80.37 | 79.06 / 79.18 | 78.22 / 78.29 | 78.8 / 78.9 | 82.11 / 82.21 |
| baseline_error | channel, extracted core | at most 20 mV | 4.069 | 4.414 | 2.318 | 2.456 | 5.702 |
| baseline_error_mismatch | channel, extracted core | at most 20 mV | 7.092 | not held here | 6.627 | not held here | 12.02 |
| baseline_untrimmed | channel, extracted core | no limit, stretch | 10.36 to 62.49 | -113 to -69.21 | -139.1 to -120.1 | -143.1 to -102.6 | 270.8 to 334.7 |
| baseline_untrimmed_sigma | channel, extracted core | no limit, stretch | 12 to 12.39 | not held here | 6.389 to 7.994 | not held here | 13.3 to 13.74 |
| trim_range | channel, extracted core | no limit, stretch | 678.8 | 535.9 | 306 | 439.1 | 870.1 |
| calibration_time | channel, extracted core | at most 3000 ns | 2450 | 2452 | 2451 | 2450 | 2453 |
| rise_time | extracted core | at most 12 ns | 8.713 | 11.75 | 10.17 | 7.04 | 9.023 |
| overshoot | extracted core | at most 20 % | 6.738 | 0.02132 | 0.3972 | 5.942 | 10.5 |
| output_noise | extracted core / model | at most 1.5 mV rms | 0.9857 / 0.9543 | 0.9162 / 0.8946 | 0.6457 / 0.6057 | 0.8956 / 0.8605 | 1.341 / 1.338 |
| supply_current | channel, extracted core, vdd pin alone | at most 1.2 mA | 1.152 | not held here | not held here | not held here | not held here |
| model_agreement | model against extracted core | at most 1 dB | 0.09583 | 0.1204 | 0.06611 | 0.1005 | 0.09322 |
| linearity | schematic | at most 3 %, stretch | 0.5425 | not held here | not held here | not held here | not held here |
| loop_damping | extracted core | 0.45 to 1 | 0.6112 | 0.7958 | 0.7516 | 0.604 | 0.5519 |
| postamp_phase_margin | extracted core | at least 45 deg | 59.22 | 61.34 | 60.95 | 57.57 | 59.81 |
| startup | channel, extracted core, 1 us supply ramp | at most 1000 ns | 608.1 | 592.8 | 406.9 | 442.1 | 743.7 |
| logic_bench | RTL in d_cosim around the model | at most 0 | 0 | not held here | not held here | not held here | not held here |
| logic_cases | RTL in d_cosim around the model | at least 64 | 64 | not held here | not held here | not held here | not held here |
| logic_reset | RTL in Icarus | at most 0 | 0 | not held here | not held here | not held here | not held here |
| flow_violations | routed search logic | at most 0 | 0 | not held here | not held here | not held here | not held here |
| setup_slack_slow | routed search logic | at least 0 ns | 7.881 | not held here | not held here | not held here | not held here |
| hold_slack_slow | routed search logic | at least 0 ns | 0.623 | not held here | not held here | not held here | not held here |
| setup_slack_fast | routed search logic | at least 0 ns | 9.188 | not held here | not held here | not held here | not held here |
| hold_slack_fast | routed search logic | at least 0 ns | 0.155 | not held here | not held here | not held here | not held here |
| model_dac_line | model fit, schematic dac | at most 0.1 LSB | 4.229e-05 | 2.31e-05 | 2.538e-05 | 3.397e-05 | 2.585e-05 |
| supply_gain_1mhz | channel, extracted core | no limit, stretch | -19.81 | -19.03 | -18.96 | -20.48 | -19.9 |
| supply_gain_10mhz | channel, extracted core | no limit, stretch | -6.36 | -6.967 | -5.692 | -8.155 | -5.302 |
| supply_gain_100mhz | channel, extracted core | no limit, stretch | -4.351 | -7.248 | -3.637 | -0.4468 | -7.163 |
| supply_current_trimmed | channel, extracted core, vdd pin alone | at most 1.2 mA | 1.147 | not held here | not held here | not held here | not held here |
| overload_recovery | extracted core | at most 50 ns | 88.44 | 110.6 | 132.9 | 66.98 | 85.39 |
| overload_departure | extracted core | at most 10 mV | 145.9 | 126 | 171.5 | 73.41 | 226.2 |
| overload_clamp_leak | schematic core blocks | at most 0.1 uA | 7.433e-10 | 1.976e-06 | 2.613e-17 | 2.556e-13 | 0.0004327 |
| tracking_time | channel with track, extracted core | at most 20 us | 6.749 | 6.745 | 6.445 | 6.747 | 5.947 |
| tracking_error | channel with track, extracted core | at most 20 mV | 3.594 | 3.447 | 3.863 | 3.821 | 4.016 |
| baseline_wander | channel with track, extracted core | at most 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_kick | channel with track, extracted core | at most 2 mV | 1.357 | 1.338 | 1.414 | 1.822 | 1.828 |
| vref_current | channel with track, extracted core | at most 0.1 uA | 8.228e-05 | 0.0001736 | 8.591e-05 | 0.0003452 | 0.0001473 |

Each cell gives the row's worst point at that corner (dark current 0 and 5 uA where the row names both). The source column says what was simulated. "Channel, extracted core" is the whole channel with the core as Magic extracts it and the dac, comparator and kit buffers as schematic, with the search logic in d_cosim. Where a cell holds two figures, they are the extracted core and the model, in that order. Every bench feeds exactly 20 uA into `iref` from a current source and loads `out` with the comparator and 1 pF of routing. Both supply rows are the current of the vdd pin alone: they count neither the 20 uA reference, which a chip must also make, nor any current of the search logic, which runs in d_cosim and draws none, because no bench simulates its gates. supply_current holds the reset code with a strobe on every cycle, and supply_current_trimmed the code that the search picks at 0, 1, 2.5, 4 and 5 uA of dark current. The startup row follows a 1 us supply ramp, from its 90 % point until `out` stays within 5 mV of its level at the first strobe. The linearity row is stated on the schematic by the specification, and its bench instantiates the core's schematic blocks. The mismatch rows run 16 samples at tt, ss_cold_low and ff_hot_high, and "not held here" marks a corner where a row is not stated. model_dac_line, supply_current_trimmed, the supply_gain rows and the tracking and overload rows are the project's own (signoff/towpath.toml). model_dac_line holds the dac to the straight baseline that the model assumes, the tracking rows come from the tracking bench and the overload rows from the overload benches (doc/datasheet.rst).

Run: `bash .ci/run` with an empty HOME on a clean clone of main at commit 2f38531, beside a copy of shared, on 2026-12-25. It ended SIGNOFF OPEN for towpath (spec 30 of 32 items, the two open ones being overload_recovery and overload_departure, both listed in signoff/pending; faults 5 of 5 caught) and SIGNOFF PASS for core, and printed 23.1 min of wall time and 128.0 core-minutes of CPU on 8 cores. The same command on a clean clone of commit 87ce7a5, which changes only documents, plots and a plot deck, gave spec/values.csv identical line for line and printed 17.7 min and 96.4 core-minutes, so the CPU time of the same work moved by a third between the two runs on this machine. The core's own row (signoff/core.toml) is 80.31, 79.12, 78.24, 78.86 and 82.14 dBohm at the five corners in that order. The model figures are the model bench's, in the same CI run. The table is printed by `make results` (scripts/results_table.py). signoff itself calls every row of that run "met on the schematic", because the dac and comparator are schematic, although it simulates the core's extraction (signoff/pending, netlist_label).

A small pulse is slower than the 20 uA pulse that the rise row holds: 1 uA rises in 10.3 ns at tt and 19.2 ns at ss_cold_low on the extracted core (a copy of the pulse bench, `signoff sim` on commit b9a1b0a), because the post-amplifier's loop gain is only 8 to 11 (doc/design_review.rst, finding 27, open for the next cut).

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the corners and the mismatch run. Only a run whose last line is SIGNOFF PASS is signed off. CI runs two configurations:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/towpath.toml | models | every locked row, over the five corners and the mismatch run, with the core extracted and the dac, comparator and logic as schematic and d_cosim; the model bench, the logic bench with the reset test, and the stock flow of the search logic; the planted circuit, model and logic faults |
| signoff/core.toml | analog | the drawn core: DRC, LVS, extraction, and its own row (the core's transimpedance at 1 MHz with the trim current from the bench); the planted layout fault |

core ends SIGNOFF PASS and towpath SIGNOFF OPEN, because two rows of the project's own, overload_recovery and overload_departure, are missed after eight recorded attempts and stand in signoff/pending with their best figures. Every locked row of the specification is met. signoff/pending, which CI prints after the run, also holds the 10 % design margins on rise and noise that the second cut aimed at, the small pulse's rise, and the label that signoff gives the extracted rows.

The planted faults are patches in tests/faults, each applied by signoff to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| feedback_tap_at_output | the post-amplifier's inverting input wired to out, so G = 1 | transimpedance |
| dac_bit4_eight_units | bit 4 of the DAC built from the 8-unit group | model_dac_line (the model's straight baseline) |
| request_while_busy | the search takes a request while busy, so a second en edge restarts it | logic_bench (cases second_en_edge and reset_mid_search) |
| vote_kept_when_track_drops | dropping track leaves the vote as it stood, so the level steps after fewer than four fresh decisions | logic_bench (case track_dropped_mid_vote) |
| clamp_gate_on_vss | the overload clamp's gate strapped to vss in the schematic and the layout | overload_clamp_leak |
| follower_well_on_vdd | the follower's n-well tied to vdd in the layout | LVS of core |

## Use

Two commands do all the set-up on a fresh machine with ngspice (with XSPICE and `vlnggen`), Verilator, Yosys, OpenVAF, Icarus Verilog, OpenROAD with the stock flow under `$FLOW_HOME`, `signoff` and the SKY130 kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, draws the core, builds the search logic for d_cosim and runs the whole channel at tt (power-up, calibration, a 20 uA pulse), printing its rows |
| `make test` | installs the Python packages, draws the core, runs the measurement tests, then `signoff run` on both configurations, and prints signoff/pending |

| Other target | What it does |
|---|---|
| `make layout` | draws the core into build/gds/core.gds (also tia.gds, postamp.gds and bias.gds for block checks) |
| `make records` | fits the model at the five corners (the model bench) and runs its long records: linearity from 1 to 100 uA, the noise spectrum to 1 GHz and a calibration for every code (doc/records.rst) |
| `make crossings` | runs each bench once at the five crossings that CI does not run (benches/crossings.toml) and prints the table kept in doc/crossings.rst |
| `make results` | prints the table above from the last `signoff run`, and the trim table of the datasheet |
| `make plots` | redraws doc/img (needs matplotlib) |
| `make tables` | sweeps the kit devices again into tables/gmid and tables/res |

CI runs `bash .ci/run`, which installs the apt packages that it uses, calls `make test` and prints its wall time and the CPU time of everything that it ran.

## Files

| Path | Contents |
|---|---|
| circuits/ | tia, postamp, bias, core, dac, comparator and channel subcircuits |
| layout/ | the gdstk script that draws the core |
| rtl/ | the search logic and its d_cosim wrapper |
| models/ | the Verilog-A model of the channel |
| flow/ | the stock OpenROAD flow of the search logic: its script, configuration and constraints |
| benches/ | ngspice benches (ac, stability, pulse, noise, supply, channel, tracking, overload, overload_leak, linearity, core_ac) and the tracking bench's dark-count generator, the model bench and its decks, the logic bench and the Icarus reset test, their shared fixture and trim search, measurement scripts, and the crossings configuration |
| towpath/ | waveform reading, step-response and recovery measurements, the tracking measurements, figure reading, the model fit and the logic bench's checks |
| tests/ | tests of the measurements, the model fit, the logic checks and the resistor table, with their inputs in tests/cases and the planted faults in tests/faults |
| scripts/ | gm/ID and resistor sweeps and lookups, plots, the layout picture, the results, trim and crossings tables |
| tables/ | gm/ID tables of the kit's MOS devices and the res_high_po table (generated by scripts/gmid_sweep.py and scripts/res_sweep.py) |
| signoff/ | the two configurations, the shared cells and benches, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, crossings, the model's long records and plots |
