Design review findings
======================

We track here every finding of the design review of the plan, of the second reading of the plan and of the review of the first landed channel, with the fix taken in the circuits, the run that covers it and its state. "CI" is the ``signoff run`` named in the README, on the extracted core at the five corners of the lock (tt, ss_hot_low, ss_cold_low, ff_cold_low, ff_hot_high). "Crossings" is ``make crossings`` (doc/crossings.rst), run outside CI at ss_hot_high, ss_cold_high, ss_cold_1v98, ff_cold_high and ff_hot_1v62_low. Figures in the failing-case column are the reviewers' estimates, or the lead's runs where the review names them. Figures in the state column come from CI or from the crossings, as they say.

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
     - pulse, stability and linearity (device margins) at every corner (CI), crossings
     - holds. Rise 9.71 ns and zeta 0.73 at ss_cold_low; the booster source keeps 196 mV above its vdsat at the 20 uA peak there
   * - 2
     - a ground-returned booster resistor sets A0 near 11, so zeta falls to 0.39
     - serious
     - booster DC from a PMOS source, R2 carries no DC
     - stability at every corner, supply (CI)
     - holds. zeta 0.55 to 0.80 at the five corners, 1.152 mA at tt (CI)
   * - 3
     - an open-loop post-amplifier leaves the baseline out of trim range at ff, 1.62 V, 125 C and pins the code at ss_cold with 5 uA
     - serious
     - post-amplifier in non-inverting resistive feedback, every level referred to ground
     - channel at every corner (CI), crossings
     - run and reported. Final codes 11.5 to 48.5 at the corners and 15.5 to 38.5 at the crossings, baseline error at most 5.7 mV
   * - 4
     - the open-loop pair compresses the 20 uA pulse to 77.1 to 78.1 dBohm at ff_cold
     - serious
     - feedback sets the gain, folded loads give the output side its range
     - channel at every corner, linearity at tt (CI)
     - holds. 20 uA pulse at least 78.45 dBohm (ss_cold_low); linearity 0.52 % at tt up to 50 uA
   * - 5
     - the bench sinks iref from an NMOS diode pin, which turns every mirror off
     - serious
     - iref flows into the pin, in circuit and benches
     - every bench, channel start-up (CI)
     - holds. Start-up at most 790 ns (ff_hot_high)
   * - 6
     - the pair's gain follows gm, so the transimpedance falls to about 77 dBohm hot with res low
     - serious
     - gain set by a ratio of unit resistors
     - ac at every corner (CI), crossings
     - holds. 79.04 dBohm at ss_hot_low and 79.38 dBohm at ff_hot_1v62_low
   * - 7
     - the noise budget missed M1 above the pair and flicker, and sums over 1.5 mV at ss_cold
     - serious
     - noise budgeted at every corner with M1 and flicker over the band
     - noise at every corner (CI)
     - holds. 0.64 mV at ss_cold_low; the largest is 1.33 mV at ff_hot_high (finding 21)
   * - 8
     - the trim offset at the open-loop pair's input costs transimpedance at the calibrated code
     - serious
     - feedback keeps the pair balanced at every code
     - ac and channel at the calibrated code at every corner (CI)
     - holds. Both met at every corner
   * - 9
     - a grounded booster resistor draws 0.53 to 0.75 mA
     - minor
     - as finding 2
     - supply (CI)
     - holds. 1.152 mA at tt with the booster at 390 uA (CI)
   * - 10
     - dark current and the pulse peak raise u, so zeta falls near 0.45 at ss_cold
     - minor
     - zeta placed near 0.6 at tt
     - stability and overshoot at every corner (CI)
     - holds. zeta 0.73 and overshoot 3.3 % at ss_cold_low; the lowest zeta is 0.56 at ff_hot_high (finding 25). The stability bench has no dark-current point
   * - 11
     - quantisation, comparator offset, noise and DAC error leave little of the 20 mV for the latch
     - minor
     - 40 um2 input pair, latch sized to act late, kickback filter
     - baseline_error_mismatch at tt, ss_cold_low and ff_hot_high (CI)
     - holds. See finding 20 for the wider step
   * - 12
     - en at the supply's 90 % point decides the MSB before the channel is up
     - serious
     - 10-cycle hold-off after the synchroniser
     - channel at every corner with en at the 90 % point (CI)
     - holds. The first strobe comes 1353 ns after the 90 % point, and the output has settled within 790 ns at every corner
   * - 13
     - a one-cycle en aborts the search and leaves a trial bit set
     - minor
     - request latched on the synchronised edge, only rst_n aborts, a second edge is ignored
     - logic bench cases
     - holds. The logic bench runs the four sequences cycle by cycle, 0 failures (CI)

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
     - trimmed tia_out at 0.8 V, vref 1.15 V; the second cut moved them to 0.76 and 1.1 V (finding 23) and widened the tail and the pair
     - linearity device margins and channel at every corner (CI), crossings
     - holds. At ss_cold_low the tail keeps 179 mV and M1 182 mV above vdsat at the 20 uA peak, and the transimpedance there is 78.22 dBohm
   * - 15
     - R2 returned through a MIM capacitor gives a slow doublet and 13 to 20 % overshoot
     - serious
     - R2 returned to a buffered replica of the M1-gate level
     - pulse and stability at every corner (CI)
     - holds. Overshoot 1.6 to 10.9 %; the stability bench prints the return impedance against R2 and the booster gain at 1 kHz and 1 MHz
   * - 16
     - zeta 0.5 with 55 deg of margin gives about 20 % overshoot at ss_cold
     - serious
     - pair placed with more damping, post-amplifier margin kept above 55 deg
     - pulse and stability at every corner (CI)
     - holds. zeta at least 0.56, phase margin at least 57.8 deg, overshoot at most 10.9 %
   * - 17
     - at ss_hot with 5 uA the needed code sits near code 0
     - serious
     - Ip - I1 centred, Ip and I1 long and wide for matching; replaced by finding 20
     - channel mismatch rows (CI)
     - holds. See finding 20
   * - 18
     - the mismatch rows were counted at every corner
     - not a fault
     - none needed
     - CI time
     - the mismatch rows now run at tt, ss_cold_low and ff_hot_high, 96 channel runs in all; CI time in the README
   * - 19
     - ss_hot has the highest transimpedance and temperature, so noise and quantisation peak there
     - minor
     - noise and trim budgeted there as well
     - noise and channel at every corner (CI)
     - superseded by the five corners: ff_hot_high holds both (findings 20 and 21)

