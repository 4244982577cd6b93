towpath-sipm receive channel
============================

The channel converts the current of a 30 pF SiPM into a voltage at ``out`` with a transimpedance of about 80 dBohm and a rise time under 12 ns, and trims its own output baseline onto ``vref`` at every power-up. It runs from one 1.8 V supply (1.62 to 1.98 V) from -40 to 125 C on SKY130.

The core (TIA, post-amplifier and bias) is drawn and every figure marked extracted below simulates Magic's extraction of it with capacitance. The DAC, the comparator and the logic buffers are schematic with estimated wire loads, and the search logic runs in d_cosim. A Verilog-A model of the channel, fitted at each corner from the extracted core and the dac, is given for system simulation. Each figure names its run and its source (schematic, extracted or model). "CI" is the CI run named in the README's results section (commit 2f38531).

Ports
-----

=========== ========= =================== ======================================================================
Port        Direction Level               Function
=========== ========= =================== ======================================================================
vdd, vss    supply    1.62 to 1.98 V      one supply for the analog blocks and the logic
in          input     about 0.53 V        SiPM anode, the signal current flows into the pin
out         output    vref after trim     drives the comparator and 1 pF of routing
iref        input     20 uA, about 0.9 V  reference current, flowing into the pin from a current source
vref        input     1.1 V               baseline reference for the comparator
clk         input     10 MHz              clock of the search logic
rst_n       input     logic               asynchronous reset, code 100000, half and done low
en          input     logic               a rising edge requests a calibration
track       input     logic               level, lets the logic follow the baseline after done; raised only in the quiet part of each shot period
done        output    logic               high once the code is final
=========== ========= =================== ======================================================================

The levels of ``in`` and ``iref`` are those at tt in CI.

Operation
---------

The regulated common-gate stage holds ``in`` near 0.53 V at tt (CI) and passes the SiPM current into RL (8 kOhm) at ``tia_out``. M1 carries the 133 uA sink current less the input current, and the booster M2 (390 uA) with R2 and C2 places the input pole pair near 56 MHz with a damping of 0.61 at tt (CI). The post-amplifier is a two-stage amplifier in non-inverting feedback with a gain of 36/25 from one unit resistor, so the follower's gate-source voltage and the pair's gm leave both the gain and the output level, and the trimmed ``tia_out`` sits at vref/1.44 = 0.76 V.

The untrimmed baseline is a product of bias currents and poly resistors, so it moves with the resistor corner and temperature. The trim DAC adds binary-weighted steps of 1.283 uA into ``tia_out``, 13.39 mV a step at ``out`` near the calibrated code at tt, and the half cell adds 0.683 uA (0.53 of a step) after the search to centre the residual error (model bench at tt, CI). The range from code 0 to 63 reads less than 63 steps at ``out`` (679 mV at tt), because the low codes take ``out`` below the post-amplifier's input range.

Calibration
-----------

- ``rst_n`` low sets code 100000 with the half cell off.
- ``en`` is synchronised by two flip-flops, and its rising edge latches a request. Only ``rst_n`` aborts a search, and an edge during a search is ignored.
- A hold-off of 10 cycles follows the request, so a request at the supply's 90 % point decides nothing before the channel has started.
- Each bit takes two cycles. The trial bit is set on one edge, ``strobe`` is high for the next cycle, and ``cmp`` is sampled on the edge that ends it. A decision of ``out`` above ``vref`` clears the trial bit.
- After bit 0 the half cell is switched on and ``done`` rises, at most 2453 ns after ``en`` at every corner (CI).

A one-cycle ``en`` pulse is enough to start a search, and dropping ``en`` during a search does not stop it. A second rising edge during a search is ignored, and ``rst_n`` low returns the outputs to code 100000 with ``half``, ``strobe`` and ``done`` low at any time. If ``en`` is already high when ``rst_n`` is released, a search starts at once, because the synchroniser leaves reset low and then sees ``en`` rise. The logic bench checks each of these sequences cycle by cycle (see Search logic).

Baseline tracking
-----------------

