towpath-sipm receive channel
============================

The channel converts the current of a 30 pF SiPM into a voltage at ``out`` with a transimpedance of about 80 dBohm and a rise time under 12 ns, and trims its own output baseline onto ``vref`` at every power-up. It runs from one 1.8 V supply (1.62 to 1.98 V) from -40 to 125 C on SKY130.

The core (TIA, post-amplifier and bias) is drawn and every figure marked extracted below simulates Magic's extraction of it with capacitance. The DAC, the comparator and the logic buffers are schematic with estimated wire loads, and the search logic runs in d_cosim. A Verilog-A model of the channel, fitted at each corner from the extracted core and the dac, is given for system simulation. Each figure names its run and its source (schematic, extracted or model). "CI" is the CI run named in the README's results section (commit 049739b, whose analog figures equal those of the earlier runs at commits 7f9f03e and fb57beb).

Ports
-----

=========== ========= ================= ==============================================
Port        Direction Level             Function
=========== ========= ================= ==============================================
vdd, vss    supply    1.62 to 1.98 V    one supply for the analog blocks and the logic
in          input     about 0.53 V      SiPM anode, the signal current flows into the pin
out         output    vref after trim   drives the comparator and up to 1 pF
iref        input     20 uA, about 0.9 V reference current, flowing into the pin
vref        input     1.1 V             baseline reference for the comparator
clk         input     10 MHz            clock of the search logic
rst_n       input     logic             asynchronous reset, code 100000, half and done low
en          input     logic             a rising edge requests a calibration
track       input     logic             level, lets the logic follow the baseline after done (not usable yet)
done        output    logic             high once the code is final
=========== ========= ================= ==============================================

The levels of ``in`` and ``iref`` are those at tt in CI.

Operation
---------

The regulated common-gate stage holds ``in`` near 0.53 V at tt (CI) and passes the SiPM current into RL (8 kOhm) at ``tia_out``. M1 carries the 133 uA sink current less the input current, and the booster M2 (390 uA) with R2 and C2 places the input pole pair near 58 MHz with a damping of 0.60 at tt (CI). The post-amplifier is a two-stage amplifier in non-inverting feedback with a gain of 36/25 from one unit resistor, so the follower's gate-source voltage and the pair's gm leave both the gain and the output level, and the trimmed ``tia_out`` sits at vref/1.44 = 0.76 V.

The untrimmed baseline is a product of bias currents and poly resistors, so it moves with the resistor corner and temperature. The trim DAC adds binary-weighted steps of 1.285 uA into ``tia_out``, 13.41 mV a step at ``out`` near the calibrated code at tt, and the half cell adds 0.684 uA (0.53 of a step) after the search to centre the residual error (model bench at tt, ``bash .ci/run`` on a clean clone of commit fb57beb). The range from code 0 to 63 reads less than 63 steps at ``out`` (681 mV at tt), because the low codes take ``out`` below the post-amplifier's input range.

Calibration
-----------

- ``rst_n`` low sets code 100000 with the half cell off.
- ``en`` is synchronised by two flip-flops, and its rising edge latches a request. Only ``rst_n`` aborts a search, and an edge during a search is ignored.
- A hold-off of 10 cycles follows the request, so a request at the supply's 90 % point decides nothing before the channel has started.
- Each bit takes two cycles. The trial bit is set on one edge, ``strobe`` is high for the next cycle, and ``cmp`` is sampled on the edge that ends it. A decision of ``out`` above ``vref`` clears the trial bit.
- After bit 0 the half cell is switched on and ``done`` rises, 2453 ns after ``en`` at every corner (CI).

A one-cycle ``en`` pulse is enough to start a search, and dropping ``en`` during a search does not stop it. A second rising edge during a search is ignored, and ``rst_n`` low returns the outputs to code 100000 with ``half``, ``strobe`` and ``done`` low at any time. If ``en`` is already high when ``rst_n`` is released, a search starts at once, because the synchroniser leaves reset low and then sees ``en`` rise. The logic bench checks each of these sequences cycle by cycle (see Search logic).

Baseline tracking
-----------------

