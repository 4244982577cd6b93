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

A Verilog-A model of the channel (models/towpath_channel.va, compiled with OpenVAF) is fitted at each corner from the extracted core and the dac alone, and agrees with the channel on transistors within 0.14 dB on the transimpedance at 1 MHz. It stands in for the channel in the logic bench, which runs the search over every code and the awkward en and rst_n sequences, and in the long records (doc/records.rst). The search logic also goes through the kit's stock OpenROAD flow on sky130hd (flow/run_flow.sh).

After the search, the logic can follow the baseline while a level input `track` is high: it strobes the comparator every second cycle against vref moved up and down by a dead band in turn (outputs band_up and band_down, buffered into channel_rest), and moves the code and half cell as one 7-bit level one step after four equal decisions in a row. The logic bench checks it cycle by cycle around the model in ten tracking cases, and `make records` runs it on the model while the dark current ramps from 0 to 10 uA and back (doc/records.rst). The dead band circuit, the tracking bench and the overload path for strong returns are not, and stand in signoff/pending, so `track` must be held low.

## Layout

![core layout](doc/img/core_layout.png)

The core is 277 x 300 um (83,100 um2), drawn by `make layout` on commit 8aed547 and shown by scripts/layout_png.py. The three blocks are stacked beside one channel of met3 tracks, one per net, that straps them together, with every port labelled in the top cell. Each device is a multi-finger transistor or a straight res_high_po bar in its own guard ring, the MIM capacitors sit on met3 and met4, and the matched groups are drawn together: the post-amplifier's input pair in a common-centroid line (ABBA) with dummies, its folded sources interleaved, its loads as seven interleaved 20 kOhm units and Rf and Rg as 36 interleaved units, each group with dummies at the ends, RL as one straight bar, and M1 beside its replica. The core passes the kit's KLayout DRC and Magic's full rules and matches in netgen (`signoff run signoff/core.toml`).

## Results

| Row | Source | Limit | tt | ss_hot_low | ss_cold_low | ff_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|
| function_typical | channel, extracted core | at least 78 dBohm | 80.38 | not held here | not held here | not held here | not held here |
| function | channel, extracted core | at least 78 dBohm | 80.38 | 79.11 | 78.45 | 78.89 | 82.18 |
| transimpedance | extracted core / schematic / model | at least 78 dBohm | 80.26 / 80.27 / 80.37 | 79.04 / 79.06 / 79.18 | 78.22 / 78.26 / 78.29 | 78.8 / 78.8 / 78.9 | 82.11 / 82.13 / 82.21 |
| baseline_error | channel, extracted core | at most 20 mV | 5.705 | 2.08 | 4.765 | 5.316 | 4.86 |
| baseline_error_mismatch | channel, extracted core | at most 20 mV | 7.325 | not held here | 9.424 | not held here | 10.21 |
| baseline_untrimmed | channel, extracted core | no limit, stretch | 12.02 to 64.16 | -110.9 to -67.06 | -138.3 to -118.9 | -140.3 to -99.63 | 272 to 335.9 |
| baseline_untrimmed_sigma | channel, extracted core | no limit, stretch | 10.92 to 11.14 | not held here | 4.748 to 6.13 | not held here | 12.57 to 12.76 |
| trim_range | channel, extracted core | no limit, stretch | 680.9 | 538.6 | 308.7 | 443.1 | 870.1 |
| calibration_time | channel, extracted core | at most 3000 ns | 2453 | 2453 | 2453 | 2453 | 2453 |
| rise_time | extracted core / schematic | at most 12 ns | 8.593 / 7.938 | 11.07 / 10.42 | 9.711 / 8.746 | 7.047 / 6.496 | 9.072 / 8.379 |
| overshoot | extracted core / schematic | at most 20 % | 8.558 / 7.801 | 1.621 / 0.9212 | 3.322 / 2.755 | 6.615 / 5.832 | 10.88 / 10.63 |
| output_noise | extracted core / schematic / model | at most 1.5 mV rms | 0.9825 / 1.03 / 0.946 | 0.9018 / 0.9469 / 0.8738 | 0.6383 / 0.7009 / 0.5881 | 0.8991 / 0.9601 / 0.8556 | 1.332 / 1.429 / 1.327 |
| supply_current | channel, extracted core | at most 1.2 mA | 1.146 | not held here | not held here | not held here | not held here |
| model_agreement | model against extracted core | at most 1 dB | 0.1038 | 0.1355 | 0.06479 | 0.1057 | 0.0999 |
| linearity | schematic | at most 3 %, stretch | 0.5162 | not held here | not held here | not held here | not held here |
| loop_damping | extracted core / schematic | 0.45 to 1 | 0.6043 / 0.6015 | 0.7769 / 0.7744 | 0.7347 / 0.7218 | 0.6128 / 0.6085 | 0.559 / 0.5601 |
| postamp_phase_margin | extracted core / schematic | at least 45 deg | 59.55 / 61.99 | 61.31 / 63.72 | 61.22 / 63.47 | 57.79 / 59.82 | 60.11 / 62.21 |
| startup | channel, extracted core | at most 1000 ns | 643.3 | 624.1 | 529 | 457.6 | 789.8 |
| logic_bench | RTL in d_cosim around the model | at most 0 | 0 | not held here | not held here | not held here | not held here |
| logic_cases | RTL in d_cosim around the model | at least 64 | 64 | not held here | not held here | not held here | not held here |
| logic_reset | RTL in Icarus | at most 0 | 0 | not held here | not held here | not held here | not held here |
| flow_violations | routed search logic | at most 0 | 0 | not held here | not held here | not held here | not held here |
| setup_slack_slow | routed search logic | at least 0 ns | 7.881 | not held here | not held here | not held here | not held here |
| hold_slack_slow | routed search logic | at least 0 ns | 0.623 | not held here | not held here | not held here | not held here |
| setup_slack_fast | routed search logic | at least 0 ns | 9.188 | not held here | not held here | not held here | not held here |
| hold_slack_fast | routed search logic | at least 0 ns | 0.155 | not held here | not held here | not held here | not held here |
| model_dac_line | model fit, schematic dac | at most 0.1 LSB | 3.178e-05 | 1.485e-05 | 1.883e-05 | 3.224e-05 | 2.292e-05 |
| supply_gain_1mhz | channel, extracted core | no limit, stretch | -20 | -19.22 | -19.17 | -20.57 | -20.18 |
| supply_gain_10mhz | channel, extracted core | no limit, stretch | -6.802 | -7.387 | -6.187 | -8.655 | -5.669 |
| supply_gain_100mhz | channel, extracted core | no limit, stretch | -4.414 | -7.238 | -3.648 | -0.6369 | -7.307 |