The logic can follow the baseline after the search. While ``done`` and the synchronised ``track`` are high, it strobes the comparator every second cycle, against ``vref`` raised by a dead band on one strobe and lowered by it on the next (the logic's ``band_up`` and ``band_down``). Inside the band the decisions alternate, so the code holds still. Four equal decisions in a row move the code and the half cell together, as one 7-bit level, one step toward ``vref``. The level saturates at both ends. Dropping ``track`` freezes the level and clears the vote, and a rising ``en`` starts a full search from 100000 at any time. The system is meant to raise ``track`` only in the quiet part of each shot period, after the last range gate, so that no return lands on a strobe, and the vote rejects a dark count.

The dead band is built into the comparator. Two currents mirrored from the DAC's reference line are steered like DAC cells into the out-side node of the comparator's input filter (6.04 kOhm and 2 pF): a source raises it while ``band_down`` is high, so ``out`` is judged against ``vref`` lowered by delta, and a sink mirrored 1:1 lowers it while ``band_up`` is high. During the search neither reaches the filter. The current leaves through ``out``, whose impedance is low, and never through ``vref``, so four slices can later share one ``vref`` line. delta is the band current times the filter resistor, and the level's step is the half cell's current times the transimpedance into ``tia_out``. The two currents come from one line at one length, and the two resistors are both res_high_po, so delta follows the step over iref, temperature and the resistor corner, at 0.64 to 0.72 of the largest step on the smaller side.

The tracking bench runs the whole channel with the extracted core and the logic in d_cosim: power-up and the search with no dark current, ``track`` raised at 3.4 us, the dark current stepped from 0 to 5 uA at 3.6 us and back to 0 at 14.1 us, and twelve single-cell dark counts of 150 fC in the window, six of them on strobes (benches/tracking_counts.py writes them from a fixed seed). The baseline is read as the mean of ``out`` ahead of each strobe, clear of the counts and steps. Figures from CI:

=========== ============== ================ ============ ================ ================
Corner      Level, 0/5/0   Settling (us)    delta (mV)   Largest step     Strobe kick
            uA                              up / down    (mV)             (mV)
=========== ============== ================ ============ ================ ================
tt          63, 55, 62     6.4 / 6.7        5.3 / 4.6    6.9              1.36
ss_hot_low  83, 76, 83     5.6 / 6.7        4.9 / 4.1    6.0              1.34
ss_cold_low 99, 91, 98     6.4 / 5.9        4.3 / 3.7    5.3              1.41
ff_cold_low 91, 83, 90     6.4 / 6.7        4.4 / 4.3    5.9              1.82
ff_hot_high 31, 24, 31     5.6 / 5.9        6.5 / 5.6    8.8              1.83
=========== ============== ================ ============ ================ ================

Settling is the time from each step to the level's last change after it. After settling the baseline stays within 4.0 mV of ``vref``, the level does not change in the last 2 us at either dark current, and the net current through ``vref`` averages under 0.4 nA. The levels are given as 7-bit values ({code, half}). Transient runs are noiseless, and each level sits about 1 mV or more inside the band at worst, against 1.34 mV rms of output noise, so a wander driven by noise has not been simulated. The logic bench also checks the tracking around the model in ten cases with a behavioural dead band of 0.3 step (both ends, a dark count on a strobe, track raised during a search and dropped mid-vote, en and rst_n while tracking, a current step while tracking, no strobe while track is low), and on the model it stays within 8.4 mV of vref while the dark current ramps from 0 to 10 uA and back (``make records`` on commit b9a1b0a, doc/records.rst).

Overload
--------

A return above I1 (133 uA at tt) cuts M1 off, and the excess charges ``in``. The booster then drives ``gate`` toward ground, and a PMOS clamp from ``in`` to ground, gated by ``gate``, sinks the excess once ``gate`` has fallen about 0.6 V below ``in``. With 50 uA held at the input its gate sits 0.57 to 0.71 V above its source, and it leaks at most 0.43 nA (ff_hot_high). The return buffer's sink takes its gate from a diode of its own, because its gate charge kicked nbias when the buffer collapsed, and nbias then carried a tail of 27 to 36 mV for about 200 ns.

The overload bench drives 200 uA and 1 mA returns of 10 ns with 2 ns edges into the trimmed channel on the extracted core, each followed by 2 uA probes 150 and 550 ns later. Figures from CI (recovery within 10 mV of the baseline after the return's trailing edge, and the largest departure from 50 ns to 1 us after it, probes left out):

=========== ============================ =============================
Corner      Recovery, 200 uA / 1 mA (ns) Departure, 200 uA / 1 mA (mV)
=========== ============================ =============================
tt          60.2 / 88.4                  13.5 / 145.9
ss_hot_low  58.1 / 110.6                 10.7 / 126.0
ss_cold_low 62.3 / 132.9                 12.5 / 171.5
ff_cold_low 52.7 / 67.0                  10.7 / 73.4
ff_hot_high 59.8 / 85.4                  19.8 / 226.2
=========== ============================ =============================

Without the clamp a 1 mA return held ``out`` away from its baseline for 478 to 680 ns and left it about 30 mV high near 800 ns (the overload bench on commit bbdd536, with 19.1 uA in ``iref``). With it ``out`` is back within 10 mV after 67 to 133 ns (CI), and the 2 uA probes are seen after either return, but the specification's own 50 ns and 10 mV are not met (signoff/pending). After the return ``gate`` and the return buffer must climb back from near ground, M1 refills ``in`` from ``tia_out`` with its drain in triode, and ``out`` dips by up to 226 mV within about 60 ns of the return, so a low threshold sees a false echo in that window. Ideal probes show that the path must act within about 15 mV of the rest level of ``in``, before M1 cuts off, while a 50 uA pulse moves ``in`` by 6 mV (design notes, overload recovery, in runs with 19.1 uA in ``iref``). The clamp's gate also adds about 0.3 pF from ``gate`` to ``in``, which slowed the rise at ss_hot_low from 11.07 to 11.71 ns (CI on commits 049739b and 5dd39c1, with 19.1 uA in ``iref``), and it is 11.75 ns in CI now.

.. image:: img/overload_response.png

Characteristics
---------------

The five corners are those of the specification's lock: tt (1.8 V, 27 C), ss_hot_low (1.62 V, 125 C, resistors and capacitors low), ss_cold_low (1.62 V, -40 C, low), ff_cold_low (1.98 V, -40 C, low) and ff_hot_high (1.98 V, 125 C, high). Every run feeds exactly 20 uA into ``iref`` from a current source and loads ``out`` with the comparator and 1 pF of routing. The source column says what was simulated. "Channel, extracted core" is the whole channel on transistors with the core extracted and the search logic in d_cosim (CI). Where a figure is given twice, they are the extracted core and the model (the model bench), both from CI. The schematic figures of earlier runs are not repeated, because the comparator and the TIA have changed since. The tracking and overload rows and the supply current at the searched code are the project's own (signoff/towpath.toml), and the overload recovery and departure rows are not met (see Overload). An empty cell is a corner where the specification does not state the row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_low
     - ff_hot_high
   * - 20 uA pulse, settled (dBohm)
     - channel, extracted core
     - at least 78 dBohm
     - 80.38
     - 79.12
     - 78.45
     - 78.9
     - 82.19
   * - transimpedance at 1 MHz (dBohm)
     - extracted / model
     - at least 78 dBohm
     - 80.27 / 80.37
     - 79.06 / 79.18
     - 78.22 / 78.29
     - 78.8 / 78.9
     - 82.11 / 82.21
   * - baseline error after trim (mV)
     - channel, extracted core
     - at most 20 mV
     - 4.069
     - 4.414
     - 2.318
     - 2.456
     - 5.702
   * - baseline error, 16 samples (mV)
     - channel, extracted core
     - at most 20 mV
     - 7.092
     -
     - 6.627
     -
     - 12.02
   * - calibration after en (ns)
     - channel, extracted core
     - at most 3000 ns
     - 2450
     - 2452
     - 2451
     - 2450
     - 2453
   * - 10-90 % rise, 20 uA (ns)
     - extracted core
     - at most 12 ns
     - 8.713
     - 11.75
     - 10.17
     - 7.04
     - 9.023
   * - overshoot, 20 uA (%)
     - extracted core
     - at most 20 %
     - 6.738
     - 0.02132
     - 0.3972
     - 5.942
     - 10.5
   * - output noise, 1 kHz to 500 MHz (mV rms)
     - extracted / model
     - at most 1.5 mV rms
     - 0.9857 / 0.9543
     - 0.9162 / 0.8946
     - 0.6457 / 0.6057
     - 0.8956 / 0.8605
     - 1.341 / 1.338
   * - supply current, vdd pin, reset code with a strobe every cycle (mA)
     - channel, extracted core
     - at most 1.2 mA
     - 1.152
     -
     -
     -
     -
   * - supply current, vdd pin, at the searched code, 0 to 5 uA dark (mA)
     - channel, extracted core
     - at most 1.2 mA
     - 1.147
     -
     -
     -
     -
   * - model against transistors, transimpedance at 1 MHz (dB)
     - model against the channel
     - at most 1 dB
     - 0.09583
     - 0.1204
     - 0.06611
     - 0.1005
     - 0.09322
   * - damping of the input pole pair
     - extracted core
     - 0.45 to 1
     - 0.6112
     - 0.7958
     - 0.7516
     - 0.604
     - 0.5519
   * - post-amplifier phase margin (deg)
     - extracted core
     - at least 45 deg
     - 59.22
     - 61.34
     - 60.95
     - 57.57
     - 59.81
   * - start-up after a 1 us supply ramp, from its 90 % point until out is within 5 mV of its level at the first strobe (ns)
     - channel, extracted core
     - at most 1000 ns
     - 608.1
     - 592.8
     - 406.9
     - 442.1
     - 743.7
   * - dac's departure from the model's line (LSB)
     - model fit, schematic dac
     - at most 0.1 LSB
     - 4.229e-05
     - 2.31e-05
     - 2.538e-05
     - 3.397e-05
     - 2.585e-05
   * - overload, recovery within 10 mV (ns)
     - extracted core
     - at most 50 ns
     - 88.44
     - 110.6
     - 132.9
     - 66.98
     - 85.39
   * - overload, later departure (mV)
     - extracted core
     - at most 10 mV
     - 145.9
     - 126
     - 171.5
     - 73.41
     - 226.2
   * - overload clamp leakage at 50 uA (uA)
     - schematic core blocks
     - at most 0.1 uA
     - 7.433e-10
     - 1.976e-06
     - 2.613e-17
     - 2.556e-13
     - 0.0004327
   * - tracking, step to last level change (us)
     - channel with track, extracted core
     - at most 20 us
     - 6.749
     - 6.745
     - 6.445
     - 6.747
     - 5.947
   * - tracking, baseline error after settling (mV)
     - channel with track, extracted core
     - at most 20 mV
     - 3.594
     - 3.447
     - 3.863
     - 3.821
     - 4.016
   * - tracking, level changes at constant dark current
     - channel with track, extracted core
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tracking, kick at out from a strobe (mV)
     - channel with track, extracted core
     - at most 2 mV
     - 1.357
     - 1.338
     - 1.414
     - 1.822
     - 1.828
   * - tracking, net current through vref (uA)
     - channel with track, extracted core
     - at most 0.1 uA
     - 8.228e-05
     - 0.0001736
     - 8.591e-05
     - 0.0003452
     - 0.0001473

Transient runs are noiseless, so the noise at the decision is estimated. At ff_hot_high, the corner of the largest step (16.6 mV near the calibrated code, model bench in CI), the residual after the half cell lies between -7.7 and 8.9 mV, three times the 1.34 mV output noise is 4.0 mV, and the mismatch run's worst error there (which holds quantisation, comparator offset and DAC steps together) is 12.0 mV. The plain sum of the last two stays under the 20 mV limit.

Both supply rows are the current of the vdd pin alone. They count neither the 20 uA reference, which a chip must make as well, nor any current of the search logic, which runs in d_cosim and draws none, because no bench simulates its gates. The first holds the reset code with a strobe on every cycle and the dead band on. The second averages from 200 ns after ``done`` to the pulse of the channel bench, at the code that the search picks, and reads 1.146 to 1.147 mA over 0, 1, 2.5, 4 and 5 uA of dark current (CI).

The start-up row follows a 1 us supply ramp with ``en`` at its 90 % point. After a 200 ns ramp with ``en`` held low, ``out`` comes within 10 mV of its untrimmed level and stays there 624 to 1018 ns after the ramp's end over 0 to 5 uA of dark current, and up to 1018 ns at ff_hot_high is beyond the 1000 ns of the start-up row (a copy of the channel bench, ``signoff sim`` at the five corners on commit b9a1b0a).

The rise and overshoot rows hold with the comparator and 1 pF of routing on ``out``. With the comparator alone the 20 uA rise fails 12 ns at ss_hot_low (13.43 ns, a copy of the pulse bench on commit b9a1b0a), because the rise leans on the peaking that the 1 pF adds to the post-amplifier's loop.

The rise row holds a 20 uA pulse. A small pulse is slower: 1 uA rises in 10.3 ns at tt and 19.2 ns at ss_cold_low on the extracted core (a copy of the pulse bench, ``signoff sim`` on commit b9a1b0a), because the post-amplifier's loop gain is only 8 to 11 and its gain sags between 1 and 20 MHz. This is open for the next cut (design review, finding 27).

Supply rejection
----------------

The ac bench also drives ``vdd`` with a small signal at the calibrated code, with ``iref`` and ``vref`` held by the bench, and prints the gain from ``vdd`` to ``out``. The specification sets no limit yet, so the three rows are printed and gate nothing. The figures are the extracted core's, from CI.

=========== ============ ============= ==============
Corner      1 MHz (dB)   10 MHz (dB)   100 MHz (dB)
=========== ============ ============= ==============
tt          -19.8        -6.3          -4.3
ss_hot_low  -19.0        -6.9          -7.2
ss_cold_low -18.9        -5.6          -3.5
ff_cold_low -20.4        -8.1          -0.3
ff_hot_high -19.9        -5.3          -7.1
=========== ============ ============= ==============

A ripple on the supply reaches ``out`` at a tenth of its size at 1 MHz and at about half of it or more above 10 MHz, so the supply must be quiet within the shot period. The path has not been traced yet.

Trim coverage
-------------

The untrimmed baseline (at the reset code 100000), its spread over the mismatch run, the trim range and the final codes (CI with exactly 20 uA into ``iref``, 16 mismatch samples at tt, ss_cold_low and ff_hot_high, as the specification's mismatch rows run). The step is the one near the calibrated code, the dac's fitted step times the core's slope (model bench, CI), because the trim range is clipped at the low codes where the post-amplifier runs out of input range. The margin to each end is the worst sample's distance in codes divided by the spread in codes, which is the untrimmed spread over the step or the spread of the final codes where that is wider. At ss_cold_low the untrimmed level lies below the post-amplifier's input range, so its spread reads small there and the spread of the final codes is used. The table is printed by ``make results`` (scripts/trim_table.py).

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark
     - Untrimmed (mV)
     - Sigma (mV)
     - Trim range (mV)
     - Step near the code (mV)
     - Final code
     - Codes over the mismatch run
     - Sigma (codes)
     - Margin to 0
     - Margin to 63
   * - ff_cold_low
     - 0 uA
     - -143.1
     - no mismatch run
     - 439
     - 11.12
     - 45.5
     -
     -
     -
     -
   * - ff_cold_low
     - 5 uA
     - -102.6
     - no mismatch run
     - 439
     - 11.12
     - 41.5
     -
     -
     -
     -
   * - ff_hot_high
     - 0 uA
     - 270.8
     - 13.3
     - 870
     - 16.63
     - 15.5
     - 14.5 to 16.5
     - 0.80
     - 18.1
     - 58.2
   * - ff_hot_high
     - 5 uA
     - 334.7
     - 13.7
     - 870
     - 16.63
     - 11.5
     - 10.5 to 13.5
     - 0.83
     - 12.7
     - 59.9
   * - ss_cold_low
     - 0 uA
     - -139.1
     - 6.4
     - 306
     - 10.50
     - 49.5
     - 46.5 to 51.5
     - 1.24
     - 37.6
     - 9.3
   * - ss_cold_low
     - 5 uA
     - -120.1
     - 8.0
     - 306
     - 10.50
     - 45.5
     - 43.5 to 47.5
     - 0.97
     - 45.0
     - 16.0
   * - ss_hot_low
     - 0 uA
     - -113.0
     - no mismatch run
     - 536
     - 11.85
     - 41.5
     -
     -
     -
     -
   * - ss_hot_low
     - 5 uA
     - -69.2
     - no mismatch run
     - 536
     - 11.85
     - 37.5
     -
     -
     -
     -
   * - tt
     - 0 uA
     - 10.4
     - 12.0
     - 679
     - 13.39
     - 31.5
     - 29.5 to 32.5
     - 0.90
     - 32.9
     - 34.0
   * - tt
     - 5 uA
     - 62.5
     - 12.4
     - 679
     - 13.39
     - 27.5
     - 25.5 to 28.5
     - 0.92
     - 27.6
     - 37.3

Linearity
---------

At tt the output stays within 0.54 % of linear up to 50 uA (CI, schematic core blocks, as the specification states this row on the schematic). The linearity bench also prints every signal-path device's margin above its vdsat with 20 uA held at the input. The least margin is 67 mV at the five corners (the Ip source at ss_hot_low, ``signoff sim`` of the linearity bench at the five corners on commit b9a1b0a) and 66 mV at the crossings (the Ip cascode at ss, 1.62 V, 125 C, high passives; ``make crossings`` on commit b9a1b0a, doc/crossings.rst).

Model
-----

models/towpath_channel.va is a Verilog-A model of the channel for system simulation, compiled with OpenVAF. Its output is the trimmed baseline plus the signal:

- signal: tz times the input current, through the input pole pair (fn, zeta) and the post-amplifier pole (fp), then limited by a sharp knee at swing, x/(1 + (x/swing)^16)^(1/16);
- baseline: offset + step x code + half_step x half, each code bit weighted by its logic level over vdd;
- noise: a white density and a flicker term, entered ahead of the pole pair, so the output density at low frequency is noise_white + noise_flicker/f and is shaped by the poles above.

The model bench fits the parameters at each corner in the same run, from blocks alone: the extracted core, trimmed by a bench current into tia_out and loaded as the channel loads it (the SiPM's 30 pF, 1 pF with the comparator's input at out, the dac's capacitance and the wires), gives tz, fn, zeta and fp (least squares on its AC response from 1 kHz to 1 GHz), the noise terms (matched to its 1 kHz density and to its .noise total over 1 kHz to 500 MHz), swing (its DC transfer up to 100 uA) and the slope of out against the current into tia_out. The dac alone, its output held at the trimmed tia_out level, gives its current against the code as a line, from which offset, step and half_step follow. The model is then compared with the channel on transistors (the extracted core with the dac, comparator and buffers, trimmed to its calibrated code) on the transimpedance at 1 MHz.

The fitted parameters at the five corners (model bench, CI). The noise figures are the core alone in the bench's loading, integrated from 1 kHz to 500 MHz; the channel's own noise bench gives the output_noise row above. The calibrated codes are those that the ac bench's DC search (benches/trim.control) finds on the channel and on the model, with no dark current.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_low
     - ff_hot_high
   * - tz (kOhm)
     - 10.437
     - 9.105
     - 8.225
     - 8.815
     - 12.893
   * - fn (MHz)
     - 53.0
     - 48.2
     - 58.4
     - 66.0
     - 44.3
   * - zeta
     - 0.527
     - 0.533
     - 0.521
     - 0.494
     - 0.503
   * - fp (MHz)
     - 26.8
     - 19.7
     - 16.6
     - 32.4
     - 32.3
   * - swing (V)
     - 0.627
     - 0.423
     - 0.437
     - 0.700
     - 0.624
   * - offset (V)
     - 0.6806
     - 0.6036
     - 0.5821
     - 0.5942
     - 0.8371
   * - step (mV)
     - 13.39
     - 11.85
     - 10.50
     - 11.12
     - 16.63
   * - half_step (mV)
     - 7.12
     - 6.11
     - 5.51
     - 6.11
     - 8.94
   * - white (nV/rtHz)
     - 161
     - 173
     - 123
     - 129
     - 215
   * - flicker (V^2)
     - 5.25e-10
     - 4.22e-10
     - 4.05e-10
     - 4.75e-10
     - 6.28e-10
   * - noise, core / model (mV)
     - 0.955 / 0.954
     - 0.895 / 0.895
     - 0.606 / 0.606
     - 0.861 / 0.861
     - 1.340 / 1.338
   * - tz at 1 MHz, channel / model (dBohm)
     - 80.27 / 80.37
     - 79.06 / 79.18
     - 78.22 / 78.29
     - 78.80 / 78.90
     - 82.11 / 82.21
   * - error (dB)
     - 0.096
     - 0.120
     - 0.066
     - 0.101
     - 0.093
   * - calibrated code, channel / model
     - 31 / 31
     - 41 / 41
     - 49 / 49
     - 45 / 45
     - 15 / 15

The model holds the transimpedance at 1 MHz within 0.12 dB of the channel at every corner, against the 1 dB allowed. It follows the core's small-signal response, so its pulse rises in 10.8 ns at tt and 20.5 ns at ss_cold_low (``make records`` on commit b9a1b0a), where the extracted core's 20 uA pulse rises in 8.7 and 10.2 ns (CI; design review, finding 27). The fitted post-amplifier pole (17 to 32 MHz) stands for that slow part of the response, and the fit's excess delay of 1.0 to 1.9 ns is left out of the model. The output limit is the core's DC clipping, so a pulse that passes swing is limited at once, with no recovery time. The model has none of the overload behaviour: the rise of ``in`` once M1 cuts off (up to 196 mV after 1 mA, design notes, in runs with 19.1 uA in ``iref``), the collapse of the booster and its return buffer, the saturation of ``tia_out`` and the post-amplifier, the dip after the return and its 50 to 130 ns recovery, and the clamp's leakage. It must not stand in for a strong return.

``make records`` runs the model at the five corners for the records too long for CI: the linearity from 1 to 100 uA (within 0.32 % up to 50 uA at tt, with the knee between 45 and 80 uA over the corners), the output noise spectrum from 1 kHz to 1 GHz (0.61 to 1.34 mV from 1 kHz to 500 MHz, and at most 1 uV more up to 1 GHz), and a calibration for every code (196 cases a corner, no failure, residual -4.4 to 5.6 mV). doc/records.rst keeps them, on commit b9a1b0a.

Search logic
------------

The search is rtl/sar_search.sv, one always_ff block with an asynchronous reset, run in ngspice through d_cosim and Verilator (rtl/sar_cosim.sv gives it one input and one output vector). Its checks (CI, rows at tt, because an RTL simulation is the same at every corner):

.. list-table::
   :header-rows: 1

   * - Check
     - What it runs
     - Result
   * - logic bench
     - the logic in d_cosim around the model with the typical fit, a behavioural decision for the comparator, 64 calibrations that need each code from 0 to 63 once, four beyond the ends, and the four sequences above (one-cycle en, en dropped, a second edge, rst_n mid-search); every cycle of each case is checked against the code that the model's baseline predicts, strobe and done
     - 64 codes, 0 failures in 72 calibrations and 10 tracking cases
   * - reset test
     - Icarus, with en and cmp floating and the clock unknown; every output bit checked for x or z after rst_n falls and after four clock edges
     - 0 unknown outputs
   * - stock flow
     - the kit's OpenROAD flow on sky130hd (flow/run_flow.sh), 100 ns clock, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate, then OpenSTA on the routed design one corner at a time
     - 0 routing and antenna violations; setup slack 7.88 ns slow and 9.19 ns fast, hold slack 0.62 ns slow and 0.16 ns fast

The kit has no Liberty at 125 C or 1.62 V, so the flow's slow corner is ss at 100 C and 1.60 V. The kit's ss Liberty at -40 C and 1.60 V was not run. en and rst_n are asynchronous, bounded to 10 ns from their pins and not timed for hold; cmp has an input delay of 1 to 50 ns after the clock and the outputs an output delay of 0 to 90 ns, which leaves the DAC and the comparator the rest of the cycle.

Layout
------

The core is 277 x 304.9 um (84,458 um2), drawn by layout/core.py (``make layout``), and passes DRC in KLayout and Magic and LVS in netgen (CI, signoff/core.toml). The overload clamp and the return buffer's own bias diode close the TIA's rows. The picture (commit 2f38531) names the three blocks.

.. image:: img/core_layout.png

Plots
-----

.. image:: img/transimpedance.png
.. image:: img/pulse_response.png
.. image:: img/output_noise.png
.. image:: img/calibration.png

Each plot names the commit and the benches that drew it in its caption.
