towpath-sipm receive channel
============================

The channel converts the current of a 30 pF SiPM into a voltage at ``out`` with a transimpedance of about 80 dBohm and a rise time under 12 ns, and trims its own output baseline onto ``vref`` at every power-up. It runs from one 1.8 V supply (1.62 to 1.98 V) from -40 to 125 C on SKY130.

The core (TIA, post-amplifier and bias) is drawn and every figure marked extracted below simulates Magic's extraction of it with capacitance. The DAC, the comparator and the logic buffers are schematic with estimated wire loads, and the search logic runs in d_cosim. Each figure names its run. "CI" is the CI run named in the README's results section.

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
done        output    logic             high once the code is final
=========== ========= ================= ==============================================

The levels of ``in`` and ``iref`` are those at tt in CI.

Operation
---------

The regulated common-gate stage holds ``in`` near 0.53 V at tt (CI) and passes the SiPM current into RL (8 kOhm) at ``tia_out``. M1 carries the 133 uA sink current less the input current, and the booster M2 (390 uA) with R2 and C2 places the input pole pair near 58 MHz with a damping of 0.60 at tt (CI). The post-amplifier is a two-stage amplifier in non-inverting feedback with a gain of 36/25 from one unit resistor, so the follower's gate-source voltage and the pair's gm leave both the gain and the output level, and the trimmed ``tia_out`` sits at vref/1.44 = 0.76 V.

The untrimmed baseline is a product of bias currents and poly resistors, so it moves with the resistor corner and temperature. The trim DAC adds binary-weighted steps of 1.35 uA into ``tia_out``, 10.8 mV a step at ``out`` at tt (681 mV from code 0 to 63, CI), and the half cell adds half a step after the search to centre the residual error.

Calibration
-----------

- ``rst_n`` low sets code 100000 with the half cell off.
- ``en`` is synchronised by two flip-flops, and its rising edge latches a request. Only ``rst_n`` aborts a search, and an edge during a search is ignored.
- A hold-off of 10 cycles follows the request, so a request at the supply's 90 % point decides nothing before the channel has started.
- Each bit takes two cycles. The trial bit is set on one edge, ``strobe`` is high for the next cycle, and ``cmp`` is sampled on the edge that ends it. A decision of ``out`` above ``vref`` clears the trial bit.
- After bit 0 the half cell is switched on and ``done`` rises, 2453 ns after ``en`` at every corner (CI).

Characteristics
---------------

The five corners are those of the specification's lock: tt (1.8 V, 27 C), ss_hot_low (1.62 V, 125 C, resistors and capacitors low), ss_cold_low (1.62 V, -40 C, low), ff_cold_low (1.98 V, -40 C, low) and ff_hot_high (1.98 V, 125 C, high). Where a figure is given twice, the first is extracted (CI) and the second schematic (``signoff sim ... --schematic`` on commit 8aed547).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_low
     - ff_hot_high
   * - 20 uA pulse, settled (dBohm)
     - at least 78 dBohm
     - 80.38
     - 79.11
     - 78.45
     - 78.89
     - 82.18
   * - transimpedance at 1 MHz (dBohm)
     - at least 78 dBohm
     - 80.26 / 80.27
     - 79.04 / 79.06
     - 78.22 / 78.26
     - 78.8 / 78.8
     - 82.11 / 82.13
   * - baseline error after trim (mV)
     - at most 20 mV
     - 5.705
     - 2.08
     - 4.765
     - 5.316
     - 4.86
   * - baseline error, 16 samples (mV)
     - at most 20 mV
     - 7.325
     - 
     - 9.424
     - 
     - 10.21
   * - calibration after en (ns)
     - at most 3000 ns
     - 2453
     - 2453
     - 2453
     - 2453
     - 2453
   * - 10-90 % rise, 20 uA (ns)
     - at most 12 ns
     - 8.593 / 7.938
     - 11.07 / 10.42
     - 9.711 / 8.746
     - 7.047 / 6.496
     - 9.072 / 8.379
   * - overshoot, 20 uA (%)
     - at most 20 %
     - 8.558 / 7.801
     - 1.621 / 0.9212
     - 3.322 / 2.755
     - 6.615 / 5.832
     - 10.88 / 10.63
   * - output noise, 1 kHz to 500 MHz (mV rms)
     - at most 1.5 mV rms
     - 0.9825 / 1.03
     - 0.9018 / 0.9469
     - 0.6383 / 0.7009
     - 0.8991 / 0.9601
     - 1.332 / 1.429
   * - supply current (mA)
     - at most 1.2 mA
     - 1.146
     - 
     - 
     - 
     - 
   * - damping of the input pole pair
     - 0.45 to 1
     - 0.6043 / 0.6015
     - 0.7769 / 0.7744
     - 0.7347 / 0.7218
     - 0.6128 / 0.6085
     - 0.559 / 0.5601
   * - post-amplifier phase margin (deg)
     - at least 45 deg
     - 59.55 / 61.99
     - 61.31 / 63.72
     - 61.22 / 63.47
     - 57.79 / 59.82
     - 60.11 / 62.21
   * - start-up after the supply ramp (ns)
     - at most 1000 ns
     - 643.3
     - 624.1
     - 529
     - 457.6
     - 789.8