Each cell gives the row's worst point at that corner (dark current 0 and 5 uA where the row names both). The source column says what was simulated. "Channel, extracted core" is the whole channel with the core as Magic extracts it and the dac, comparator and kit buffers as schematic, with the search logic in d_cosim. Where a cell holds two or three figures, they are the extracted core, the schematic core and the model, in that order. The linearity row is stated on the schematic by the specification, and its bench instantiates the core's schematic blocks. The mismatch rows run 16 samples at tt, ss_cold_low and ff_hot_high, and "not held here" marks a corner where a row is not stated. model_dac_line is a row of the project's own (signoff/towpath.toml), which holds the dac to the straight baseline that the model assumes.

Run: `bash .ci/run` with an empty HOME on a clean clone of main at commit 049739b, beside a copy of shared, on 2026-12-24. It ended SIGNOFF PASS for towpath (spec 23 of 23 items, faults 4 of 4 caught) and for core, and took 25 min 39 s. Every analog figure equals that of the runs at commits 7f9f03e and fb57beb, whose circuits are the same. The slack rows are those of the logic with tracking, and the supply_gain rows are new. The core's own row (signoff/core.toml) is 80.30, 79.11, 78.24, 78.85 and 82.13 dBohm at the five corners in that order. The schematic figures are `signoff sim signoff/towpath.toml ac pulse noise stability --schematic` at the five corners on commit 8aed547, whose circuits are those simulated here (only comments of the dac changed since). The model figures are the model bench's, in the same CI run. The table is printed by `make results` (scripts/results_table.py with `--schematic`). signoff itself calls every row of that run "met on the schematic", because the dac and comparator are schematic, although it simulates the core's extraction (signoff/pending, netlist_label).

A small pulse is slower than the 20 uA pulse that the rise row holds: 1 uA rises in 9.9 ns at tt and 17.4 ns at ss_cold_low on the extracted core, because the post-amplifier's loop gain is only 8 to 11 (doc/design_review.rst, finding 27, open for the next cut).

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the corners and the mismatch run. Only a run whose last line is SIGNOFF PASS is signed off. CI runs two configurations:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/towpath.toml | models | every locked row, over the five corners and the mismatch run, with the core extracted and the dac, comparator and logic as schematic and d_cosim; the model bench, the logic bench with the reset test, and the stock flow of the search logic; the planted circuit, model and logic faults |
| signoff/core.toml | analog | the drawn core: DRC, LVS, extraction, and its own row (the core's transimpedance at 1 MHz with the trim current from the bench); the planted layout fault |

Both end SIGNOFF PASS. Items of the project's own stay open in signoff/pending, which CI prints after the run: the 10 % design margins on rise and noise that the second cut aimed at, the small pulse's rise, the parts of baseline tracking and overload recovery that are not built yet, and the label that signoff gives the extracted rows.

The planted faults are patches in tests/faults, each applied by signoff to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| feedback_tap_at_output | the post-amplifier's inverting input wired to out, so G = 1 | transimpedance |
| dac_bit4_eight_units | bit 4 of the DAC built from the 8-unit group | model_dac_line (the model's straight baseline) |
| request_while_busy | the search takes a request while busy, so a second en edge restarts it | logic_bench (cases second_en_edge and reset_mid_search) |
| vote_kept_when_track_drops | dropping track leaves the vote as it stood, so the level steps after fewer than four fresh decisions | logic_bench (case track_dropped_mid_vote) |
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

CI runs `bash .ci/run`, which installs the apt packages that it uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| circuits/ | tia, postamp, bias, core, dac, comparator and channel subcircuits |
| layout/ | the gdstk script that draws the core |
| rtl/ | the search logic and its d_cosim wrapper |
| models/ | the Verilog-A model of the channel |
| flow/ | the stock OpenROAD flow of the search logic: its script, configuration and constraints |
| benches/ | ngspice benches (ac, stability, pulse, noise, supply, channel, linearity, core_ac), the model bench and its decks, the logic bench and the Icarus reset test, their shared fixture and trim search, measurement scripts, and the crossings configuration |
| towpath/ | waveform reading, step-response measurements, figure reading, the model fit and the logic bench's checks |
| tests/ | tests of the measurements, the model fit, the logic checks and the resistor table, with their inputs in tests/cases and the planted faults in tests/faults |
| scripts/ | gm/ID and resistor sweeps and lookups, plots, the layout picture, the results, trim and crossings tables |
| tables/ | gm/ID tables of the kit's MOS devices and the res_high_po table (generated by scripts/gmid_sweep.py and scripts/res_sweep.py) |
| signoff/ | the two configurations, the shared cells and benches, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, crossings, the model's long records and plots |
