Long records on the model
==========================

Every figure on this page comes from the Verilog-A model (models/towpath_channel.va), fitted at each corner by the model bench from the extracted core and the dac alone, and simulated in ngspice. None of them is a transistor figure. They were made by ``make records`` on commit b9a1b0a, which runs the model bench at the five corners and then scripts/records.py. A figure outside the specification's limit is marked as a miss and kept.

Fitted parameters
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - tz (kOhm)
     - fn (MHz)
     - zeta
     - fp (MHz)
     - swing (V)
     - offset (V)
     - step (mV)
     - half (mV)
     - white (nV/rtHz)
     - flicker (V^2)
   * - tt
     - 10.437
     - 53.0
     - 0.527
     - 26.8
     - 0.627
     - 0.6806
     - 13.39
     - 7.12
     - 161
     - 5.25e-10
   * - ss_hot_low
     - 9.105
     - 48.2
     - 0.533
     - 19.7
     - 0.423
     - 0.6036
     - 11.85
     - 6.11
     - 173
     - 4.22e-10
   * - ss_cold_low
     - 8.225
     - 58.4
     - 0.521
     - 16.6
     - 0.437
     - 0.5821
     - 10.50
     - 5.51
     - 123
     - 4.05e-10
   * - ff_cold_low
     - 8.815
     - 66.0
     - 0.494
     - 32.4
     - 0.700
     - 0.5942
     - 11.13
     - 6.11
     - 129
     - 4.75e-10
   * - ff_hot_high
     - 12.893
     - 44.3
     - 0.503
     - 32.3
     - 0.624
     - 0.8371
     - 16.63
     - 8.94
     - 215
     - 6.28e-10

Linearity, 1 to 100 uA
----------------------

A train of 300 ns pulses with 2 ns edges into 30 pF, each settled step held against the 1 uA pulse's transimpedance. The specification's stretch row asks for 3 % up to 50 uA at tt, on the schematic; the model limits the output with the knee fitted to the core's DC transfer, so the record shows where that knee sits.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 uA (%)
     - 5 uA (%)
     - 10 uA (%)
     - 20 uA (%)
     - 30 uA (%)
     - 40 uA (%)
     - 50 uA (%)
     - 60 uA (%)
     - 70 uA (%)
     - 80 uA (%)
     - 90 uA (%)
     - 100 uA (%)
   * - tt
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.01
     - -0.32
     - -4.16
     - -14.59
     - -24.92
     - -33.23
     - -39.90
   * - ss_hot_low
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.01
     - -0.55
     - -8.69
     - -22.72
     - -33.69
     - -41.98
     - -48.42
     - -53.58
   * - ss_cold_low
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.07
     - -1.97
     - -12.14
     - -24.11
     - -33.55
     - -40.93
     - -46.84
   * - ff_cold_low
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.07
     - -0.78
     - -4.63
     - -12.50
     - -20.75
   * - ff_hot_high
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.29
     - -5.95
     - -19.45
     - -30.83
     - -39.47
     - -46.19
     - -51.57

- ss_hot_low: 8.69 % up to 50 uA on the model, over the stretch row's 3 % (the row is stated at tt only, so this is recorded, not judged).
- ff_hot_high: 5.95 % up to 50 uA on the model, over the stretch row's 3 % (the row is stated at tt only, so this is recorded, not judged).

Pulse response
--------------

Rise (10 to 90 %) and overshoot of the 1 uA and 20 uA pulses of the same train. The model is fitted to the core's small-signal response, so both pulses rise alike on it. The specification's rows hold the 20 uA pulse on the extracted core, which rises faster than its small-signal response (design review, finding 27), so these figures describe the model and are not held to the rows' limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 uA rise (ns)
     - 1 uA overshoot (%)
     - 20 uA rise (ns)
     - 20 uA overshoot (%)
   * - tt
     - 10.79
     - 0.00
     - 10.79
     - 0.00
   * - ss_hot_low
     - 15.07
     - 0.00
     - 15.07
     - 0.00
   * - ss_cold_low
     - 20.45
     - 0.00
     - 20.45
     - 0.00
   * - ff_cold_low
     - 8.54
     - 0.00
     - 8.54
     - 0.00
   * - ff_hot_high
     - 9.69
     - 3.48
     - 9.69
     - 3.48

Output noise spectrum, 1 kHz to 1 GHz
-------------------------------------