Transient runs are noiseless, so the noise at the decision is estimated. At ff_hot_high, the corner of the largest step (13.8 mV), the quantisation after the half cell is at most 6.9 mV, three times the 1.33 mV output noise is 4.0 mV, and the mismatch run's worst error there (which holds quantisation, comparator offset and DAC steps together) is 10.2 mV. The plain sum of the last two stays under the 20 mV limit.

Trim coverage
-------------

The untrimmed baseline (at the reset code 100000), its spread over the mismatch run, the trim range and the final codes (CI, 16 mismatch samples at tt, ss_cold_low and ff_hot_high, as the specification's mismatch rows run). The margin to each end is the worst sample's distance in codes divided by the spread in codes, which is the untrimmed spread over the step or the spread of the final codes where that is wider. At ss_cold_low the untrimmed level lies below the post-amplifier's input range, so its spread reads small there and the spread of the final codes is used. The table is printed by ``make results`` (scripts/trim_table.py).

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark
     - Untrimmed (mV)
     - Sigma (mV)
     - Trim range (mV)
     - Step (mV)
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
     - 7.03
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
     - 7.03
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
     - 13.81
     - 15.5
     - 14.5 to 17.5
     - 0.91
     - 15.9
     - 50.0
   * - ff_hot_high
     - 5 uA
     - 335.9
     - 12.8
     - 870
     - 13.81
     - 11.5
     - 11.5 to 13.5
     - 0.92
     - 12.4
     - 53.6
   * - ss_cold_low
     - 0 uA
     - -138.3
     - 4.7
     - 309
     - 4.90
     - 49.5
     - 48.5 to 51.5
     - 0.97
     - 50.0
     - 11.9
   * - ss_cold_low
     - 5 uA
     - -118.9
     - 6.1
     - 309
     - 4.90
     - 45.5
     - 43.5 to 48.5
     - 1.25
     - 34.8
     - 11.6
   * - ss_hot_low
     - 0 uA
     - -110.9
     - no mismatch run
     - 539
     - 8.55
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
     - 8.55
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
     - 10.81
     - 31.5
     - 29.5 to 33.5
     - 1.01
     - 29.2
     - 29.2
   * - tt
     - 5 uA
     - 64.2
     - 11.1
     - 681
     - 10.81
     - 27.5
     - 26.5 to 29.5
     - 1.03
     - 25.7
     - 32.5

Linearity
---------

At tt the output stays within 0.52 % of linear up to 50 uA (CI, schematic core blocks, as the specification states this row on the schematic). The linearity bench also prints every signal-path device's margin above its vdsat with 20 uA held at the input. The least margin is 67 mV at the five corners (the Ip source at ss_hot_low, ``signoff sim`` of the linearity bench at the five corners on commit 8aed547) and 67 mV at the crossings (the Ip cascode at ss, 1.62 V, 125 C, high passives; doc/crossings.rst).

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
