Design review findings
======================

We track here every finding of the plan's design review and of the second reading of the plan, with the fix taken in the circuits, the run that covers it and its state. CI is the ``signoff run`` named in the README. "Crossing" is the ff process at 1.62 V and 125 C with res and cap low, run as ``signoff sim signoff/towpath.toml BENCH --corner ff_cold --at vdd=1.62 --at temp=125 --samples 0`` on commit 9283a03, outside CI. Figures in the failing-case column are the reviewers' estimates for the plan. Figures in the state column come from the CI run, or from the crossing where they name it.

Findings of the first round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - State
   * - 1
     - PMOS input stack runs out of headroom at ss_cold, so A0 collapses and the rise slows to about 20 ns
     - serious
     - NMOS lvt input stage, lvt devices in weak inversion
     - pulse, stability and channel at ss_cold (CI)
     - holds at tt and ss_cold. Rise 8.24 ns and zeta 0.61 at ss_cold, every headroom margin of the stability bench positive (least 57 mV, at the post-amplifier tail and the follower's source)
   * - 2
     - a ground-returned booster resistor sets A0 near 11, so zeta falls to 0.39
     - serious
     - booster DC from a PMOS source, R2 carries no DC
     - stability at every corner, supply (CI)
     - holds. zeta 0.61 to 0.66 at the four corners, 1.138 mA at tt
   * - 3
     - an open-loop post-amplifier leaves the baseline out of trim range at ff, 1.62 V, 125 C and pins the code at ss_cold with 5 uA
     - serious
     - post-amplifier in non-inverting resistive feedback, every level referred to ground
     - channel at every corner (CI), channel at the crossing
     - run and reported. Final codes 7.5 to 54.5 at the corners and 37.5 to 43.5 at the crossing, baseline error at most 3.61 mV at the corners and 0.81 mV at the crossing. The crossing showed a compressed 20 uA pulse (77.58 dBohm on commit a3c70d2), fixed in the follower (see the design notes), and now gives 78.93 dBohm
   * - 4
     - the open-loop pair compresses the 20 uA pulse at ff_cold to 77.1 to 78.1 dBohm
     - serious
     - feedback sets the gain, folded loads give the output side its range
     - channel at ff_cold, linearity at tt (CI)
     - run and reported. 78.89 dBohm at ff_cold. Linearity at tt is 8.5 % low at 50 uA against the 3 % stretch goal, open
   * - 5
     - the bench sinks iref from an NMOS diode pin, which turns every mirror off
     - serious
     - iref flows into the pin, in circuit and benches
     - every bench, channel start-up (CI)
     - holds. iref sits at 0.978 V at tt, start-up 620 ns at worst (ss_cold)
   * - 6
     - the pair's gain follows gm, so the transimpedance falls to about 77 dBohm hot with res low
     - serious
     - gain set by a ratio of unit resistors
     - ac at every corner (CI), ac at the crossing
     - run and reported. 78.82 to 81.56 dBohm at the corners, 79.20 dBohm at the crossing. ss at 125 C with res low is not run, because no corner of the configuration gives ss with res low
   * - 7
     - the noise budget missed M1 above the pair and flicker, and sums over 1.5 mV at ss_cold
     - serious
     - noise budgeted at ss_cold and ss_hot, post-amplifier loop closed near 65 MHz
     - noise at every corner (CI)
     - run and reported. 1.06 to 1.35 mV, highest at ss_hot, and 1.24 mV at the crossing
   * - 8
     - the trim offset at the open-loop pair's input costs transimpedance at the calibrated code
     - serious
     - feedback keeps the pair balanced at every code
     - ac and channel at the calibrated code at every corner (CI)
     - run and reported. Both met at every corner
   * - 9
     - a grounded booster resistor draws 0.53 to 0.75 mA
     - minor
     - as finding 2
     - supply (CI)
     - holds. 1.138 mA at tt
   * - 10
     - dark current and the pulse peak raise u, so zeta falls near 0.45 at ss_cold
     - minor
     - zeta placed near 0.65 at tt, ss_cold taken as the damping corner
     - stability and overshoot at ss_cold (CI)
     - holds at tt and ss_cold. zeta 0.61 and overshoot 5.77 % at ss_cold with no dark current. The stability bench has no dark-current point in CI
   * - 11
     - quantisation, comparator offset, noise and DAC error leave little of the 20 mV for the latch
     - minor
     - 40 um2 input pair, latch devices sized to act late, kickback filter
     - baseline_error_mismatch at tt (CI), estimate in the datasheet
     - run and reported. 5.74 mV at worst over 16 samples, worst-corner estimate 16.1 mV in the datasheet
   * - 12
     - en at the supply's 90 % point decides the MSB before the channel is up
     - serious
     - 10-cycle hold-off after the synchroniser
     - channel at every corner with en at the 90 % point (CI)
     - holds at tt and ss_cold. The first strobe comes 1353 ns after the 90 % point, the output is settled after 273 ns at tt and 620 ns at ss_cold
   * - 13
     - a one-cycle en aborts the search and leaves a trial bit set
     - minor
     - request latched on the synchronised edge, only rst_n aborts, a second edge is ignored
     - logic bench cases
     - built into the logic. The logic bench and its cases are not built yet (pending)

Findings of the follow-up reading
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - State
   * - 14
     - tia_out at 0.69 V leaves M1 and the pair without Vds at ss_cold
     - serious
     - trimmed tia_out at 0.8 V with G = 1.44, vref 1.15 V
     - stability node margins and channel at ss_cold (CI)
     - holds at tt and ss_cold. tia_out 0.777 V at ss_cold, with 66 mV of margin on M1's Vds and 57 mV on the tail's
   * - 15
     - R2 returned through a MIM capacitor gives a slow doublet and 13 to 20 % overshoot
     - serious
     - R2 returned to a buffered replica of the M1-gate level (see case 1 below)
     - pulse and stability at every corner (CI)
     - run and reported. Overshoot 0.71 to 5.77 %, booster gain flat from 1 kHz to 1 MHz within 0.2 % at every corner
   * - 16
     - zeta 0.5 with 55 deg of margin gives about 20 % overshoot at ss_cold
     - serious
     - pair placed with more damping, post-amplifier margin kept above 55 deg
     - pulse and stability at every corner (CI)
     - run and reported. zeta at least 0.61, margin at least 57.7 deg, overshoot at most 5.77 %
   * - 17
     - at ss_hot with 5 uA the needed code sits near code 0
     - serious
     - Ip - I1 centred so both ends keep margin, Ip and I1 long and wide for matching
     - channel at every corner, baseline_error_mismatch at tt (CI)
     - run and reported. Final codes 7.5 (ss_hot, 5 uA) and 54.5 (ff_cold, no dark current), so 7 and 9 codes spare at the two ends. The untrimmed baseline spreads by 16.6 and 17.1 mV sigma at tt (no dark current and 5 uA), and the 32 mismatch runs end between codes 23.5 and 36.5
   * - 18
     - the mismatch rows were counted at every corner
     - not a fault
     - none needed
     - CI time
     - reported. 40 channel runs, about 20 s each on one thread at tt and ss_cold (two runs with -j 1 took 40.4 s and 41.2 s on commit a3c70d2). A whole `signoff run` with 6 workers took 2 min 48 s on the circuits of commit 9283a03, and the whole CI run 2 min 21 s
   * - 19
     - ss_hot has the highest transimpedance and temperature, so noise and quantisation peak there
     - minor
     - noise and trim budgeted at ss_hot as well
     - noise and channel at ss_hot (CI)
     - run and reported. 1.35 mV noise and 2.71 mV baseline error at ss_hot

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix in the design
     - State
   * - 1
     - a 20 uA replica adds its own 2 kOhm or more to R2 below the decoupling corner, so the booster gain and the overshoot rise
     - a flipped-follower buffer drives the R2 return from the filtered replica level
     - already handled. The stability bench prints the return impedance over R2 and the booster gain at 1 kHz and 1 MHz. The return is 0.13 to 0.16 of R2 at 1 kHz and at most 0.41 of it up to 200 MHz, and the booster gain at 1 kHz is within 0.2 % of that at 1 MHz at every corner (CI)
   * - 2
     - rows that the specification states on the extracted core would be signed off on the schematic, and DRC or LVS errors in the core would not stop the run
     - a configuration of kind analog for the drawn core that holds the ac, pulse, noise and stability rows on the extracted netlist, with the whole-channel rows left in the models configuration
     - not built yet. The rule stands in the core_layout entry of signoff/pending, and every such figure here is stated as schematic only