The model's .noise at out, with 30 pF at in and 1 pF at out. Densities in nV/rtHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 30 MHz
     - 100 MHz
     - 300 MHz
     - 1 GHz
     - 1 kHz to 500 MHz (mV)
     - 1 kHz to 1 GHz (mV)
   * - tt
     - 743
     - 280
     - 177
     - 163
     - 154
     - 119
     - 12.9
     - 0.444
     - 0.0121
     - 0.955
     - 0.955
   * - ss_hot_low
     - 672
     - 268
     - 185
     - 174
     - 157
     - 105
     - 8.41
     - 0.29
     - 0.00791
     - 0.895
     - 0.895
   * - ss_cold_low
     - 649
     - 236
     - 138
     - 124
     - 107
     - 65
     - 7.64
     - 0.256
     - 0.00694
     - 0.606
     - 0.606
   * - ff_cold_low
     - 702
     - 253
     - 146
     - 131
     - 125
     - 104
     - 20.1
     - 0.675
     - 0.0183
     - 0.861
     - 0.862
   * - ff_hot_high
     - 821
     - 330
     - 229
     - 217
     - 211
     - 181
     - 14.1
     - 0.497
     - 0.0136
     - 1.339
     - 1.340


Calibration over every code
---------------------------

The search logic in d_cosim trims the model at each corner's supply, three times for every code from 0 to 63 (untrimmed offsets 0.2, 0.5 and 0.8 of a step from the decision level, set by a DC input current) and four times beyond the ends. The model's output limit is lifted for these runs, so the input acts as a pure offset. The residual is out - vref after the half cell, and offsets beyond the ends leave the residual that the range allows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cases
     - Codes reached
     - Failed
     - Untrimmed offsets (mV)
     - Residual in range (mV)
     - Residual beyond the ends (mV)
     - Calibration time (ns)
   * - tt
     - 196
     - 64 (0 to 63)
     - 0
     - -475 to 475
     - -3.59 to 4.45
     - -53.1 to 54.0
     - 2453
   * - ss_hot_low
     - 196
     - 64 (0 to 63)
     - 0
     - -421 to 421
     - -3.37 to 3.74
     - -47.2 to 47.6
     - 2453
   * - ss_cold_low
     - 196
     - 64 (0 to 63)
     - 0
     - -373 to 373
     - -2.88 to 3.42
     - -41.7 to 42.2
     - 2453
   * - ff_cold_low
     - 196
     - 64 (0 to 63)
     - 0
     - -395 to 395
     - -2.79 to 3.88
     - -44.0 to 45.0
     - 2453
   * - ff_hot_high
     - 196
     - 64 (0 to 63)
     - 0
     - -591 to 591
     - -4.36 to 5.62
     - -65.9 to 67.2
     - 2453


Tracking
--------

After a search at no dark current, the logic in d_cosim tracks the model at each corner's supply while the dark current ramps from 0 to 10 uA in 30 us and back, with 15 us held at 0, at the top and at 0 again. The comparator's reference moves by delta, 0.3 of the corner's step, on alternate strobes, as in the logic bench. The largest deviation of out from vref, either sign, is taken from 5 us after the search to the end of the ramp run, and over the last 10 us of each hold. Level changes are counted in those three windows at constant current, and a jump is a change of more than one level from one clock edge to the next. Two more runs search a level near each end, then set the input current so that code 63 sits 3.5 steps below vref, or code 0 3.5 steps above it (half cell off); their levels are read over the last 10 us. The model's output limit is lifted as for the calibration (the ramp's input term stays far below the fitted knee).

.. list-table::
   :header-rows: 1

   * - Corner
     - delta (mV)
     - Levels on the ramp
     - Largest deviation on the ramp (mV)
     - Largest deviation held (mV)
     - Level changes held
     - Jumps
     - Top end: levels, changes
     - Bottom end: levels, changes
   * - tt
     - 4.02
     - 47 to 63
     - 6.72
     - 2.89
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ss_hot_low
     - 3.55
     - 68 to 84
     - 5.83
     - 2.53
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ss_cold_low
     - 3.15
     - 83 to 99
     - 5.17
     - 1.85
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ff_cold_low
     - 3.34
     - 75 to 91
     - 5.51
     - 0.92
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ff_hot_high
     - 4.99
     - 16 to 31
     - 8.38
     - 4.40
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0

No miss at any corner.