The logic can follow the baseline after the search. While ``done`` and the synchronised ``track`` are high, it strobes the comparator every second cycle, against ``vref`` raised by a dead band on one strobe and lowered by it on the next (the logic's ``band_up`` and ``band_down``). Inside the band the decisions alternate, so the code holds still. Four equal decisions in a row move the code and the half cell together, as one 7-bit level, one step toward ``vref``. The level saturates at both ends. Dropping ``track`` freezes the level and clears the vote, and a rising ``en`` starts a full search from 100000 at any time. The system is meant to raise ``track`` only in the quiet part of each shot period, after the last range gate, so that no return lands on a strobe, and the vote rejects a dark count.

Only the logic is built. The logic bench checks it around the model in ten cases with a behavioural dead band of 0.3 step (both ends, a dark count on a strobe, track raised during a search and dropped mid-vote, en and rst_n while tracking, a current step while tracking, no strobe while track is low), and on the model it stays within 8.4 mV of vref while the dark current ramps from 0 to 10 uA and back (``make records`` on commit 983ffbf, doc/records.rst). The switched current that moves the comparator's reference is not, so ``band_up`` and ``band_down`` reach buffers that drive nothing, the vote would not settle, and ``track`` must be held low. Tracking has no bench yet (signoff/pending).

Characteristics
---------------

The five corners are those of the specification's lock: tt (1.8 V, 27 C), ss_hot_low (1.62 V, 125 C, resistors and capacitors low), ss_cold_low (1.62 V, -40 C, low), ff_cold_low (1.98 V, -40 C, low) and ff_hot_high (1.98 V, 125 C, high). The source column says what was simulated. "Channel, extracted core" is the whole channel on transistors with the core extracted and the search logic in d_cosim (CI). Where a figure is given two or three times, they are the extracted core (CI), the schematic core (``signoff sim ... --schematic`` on commit 8aed547, the same circuits) and the model (the model bench in CI), in that order. An empty cell is a corner where the specification does not state the row.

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
     - 79.11
     - 78.45
     - 78.89
     - 82.18
   * - transimpedance at 1 MHz (dBohm)
     - extracted / schematic / model
     - at least 78 dBohm
     - 80.26 / 80.27 / 80.37
     - 79.04 / 79.06 / 79.18
     - 78.22 / 78.26 / 78.29
     - 78.8 / 78.8 / 78.9
     - 82.11 / 82.13 / 82.21
   * - baseline error after trim (mV)
     - channel, extracted core
     - at most 20 mV
     - 5.705
     - 2.08
     - 4.765
     - 5.316
     - 4.86
   * - baseline error, 16 samples (mV)
     - channel, extracted core
     - at most 20 mV
     - 7.325
     -
     - 9.424
     -
     - 10.21
   * - calibration after en (ns)
     - channel, extracted core
     - at most 3000 ns
     - 2453
     - 2453
     - 2453
     - 2453
     - 2453
   * - 10-90 % rise, 20 uA (ns)
     - extracted / schematic
     - at most 12 ns
     - 8.593 / 7.938
     - 11.07 / 10.42
     - 9.711 / 8.746
     - 7.047 / 6.496
     - 9.072 / 8.379
   * - overshoot, 20 uA (%)
     - extracted / schematic
     - at most 20 %
     - 8.558 / 7.801
     - 1.621 / 0.9212
     - 3.322 / 2.755
     - 6.615 / 5.832
     - 10.88 / 10.63
   * - output noise, 1 kHz to 500 MHz (mV rms)
     - extracted / schematic / model
     - at most 1.5 mV rms
     - 0.9825 / 1.03 / 0.946
     - 0.9018 / 0.9469 / 0.8738
     - 0.6383 / 0.7009 / 0.5881
     - 0.8991 / 0.9601 / 0.8556
     - 1.332 / 1.429 / 1.327
   * - supply current (mA)
     - channel, extracted core
     - at most 1.2 mA
     - 1.146
     -
     -
     -
     -
   * - damping of the input pole pair
     - extracted / schematic
     - 0.45 to 1
     - 0.6043 / 0.6015
     - 0.7769 / 0.7744
     - 0.7347 / 0.7218
     - 0.6128 / 0.6085
     - 0.559 / 0.5601
   * - post-amplifier phase margin (deg)
     - extracted / schematic
     - at least 45 deg
     - 59.55 / 61.99
     - 61.31 / 63.72
     - 61.22 / 63.47
     - 57.79 / 59.82
     - 60.11 / 62.21
   * - start-up after the supply ramp (ns)
     - channel, extracted core
     - at most 1000 ns
     - 643.3
     - 624.1
     - 529
     - 457.6
     - 789.8
   * - model against transistors, transimpedance at 1 MHz (dB)
     - model against the channel
     - at most 1 dB
     - 0.1038
     - 0.1355
     - 0.06479
     - 0.1057
     - 0.0999
   * - dac's departure from the model's line (LSB)
     - model fit, schematic dac
     - at most 0.1 LSB
     - 3.178e-05
     - 1.485e-05
     - 1.883e-05
     - 3.224e-05
     - 2.292e-05

Transient runs are noiseless, so the noise at the decision is estimated. At ff_hot_high, the corner of the largest step (16.6 mV near the calibrated code, model bench in CI), the residual after the half cell lies between -7.7 and 9.0 mV, three times the 1.33 mV output noise is 4.0 mV, and the mismatch run's worst error there (which holds quantisation, comparator offset and DAC steps together) is 10.2 mV. The plain sum of the last two stays under the 20 mV limit.

The rise row holds a 20 uA pulse. A small pulse is slower: 1 uA rises in 9.9 ns at tt and 17.4 ns at ss_cold_low on the extracted core (a copy of the pulse bench, ``signoff sim`` on commit 4aea996), because the post-amplifier's loop gain is only 8 to 11 and its gain sags between 1 and 20 MHz. This is open for the next cut (design review, finding 27).

Supply rejection
----------------

The ac bench also drives ``vdd`` with a small signal at the calibrated code, with ``iref`` and ``vref`` held by the bench, and prints the gain from ``vdd`` to ``out``. The specification sets no limit yet, so the three rows are printed and gate nothing. The figures are the extracted core's, from ``bash .ci/run`` on a clean clone of commit fb57beb with an empty HOME.

=========== ============ ============= ==============
Corner      1 MHz (dB)   10 MHz (dB)   100 MHz (dB)
=========== ============ ============= ==============
tt          -20.0        -6.8          -4.4
ss_hot_low  -19.2        -7.4          -7.2
ss_cold_low -19.2        -6.2          -3.6
ff_cold_low -20.6        -8.7          -0.6
ff_hot_high -20.2        -5.7          -7.3
=========== ============ ============= ==============

A ripple on the supply reaches ``out`` at a tenth of its size at 1 MHz and at about half of it or more above 10 MHz, so the supply must be quiet within the shot period. The path has not been traced yet.

Trim coverage
-------------

The untrimmed baseline (at the reset code 100000), its spread over the mismatch run, the trim range and the final codes (CI, 16 mismatch samples at tt, ss_cold_low and ff_hot_high, as the specification's mismatch rows run). The step is the one near the calibrated code, the dac's fitted step times the core's slope (model bench, CI), because the trim range is clipped at the low codes where the post-amplifier runs out of input range. The margin to each end is the worst sample's distance in codes divided by the spread in codes, which is the untrimmed spread over the step or the spread of the final codes where that is wider. At ss_cold_low the untrimmed level lies below the post-amplifier's input range, so its spread reads small there and the spread of the final codes is used. The table is printed by ``make results`` (scripts/trim_table.py).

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
     - -140.3
     - no mismatch run
     - 443
     - 11.16
     - 44.5
     -
     -
     -
     -
   * - ff_cold_low
     - 5 uA
     - -99.6
     - no mismatch run
     - 443
     - 11.16
     - 41.5
     -
     -
     -
     -
   * - ff_hot_high
     - 0 uA
     - 272.0
     - 12.6
     - 870
     - 16.65
     - 15.5
     - 14.5 to 17.5
     - 0.79
     - 18.3
     - 57.4
   * - ff_hot_high
     - 5 uA
     - 335.9
     - 12.8
     - 870
     - 16.65
     - 11.5
     - 11.5 to 13.5
     - 0.77
     - 15.0
     - 64.6
   * - ss_cold_low
     - 0 uA
     - -138.3
     - 4.7
     - 309
     - 10.52
     - 49.5
     - 48.5 to 51.5
     - 0.96
     - 50.7
     - 12.0
   * - ss_cold_low
     - 5 uA
     - -118.9
     - 6.1
     - 309
     - 10.52
     - 45.5
     - 43.5 to 48.5
     - 1.21
     - 36.0
     - 12.0
   * - ss_hot_low
     - 0 uA
     - -110.9
     - no mismatch run
     - 539
     - 11.88
     - 41.5
     -
     -
     -
     -
   * - ss_hot_low
     - 5 uA
     - -67.1
     - no mismatch run
     - 539
     - 11.88
     - 37.5
     -
     -
     -
     -
   * - tt
     - 0 uA
     - 12.0
     - 10.9
     - 681
     - 13.41
     - 31.5
     - 29.5 to 33.5
     - 0.95
     - 31.2
     - 31.2
   * - tt
     - 5 uA
     - 64.2
     - 11.1
     - 681
     - 13.41
     - 27.5
     - 26.5 to 29.5
     - 0.83
     - 31.9
     - 40.3

Linearity
---------

At tt the output stays within 0.52 % of linear up to 50 uA (CI, schematic core blocks, as the specification states this row on the schematic). The linearity bench also prints every signal-path device's margin above its vdsat with 20 uA held at the input. The least margin is 67 mV at the five corners (the Ip source at ss_hot_low, ``signoff sim`` of the linearity bench at the five corners on commit 8aed547) and 67 mV at the crossings (the Ip cascode at ss, 1.62 V, 125 C, high passives; doc/crossings.rst).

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
     - 9.106
     - 8.224
     - 8.816
     - 12.893
   * - fn (MHz)
     - 52.9
     - 48.1
     - 58.4
     - 66.3
     - 44.2
   * - zeta
     - 0.531
     - 0.537
     - 0.519
     - 0.502
     - 0.514
   * - fp (MHz)
     - 28.0
     - 21.0
     - 17.2
     - 33.1
     - 33.2
   * - swing (V)
     - 0.627
     - 0.423
     - 0.438
     - 0.702
     - 0.625
   * - offset (V)
     - 0.6816
     - 0.6048
     - 0.5832
     - 0.5960
     - 0.8378
   * - step (mV)
     - 13.41
     - 11.88
     - 10.52
     - 11.16
     - 16.65
   * - half_step (mV)
     - 7.14
     - 6.13
     - 5.53
     - 6.13
     - 8.95
   * - white (nV/rtHz)
     - 158
     - 165
     - 117
     - 128
     - 213
   * - flicker (V^2)
     - 5.29e-10
     - 4.26e-10
     - 4.09e-10
     - 4.78e-10
     - 6.3e-10
   * - noise, core / model (mV)
     - 0.947 / 0.946
     - 0.874 / 0.874
     - 0.589 / 0.588
     - 0.856 / 0.856
     - 1.328 / 1.327
   * - tz at 1 MHz, channel / model (dBohm)
     - 80.26 / 80.37
     - 79.04 / 79.18
     - 78.22 / 78.29
     - 78.80 / 78.90
     - 82.11 / 82.21
   * - error (dB)
     - 0.104
     - 0.135
     - 0.065
     - 0.106
     - 0.100
   * - calibrated code, channel / model
     - 31 / 31
     - 41 / 41
     - 49 / 49
     - 45 / 45
     - 15 / 15

The model holds the transimpedance at 1 MHz within 0.14 dB of the channel at every corner, against the 1 dB allowed. It follows the core's small-signal response, so its pulse rises in 10.5 ns at tt and 19.5 ns at ss_cold_low, where the extracted core's 20 uA pulse rises in 8.6 and 9.7 ns (design review, finding 27). The fitted post-amplifier pole (17 to 33 MHz) stands for that slow part of the response, and the fit's excess delay of 1.0 to 1.9 ns is left out of the model. The output limit is the core's DC clipping, so a pulse that passes swing is limited at once, with no recovery time.

``make records`` runs the model at the five corners for the records too long for CI: the linearity from 1 to 100 uA (within 0.32 % up to 50 uA at tt, with the knee between 45 and 80 uA over the corners), the output noise spectrum from 1 kHz to 1 GHz (0.59 to 1.33 mV from 1 kHz to 500 MHz, and at most 1 uV more up to 1 GHz), and a calibration for every code (196 cases a corner, no failure, residual -4.4 to 5.6 mV). doc/records.rst keeps them, on commit 1166217.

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
     - 64 codes, 0 failures in 72 calibrations and 10 tracking cases (``signoff sim`` of the logic bench on the tree of commit c8dce08)
   * - reset test
     - Icarus, with en and cmp floating and the clock unknown; every output bit checked for x or z after rst_n falls and after four clock edges
     - 0 unknown outputs
   * - stock flow
     - the kit's OpenROAD flow on sky130hd (flow/run_flow.sh), 100 ns clock, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate, then OpenSTA on the routed design one corner at a time
     - 0 routing and antenna violations; setup slack 7.88 ns slow and 9.19 ns fast, hold slack 0.62 ns slow and 0.16 ns fast

The kit has no Liberty at 125 C or 1.62 V, so the flow's slow corner is ss at 100 C and 1.60 V. The kit's ss Liberty at -40 C and 1.60 V was not run. en and rst_n are asynchronous, bounded to 10 ns from their pins and not timed for hold; cmp has an input delay of 1 to 50 ns after the clock and the outputs an output delay of 0 to 90 ns, which leaves the DAC and the comparator the rest of the cycle.

Layout
------

The core is 277 x 300 um (83,100 um2), drawn by layout/core.py (``make layout``), and passes DRC in KLayout and Magic and LVS in netgen (CI, signoff/core.toml). The picture (commit 8aed547) names the three blocks.

.. image:: img/core_layout.png

Plots
-----

.. image:: img/transimpedance.png
.. image:: img/pulse_response.png
.. image:: img/output_noise.png
.. image:: img/calibration.png

Each plot names the commit and the benches that drew it in its caption.
