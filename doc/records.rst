Long records on the model
==========================

Every figure on this page comes from the Verilog-A model (models/towpath_channel.va), fitted at each corner by the model bench from the extracted core and the dac alone, and simulated in ngspice. None of them is a transistor figure. They were made by ``make records`` on commit 983ffbf, which runs the model bench at the five corners and then scripts/records.py. A figure outside the specification's limit is marked as a miss and kept.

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
     - 52.9
     - 0.531
     - 28.0
     - 0.627
     - 0.6816
     - 13.41
     - 7.14
     - 158
     - 5.29e-10
   * - ss_hot_low
     - 9.106
     - 48.1
     - 0.537
     - 21.0
     - 0.423
     - 0.6048
     - 11.88
     - 6.13
     - 165
     - 4.26e-10
   * - ss_cold_low
     - 8.224
     - 58.4
     - 0.519
     - 17.2
     - 0.438
     - 0.5832
     - 10.52
     - 5.53
     - 117
     - 4.09e-10
   * - ff_cold_low
     - 8.816
     - 66.3
     - 0.502
     - 33.1
     - 0.702
     - 0.5960
     - 11.16
     - 6.13
     - 128
     - 4.78e-10
   * - ff_hot_high
     - 12.893
     - 44.2
     - 0.514
     - 33.2
     - 0.625
     - 0.8378
     - 16.65
     - 8.95
     - 213
     - 6.3e-10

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
     - -4.15
     - -14.57
     - -24.90
     - -33.21
     - -39.88
   * - ss_hot_low
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.01
     - -0.54
     - -8.62
     - -22.63
     - -33.62
     - -41.91
     - -48.37
     - -53.53
   * - ss_cold_low
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.06
     - -1.95
     - -12.08
     - -24.05
     - -33.50
     - -40.88
     - -46.79
   * - ff_cold_low
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.07
     - -0.75
     - -4.46
     - -12.25
     - -20.50
   * - ff_hot_high
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - -0.28
     - -5.91
     - -19.39
     - -30.78
     - -39.42
     - -46.15
     - -51.54

- ss_hot_low: 8.62 % up to 50 uA on the model, over the stretch row's 3 % (the row is stated at tt only, so this is recorded, not judged).
- ff_hot_high: 5.91 % up to 50 uA on the model, over the stretch row's 3 % (the row is stated at tt only, so this is recorded, not judged).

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
     - 10.45
     - 0.00
     - 10.45
     - 0.00
   * - ss_hot_low
     - 13.99
     - 0.00
     - 13.99
     - 0.00
   * - ss_cold_low
     - 19.54
     - 0.00
     - 19.54
     - 0.00
   * - ff_cold_low
     - 8.47
     - 0.00
     - 8.47
     - 0.00
   * - ff_hot_high
     - 9.68
     - 3.58
     - 9.68
     - 3.58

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
     - 744
     - 279
     - 174
     - 159
     - 151
     - 118
     - 13
     - 0.453
     - 0.0124
     - 0.947
     - 0.947
   * - ss_hot_low
     - 674
     - 264
     - 177
     - 166
     - 152
     - 104
     - 8.47
     - 0.293
     - 0.008
     - 0.874
     - 0.875
   * - ss_cold_low
     - 650
     - 234
     - 133
     - 119
     - 103
     - 64
     - 7.57
     - 0.254
     - 0.00688
     - 0.588
     - 0.589
   * - ff_cold_low
     - 703
     - 253
     - 145
     - 130
     - 124
     - 103
     - 20.3
     - 0.688
     - 0.0186
     - 0.856
     - 0.857
   * - ff_hot_high
     - 822
     - 329
     - 227
     - 215
     - 209
     - 179
     - 14.2
     - 0.505
     - 0.0138
     - 1.328
     - 1.328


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
     - -476 to 476
     - -3.59 to 4.46
     - -53.2 to 54.1
     - 2453
   * - ss_hot_low
     - 196
     - 64 (0 to 63)
     - 0
     - -422 to 422
     - -3.37 to 3.75
     - -47.3 to 47.7
     - 2453
   * - ss_cold_low
     - 196
     - 64 (0 to 63)
     - 0
     - -373 to 373
     - -2.89 to 3.43
     - -41.8 to 42.4
     - 2453
   * - ff_cold_low
     - 196
     - 64 (0 to 63)
     - 0
     - -396 to 396
     - -2.81 to 3.89
     - -44.1 to 45.2
     - 2453
   * - ff_hot_high
     - 196
     - 64 (0 to 63)
     - 0
     - -591 to 591
     - -4.37 to 5.62
     - -66.0 to 67.2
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
     - 47 to 62
     - 6.72
     - 2.60
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ss_hot_low
     - 3.56
     - 68 to 83
     - 5.81
     - 2.06
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ss_cold_low
     - 3.16
     - 83 to 98
     - 5.19
     - 2.37
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ff_cold_low
     - 3.35
     - 74 to 90
     - 5.26
     - 2.76
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0
   * - ff_hot_high
     - 4.99
     - 16 to 31
     - 8.40
     - 3.50
     - 0
     - 0
     - 127 to 127, 0
     - 0 to 0, 0

No miss at any corner.
