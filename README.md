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

## Layout

![core layout](doc/img/core_layout.png)

The core is 277 x 300 um (83,100 um2), drawn by `make layout` on commit 8aed547 and shown by scripts/layout_png.py. The three blocks are stacked beside one channel of met3 tracks, one per net, that straps them together, with every port labelled in the top cell. Each device is a multi-finger transistor or a straight res_high_po bar in its own guard ring, the MIM capacitors sit on met3 and met4, and the matched groups are drawn together: the post-amplifier's input pair in a common-centroid line (ABBA) with dummies, its folded sources interleaved, its loads as seven interleaved 20 kOhm units and Rf and Rg as 36 interleaved units, each group with dummies at the ends, RL as one straight bar, and M1 beside its replica. The core passes the kit's KLayout DRC and Magic's full rules and matches in netgen (`signoff run signoff/core.toml`).

## Results

| Row | Limit | tt | ss_hot_low | ss_cold_low | ff_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|
| function_typical | at least 78 dBohm | 80.38 | not held here | not held here | not held here | not held here |
| function | at least 78 dBohm | 80.38 | 79.11 | 78.45 | 78.89 | 82.18 |
| transimpedance | at least 78 dBohm | 80.26 / 80.27 | 79.04 / 79.06 | 78.22 / 78.26 | 78.8 / 78.8 | 82.11 / 82.13 |
| baseline_error | at most 20 mV | 5.705 | 2.08 | 4.765 | 5.316 | 4.86 |
| baseline_error_mismatch | at most 20 mV | 7.325 | not held here | 9.424 | not held here | 10.21 |
| baseline_untrimmed | no limit, stretch | 12.02 to 64.16 | -110.9 to -67.06 | -138.3 to -118.9 | -140.3 to -99.63 | 272 to 335.9 |
| baseline_untrimmed_sigma | no limit, stretch | 10.92 to 11.14 | not held here | 4.748 to 6.13 | not held here | 12.57 to 12.76 |
| trim_range | no limit, stretch | 680.9 | 538.6 | 308.7 | 443.1 | 870.1 |
| calibration_time | at most 3000 ns | 2453 | 2453 | 2453 | 2453 | 2453 |
| rise_time | at most 12 ns | 8.593 / 7.938 | 11.07 / 10.42 | 9.711 / 8.746 | 7.047 / 6.496 | 9.072 / 8.379 |
| overshoot | at most 20 % | 8.558 / 7.801 | 1.621 / 0.9212 | 3.322 / 2.755 | 6.615 / 5.832 | 10.88 / 10.63 |
| output_noise | at most 1.5 mV rms | 0.9825 / 1.03 | 0.9018 / 0.9469 | 0.6383 / 0.7009 | 0.8991 / 0.9601 | 1.332 / 1.429 |
| supply_current | at most 1.2 mA | 1.146 | not held here | not held here | not held here | not held here |
| model_agreement | at most 1 dB | not built | not built | not built | not built | not built |
| linearity | at most 3 %, stretch | 0.5162 | not held here | not held here | not held here | not held here |
| loop_damping | 0.45 to 1 | 0.6043 / 0.6015 | 0.7769 / 0.7744 | 0.7347 / 0.7218 | 0.6128 / 0.6085 | 0.559 / 0.5601 |
| postamp_phase_margin | at least 45 deg | 59.55 / 61.99 | 61.31 / 63.72 | 61.22 / 63.47 | 57.79 / 59.82 | 60.11 / 62.21 |
| startup | at most 1000 ns | 643.3 | 624.1 | 529 | 457.6 | 789.8 |
| logic_bench | at most 0 | not built | not built | not built | not built | not built |
| logic_cases | at least 64 | not built | not built | not built | not built | not built |
| logic_reset | at most 0 | not built | not built | not built | not built | not built |
| flow_violations | at most 0 | not built | not built | not built | not built | not built |
| setup_slack_slow | at least 0 ns | not built | not built | not built | not built | not built |
| hold_slack_slow | at least 0 ns | not built | not built | not built | not built | not built |
| setup_slack_fast | at least 0 ns | not built | not built | not built | not built | not built |
| hold_slack_fast | at least 0 ns | not built | not built | not built | not built | not built |

Each cell gives the row's worst point at that corner (dark current 0 and 5 uA where the row names both). Where a cell holds two figures, the first is on the extracted core and the second on the schematic core; every other figure is on the extracted core, except the linearity row, which the specification states on the schematic and whose bench instantiates the core's schematic blocks. The mismatch rows run 16 samples at tt, ss_cold_low and ff_hot_high, and "not held here" marks a corner where a row is not stated.

Run: the CI run of 2026-12-24 (`bash .ci/run` with an empty HOME on a clean clone of main at commit 8aed547, beside a copy of shared), which ended SIGNOFF OPEN for towpath (spec 13 of 22 items passed, the nine failing items being the rows of the parts not built yet) and SIGNOFF PASS for core, and took 21 min 11 s. The same run on commit 8b2f2d5, which changes only documents and scripts outside the benches, gave the same table in 21 min 19 s. The core's own row (signoff/core.toml) is 80.30, 79.11, 78.24, 78.85 and 82.13 dBohm at the five corners in that order. The schematic figures are `signoff sim signoff/towpath.toml ac pulse noise stability --schematic` at the five corners on the same circuits. The table is printed by `make results` (scripts/results_table.py with `--schematic`). signoff itself calls every row of that run "met on the schematic", because the dac and comparator are schematic, although it simulates the core's extraction (signoff/pending, netlist_label).

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the corners and the mismatch run. Only a run whose last line is SIGNOFF PASS is signed off. CI runs two configurations:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/towpath.toml | models | every locked row, over the five corners and the mismatch run, with the core extracted and the dac, comparator and logic as schematic and d_cosim; the planted circuit fault |
| signoff/core.toml | analog | the drawn core: DRC, LVS, extraction, and its own row (the core's transimpedance at 1 MHz with the trim current from the bench); the planted layout fault |

towpath ends SIGNOFF OPEN, because the model, the logic bench and the flow are not built yet. Every open item is listed with its reason in signoff/pending, which CI prints after the run.

## Use

Two commands do all the set-up on a fresh machine with ngspice (with XSPICE and `vlnggen`), Verilator, Yosys, `signoff` and the SKY130 kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make sim` | builds the search logic for d_cosim and runs the whole channel at tt (power-up, calibration, a 20 uA pulse) |
| `make test` | installs the Python packages, draws the core, runs the measurement tests, then `signoff run` on both configurations, and prints signoff/pending |

| Other target | What it does |
|---|---|
| `make layout` | draws the core into build/gds/core.gds (also tia.gds, postamp.gds and bias.gds for block checks) |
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
| benches/ | ngspice benches (ac, stability, pulse, noise, supply, channel, linearity, core_ac), their shared fixture and trim search, measurement scripts, and the crossings configuration |
| towpath/ | waveform reading, step-response measurements and figure reading used by the scripts |
| tests/ | tests of the measurements and the resistor table, with their inputs in tests/cases and the planted faults in tests/faults |
| scripts/ | gm/ID and resistor sweeps and lookups, plots, the layout picture, the results, trim and crossings tables |
| tables/ | gm/ID tables of the kit's MOS devices and the res_high_po table (generated by scripts/gmid_sweep.py and scripts/res_sweep.py) |
| signoff/ | the two configurations, the shared cells and benches, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, crossings and plots |