Findings of the review of the first landed channel
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - State
   * - 20
     - trim range: at ff_hot_high with 5 uA 16 of 17 runs end at code 0.5, and at ss_cold_low 12 of 17 end at code 63.5, where the range was 194 mV
     - serious
     - the collapse at ss_cold_low is the output's, clipped by the post-amplifier's input range at low codes, and the untrimmed level sits 20 % low there (design notes). The DAC unit is now 1.35 uA (85 uA of range) and Ip is re-centred; returning RL to a buffered level was set aside for the supply budget
     - channel mismatch rows at tt, ss_cold_low and ff_hot_high (CI); trim table in the datasheet
     - holds. Every mismatch sample keeps at least 9.3 sigma from both ends (the datasheet's trim table, which takes the step near the code from the model bench; ss_cold_low with 0 uA ends at 51.5 at worst, ff_hot_high with 5 uA at 10.5), and the baseline error over the mismatch run is at most 12.0 mV (CI)
   * - 21
     - output noise 1.725 mV at ff_hot_high
     - serious
     - booster scaled by 4/3 (390 uA, R2 and C2 scaled), post-amplifier narrowed in current and compensation, pbias and pweak filters with twice the capacitance
     - noise at every corner (CI)
     - holds. 1.33 mV at ff_hot_high on the extracted core, 11 % under the limit; 1.43 mV on the schematic, over the 1.35 mV target there (pending, rise_noise_margin)
   * - 22
     - the post-amplifier loop can't be opened on the drawn core, and 50 to 100 fF on the tap lowers the margin
     - serious
     - inn is a core port joined to fb in the channel; the stability bench places the core at its top level and opens the loop between them
     - stability at every corner on the extracted core (CI); 80 fF on the tap, run once
     - holds. 57.8 deg at least on the extracted core; with 80 fF added on the tap 50.7 deg at ff_cold_low and 52.6 deg at tt (``signoff sim ... stability --at tap_load=80f`` on the extracted core of commit 8aed547, those two corners only)
   * - 23
     - headroom at the pulse peak: 20 uA 3.6 % low at ff, 1.62 V, 125 C, 50 uA 8.5 % low at tt
     - serious
     - vref 1.15 to 1.1 V, Ip cascode wider and given more of the Ip stack, nbias sinks twice as wide, tail and pair wider, input-side folded source 8 % wider
     - linearity bench margins at every corner (CI) and at the crossings
     - holds. Every signal-path device keeps at least 67 mV above its vdsat at the 20 uA peak over the five corners and at least 66 mV at the crossings (the Ip source at ss_hot_low and the Ip cascode at ss_hot_high; ``signoff sim`` of the linearity bench and ``make crossings`` on commit b9a1b0a); the linearity at tt is 0.54 % up to 50 uA (CI)
   * - 24
     - rise 11.06 ns at ss_hot_low before extraction
     - serious
     - compensation set on the extracted figures (0.70 pF), wire loads only on nets that leave the core
     - pulse at every corner on the extracted core (CI)
     - holds against the 12 ns limit: 11.07 ns extracted at ss_hot_low (10.42 ns on the schematic). The 10 % margin aimed at is not kept (pending, rise_noise_margin)
   * - 25
     - damping spreads with the passives, 0.529 at ff, 1.98 V, -40 C with high passives
     - minor
     - reported
     - stability at every corner (CI) and at the crossings
     - reported. 0.56 (ff_hot_high) to 0.78 (ss_hot_low) at the corners, 0.49 at ff_cold_high
   * - 26
     - resistors sized without their end resistance
     - minor
     - a res_high_po table from a kit sweep (scripts/res_sweep.py), each resistor's comment giving the value that the model draws
     - tables/res, comments, tests/test_restable.py
     - done. The kit's model here draws 995 Ohm/um and 963 Ohm of ends for the 0.35 um bar, not the review's 1112 and 590; the first cut's comments already matched the model within 0.3 % except the comparator's kickback resistors (5.04 kOhm)

Findings of the model fit
-------------------------

The model bench fits the core's small-signal response at every corner, and these findings come from reading those fits. They were not part of a review round.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - State
   * - 27
     - a 1 uA pulse on the channel with the extracted core rises in 17.4 ns at ss_cold_low and 9.9 ns at tt, while the 20 uA pulse rises in 9.7 and 8.6 ns. The post-amplifier's closed-loop gain is 1.27 to 1.33 against 36/25 = 1.44 (a loop gain of 7.6 to 11), it sags by 7 % between 1 and 20 MHz, and tia_out alone falls 3 dB at 24 MHz at ss_cold_low (34 MHz at tt), so a small step creeps to its final level
     - serious
     - none in this cut. The next cut should raise the post-amplifier's loop gain (folded sources long or cascoded, so that RD sets the load) and lower the capacitance on tia_out (the Ip source and cascode, 372 and 110 um wide)
     - a copy of the pulse bench with a 1 uA pulse (``signoff sim`` at tt and ss_cold_low on commit 4aea996, outside CI); the model's pulse record (doc/records.rst); AC of the model bench's core deck, tia_out and out against tia_out, at the five corners
     - open. No row fails, because the specification states the rise for a 20 uA pulse, and the model (fitted to the small-signal response) rises in 10.8 ns at tt and 20.5 ns at ss_cold_low (``make records`` on commit b9a1b0a). A 1 uA pulse on the extracted core rises in 10.3 ns at tt and 19.2 ns at ss_cold_low (the same copy of the pulse bench on commit b9a1b0a)
   * - 28
     - the dac's comments gave the first cut's 0.92 uA unit; the fit reads 1.27 to 1.30 uA, and the half cell gives 0.53 LSB rather than 0.5
     - minor
     - comments set to the fitted currents. The half cell's extra 0.03 LSB moves the centred residual by under 0.5 mV
     - model bench (dac_step_ua, dac_half_ua) at every corner (CI)
     - done

Review of the drawn channel in use
----------------------------------

These findings come from reading the landed channel (commit 84e297a) for what a LiDAR receiver meets between power-ups (29 to 34) and from a review of the plan for the channel in use (35 to 40). The failing-case figures are the review's, from its runs on the extracted core where it names them. The fixes belong to the third cut, and most of it is not built yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - State
   * - 29
     - the baseline is trimmed once, then drifts: +52 mV at tt and +64 mV at ff_hot_high when the dark current rises from 0 to 5 uA, and about 0.55 mV/K at ss, so the 20 mV budget is spent by about 18 K of warming; a new en restarts from 100000 and moves out by about 280 mV at ff_hot_high
     - serious
     - baseline tracking with a dead band: the logic follows the baseline after done while track is high
     - tracking bench (tracking_error, baseline_wander) at every corner, logic bench tracking cases
     - done. The dead band is built in the comparator and the tracking bench runs the channel with track at the five corners: after each dark-current step of 0 to 5 uA and back the level settles within 5.6 to 7.5 us and the baseline stays within 3.8 mV of vref, with no level change in the last 2 us at either current (CI on commit 5dd39c1). The logic bench's ten tracking cases pass, and the model record holds within 8.4 mV during a 0 to 10 uA ramp (make records on commit 983ffbf)
   * - 30
     - 1 mA for 10 ns holds out saturated for about 90 ns, then out undershoots by 190 mV and sits about +30 mV high 700 to 800 ns later, a false echo at a 10 mV threshold
     - serious
     - an overload path keyed to the booster output that sinks the excess at in and steers Ip away from tia_out, and the node carrying the late tail decoupled
     - overload bench (overload_recovery, overload_clamp_leak) at every corner
     - open. A clamp keyed to the booster output is built and the nbias tail that carried the late departure is gone (the return buffer's sink has its own diode). A 1 mA return leaves out within 10 mV after 67 to 133 ns, against 478 to 680 ns without the clamp, but overload_recovery (at most 50 ns) and overload_departure (at most 10 mV) are missed at every corner after eight recorded attempts, with a dip of up to 227 mV while M1 refills in (CI on commit 5dd39c1; signoff/pending, design notes)
   * - 31
     - ``make sim`` on a fresh clone stops for want of build/gds/core.gds
     - serious
     - ``make sim`` builds the Python packages, the layout and the logic before it simulates
     - ``make sim`` on a clean clone with an empty HOME
     - done. It ran to the channel's rows at tt on commit fb57beb (2 min 16 s)
   * - 32
     - the datasheet gave 10.8 mV a step (681 mV over 63 codes, clipped at the low end) where the model bench gives 13.41 mV at tt; this table called the logic bench not built and gave 11.6 sigma where the datasheet gives 12.0
     - minor
     - the datasheet quotes the model bench's step and unit current; finding 13's state and finding 20's margin corrected
     - the docs
     - done
   * - 33
     - the stability bench's margins use fixed guesses of the saturation voltage while the linearity bench uses the kit's vdsat, so the two disagree
     - minor
     - one set of margins from the simulator's vdsat, at the baseline and at the 20 uA peak
     - linearity margins at every corner and the crossings
     - open, for the next cut with the small-pulse work
   * - 34
     - at 1.62 V and 125 C with high passives the 20 uA peak takes the Ip cascode 20 mV into triode with fast transistors
     - serious
     - the 50 mV rule over vdsat held at every combination of 1.62 V and 125 C with high passives, run by the crossings
     - linearity margins at the crossings
     - open, for the next cut
   * - 35
     - tracking on one reference never settles, because the trip point lies between two levels each at least half a step away, so out toggles by 7.7 to 9 mV for ever
     - serious
     - a dead band of about half the largest step on each side, the reference moved up and down on alternate strobes
     - baseline_wander at every corner, logic bench cases for both references
     - done. delta is 0.64 to 0.72 of the largest step on its smaller side at the five corners, and baseline_wander reads 0 changes at every corner (tracking bench, CI on commit 5dd39c1)
   * - 36
     - a passive clamp on in leaks 47 to 92 uA at 125 C and takes the trim range and transimpedance at ss_hot_low
     - serious
     - a clamp keyed to the booster output, leaking at most 0.1 uA with 50 uA held
     - overload_clamp_leak, ac and noise at every corner
     - done for the leakage: the clamp leaks at most 0.43 nA with 50 uA held (overload_clamp_leak, CI on commit 5dd39c1), and the codes, transimpedance and noise moved by at most 0.02 dB and 0.013 mV (signoff sim of ac and noise at the five corners on commits bbdd536 and 22cb123). The recovery it was meant for is open with finding 30
   * - 37
     - a clamp on tia_out has no room below the Ip cascode's limit at ss, 1.62 V, 125 C with high passives
     - serious
     - Ip steered away from tia_out by the overload signal, no clamp on tia_out
     - function row and linearity margins at the crossings
     - open. No clamp on tia_out was added. Ip is not steered: with in held by an ideal clamp, an ideal limit on tia_out gained only about 1 ns of recovery (design notes, what sets each recovery), so steering waits for a detector that holds in
   * - 38
     - cascoding the folded sources adds under 10 % of loop gain, and less capacitance on tia_out costs noise
     - serious
     - diagnose the small pulse first, then choose the lever with the noise and phase-margin budgets
     - small_signal_rise at every corner
     - open, for the next cut (finding 27)
   * - 39
     - four channels on shared gate lines slew for about 2 us after the supply ramp
     - serious
     - the shared bias hands each channel currents, each channel keeps its own diodes and filters
     - array start-up at ff_hot_high and ss_cold_low
     - open, the array is not built
   * - 40
     - returns in step with the strobes defeat a vote, a strobe's kick at out may reach 2.6 mV, en during tracking was ambiguous, and the new rows add CI time
     - minor
     - track raised only in the quiet part of each shot period; strobe_kick at most 2 mV; a rising en always starts a full search
     - strobe_kick, logic bench, CI time
     - done. track is raised only in the quiet part of each shot period (datasheet, ports and tracking), a rising en starts a full search, and the strobe kick at out is at most 1.83 mV at the five corners (strobe_kick, CI on commit 5dd39c1). CI printed 16.8 min of wall time and 90.0 core-minutes of CPU with the new benches

Findings from the datasheet's conditions
----------------------------------------

These findings come from running the channel under the conditions that the datasheet states. They were not part of a review round.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - State
   * - 49
     - with exactly 20 uA into iref the channel drew 1.2002 mA at tt
     - minor
     - reference diode sized for 20 uA, benches without the shunt
     - supply_current_trimmed at tt
     - done. 1.147 mA at worst (CI)
   * - 50
     - the datasheet overstated the output load and left out the start-up ramp and what the supply current counts
     - minor
     - none, the documents state each condition
     - the datasheet and README
     - done
