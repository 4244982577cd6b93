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

We keep the circuit blocks in `circuits/`, one subcircuit a file. `core` wires `tia`, `postamp` and `bias` and is the block to be drawn. `channel` adds `dac`, `comparator` and the kit buffers between the logic and the analog blocks, and every bench includes it.

## Results

The table gives each row of the specification at its worst point of each corner (dark current 0 and 5 uA where the row names both). It was printed by `make results` (scripts/results_table.py) from the figures of the CI run named below. All figures are on the schematic core. Nothing is drawn or extracted yet, so the rows marked extracted in the specification are not signed off by these figures.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| function_typical | at least 78 dBohm | 80.36 | tt only | tt only | tt only |
| function | at least 78 dBohm | 80.36 | 81.46 | 78.89 | 81.07 |
| transimpedance | at least 78 dBohm | 80.28 | 81.56 | 78.82 | 80.91 |
| baseline_error | at most 20 mV | 3.612 | 2.71 | 1.252 | 2.301 |
| baseline_error_mismatch | at most 20 mV | 5.74 | tt only | tt only | tt only |
| baseline_untrimmed | no limit, stretch | -1.112 to 50.86 | 192.6 to 249.5 | -158.8 to -118.8 | 63.25 to 119.9 |
| baseline_untrimmed_sigma | no limit, stretch | 16.64 to 17.05 | tt only | tt only | tt only |
| trim_range | no limit, stretch | 508.4 | 540.4 | 328.8 | 531.5 |
| calibration_time | at most 3000 ns | 2453 | 2453 | 2453 | 2453 |
| rise_time | at most 12 ns | 7.785 | 10 | 6.668 | 8.237 |
| overshoot | at most 20 % | 3.512 | 2.99 | 0.7082 | 5.765 |
| output_noise | at most 1.5 mV rms | 1.267 | 1.347 | 1.121 | 1.058 |
| supply_current | at most 1.2 mA | 1.138 | tt only | tt only | tt only |
| model_agreement | at most 1 dB | not built | not built | not built | not built |
| linearity | at most 3 %, stretch | 8.494 | tt only | tt only | tt only |
| loop_damping | 0.45 to 1 | 0.6495 | 0.6626 | 0.6587 | 0.6123 |
| postamp_phase_margin | at least 45 deg | 59.58 | 62.68 | 57.73 | 61.54 |
| startup | at most 1000 ns | 273.1 | 508.7 | 256 | 620.2 |
| logic_bench | at most 0 | not built | not built | not built | not built |
| logic_cases | at least 64 | not built | not built | not built | not built |
| logic_reset | at most 0 | not built | not built | not built | not built |
| flow_violations | at most 0 | not built | not built | not built | not built |
| setup_slack_slow | at least 0 ns | not built | not built | not built | not built |
| hold_slack_slow | at least 0 ns | not built | not built | not built | not built |
| setup_slack_fast | at least 0 ns | not built | not built | not built | not built |
| hold_slack_fast | at least 0 ns | not built | not built | not built | not built |

Run: the CI run of 2026-12-24 (`bash .ci/run` on a clean clone of main at the commit that adds this table), whose circuits, benches and configuration are those of commit 9283a03. It ended SIGNOFF OPEN.

Beyond CI, the supply current is 1.113, 1.177 and 0.983 mA at ss_hot, ff_cold and ss_cold, and the linearity error at 50 uA is 32.8, 3.5 and 23.4 % there (`signoff sim ... --corner C --samples 0` on commit 9283a03). The design review's crossing at ff, 1.62 V and 125 C gives 78.93 dBohm on the 20 uA pulse, 79.20 dBohm at 1 MHz, a 10.25 ns rise and 1.24 mV of noise on the same commit. The channel bench takes about 20 s a run on one thread at tt and at ss_cold (two runs with `-j 1` took 40.4 s and 41.2 s of wall time on commit a3c70d2).

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the corners and the mismatch run. Only a run whose last line is SIGNOFF PASS is signed off. The channel now ends SIGNOFF OPEN. Every open item (parts not built yet, and figures not met) is listed with its reason in signoff/pending, which CI prints after the run.

## Use

Two commands do all the set-up on a fresh machine with ngspice (with XSPICE and `vlnggen`), Verilator, Yosys, `signoff` and the SKY130 kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make sim` | builds the search logic for d_cosim and runs the whole channel at tt (power-up, calibration, a 20 uA pulse) |
| `make test` | installs the Python test packages, runs the measurement tests, then `signoff run signoff/towpath.toml`, and prints signoff/pending |

`make results` prints the table above from the last run, `make plots` redraws doc/img (it needs matplotlib), and `make tables` sweeps the kit devices again into the gm/ID tables in tables/gmid. CI runs `bash .ci/run`, which installs the apt packages that it uses and calls `make test`, which installs the pip packages.

## Files

| Path | Contents |
|---|---|
| circuits/ | tia, postamp, bias, core, dac, comparator and channel subcircuits |
| rtl/ | the search logic and its d_cosim wrapper |
| benches/ | ngspice benches (ac, stability, pulse, noise, supply, channel, linearity) and their measurement scripts |
| towpath/ | waveform reading and step-response measurements used by the benches' scripts |
| tests/ | tests of the measurements, with their input files in tests/cases |
| scripts/ | gm/ID sweep and tables, plots, results table |
| tables/gmid/ | gm/ID tables of the kit devices (generated by scripts/gmid_sweep.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes and plots |
