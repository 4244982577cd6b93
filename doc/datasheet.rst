towpath-sipm receive channel
============================

The channel converts the current of a 30 pF SiPM into a voltage at ``out`` with a transimpedance of about 80 dBohm and a rise time under 10 ns, and trims its own output baseline onto ``vref`` at every power-up. It runs from one 1.8 V supply (1.62 to 1.98 V) from -40 to 125 C on SKY130.

All figures below are simulated on the schematic with the kit's corner models. The core is not drawn yet, so no figure includes layout parasitics beyond the estimated wire loads in the circuits. Each figure names its run. CI stands for the CI run named in the README's results section.

Ports
-----

=========== ========= ================= ==============================================
Port        Direction Level             Function
=========== ========= ================= ==============================================
vdd, vss    supply    1.62 to 1.98 V    one supply for the analog blocks and the logic
in          input     about 0.53 V      SiPM anode, the signal current flows into the pin
out         output    vref after trim   drives the comparator and up to 1 pF
iref        input     20 uA, about 1 V  reference current, flowing into the pin
vref        input     1.15 V            baseline reference for the comparator
clk         input     10 MHz            clock of the search logic
rst_n       input     logic             asynchronous reset, code 100000, half and done low
en          input     logic             a rising edge requests a calibration
done        output    logic             high once the code is final
=========== ========= ================= ==============================================

Operation
---------

The regulated common-gate stage holds ``in`` near 0.53 V and passes the SiPM current into RL at ``tia_out``. M1 carries the 140 uA sink current less the input current, and the booster M2 with R2 and C2 places the input pole pair near 60 MHz with a damping of about 0.65 at tt. The post-amplifier is a two-stage amplifier in non-inverting feedback with a gain of 36/25 from one unit resistor, so the follower's gate-source voltage and the pair's gm leave both the gain and the output level.

The untrimmed baseline is a product of bias currents and poly resistors. The trim DAC adds binary-weighted current steps into ``tia_out``, 8.1 mV a step at ``out`` at tt (508 mV from code 0 to 63, CI), and the half cell adds half a step after the search to centre the residual error.

Calibration
-----------

- ``rst_n`` low sets code 100000 with the half cell off.
- ``en`` is synchronised by two flip-flops, and its rising edge latches a request. Only ``rst_n`` aborts a search, and an edge during a search is ignored.
- A hold-off of 10 cycles follows the request, so a request at the supply's 90 % point decides nothing before the channel has started.
- Each bit takes two cycles. The trial bit is set on one edge, ``strobe`` is high for the next cycle, and ``cmp`` is sampled on the edge that ends it. A decision of ``out`` above ``vref`` clears the trial bit.
- After bit 0 the half cell is switched on and ``done`` rises, 2453 ns after ``en`` at every corner (CI).

Characteristics
---------------

================================= ============= ========================= =============
Figure                            tt            worst corner              Limit
================================= ============= ========================= =============
transimpedance at 1 MHz           80.28 dBohm   78.82 dBohm (ff_cold)     at least 78
20 uA pulse, settled              80.36 dBohm   78.89 dBohm (ff_cold)     at least 78
10-90 % rise, 20 uA               7.79 ns       10.00 ns (ss_hot)         at most 12
overshoot, 20 uA                  3.51 %        5.77 % (ss_cold)          at most 20
output noise, 1 kHz to 500 MHz    1.27 mV rms   1.35 mV rms (ss_hot)      at most 1.5
damping of the input pole pair    0.650         0.612 (ss_cold)           0.45 to 1
post-amplifier phase margin       59.6 deg      57.7 deg (ff_cold)        at least 45
supply current                    1.138 mA                                at most 1.2
start-up after the supply ramp    273 ns        620 ns (ss_cold)          at most 1000
calibration after en              2453 ns       2453 ns                   at most 3000
baseline error after trim         3.61 mV       3.61 mV (tt)              at most 20
baseline error, 16 samples        5.74 mV                                 at most 20
================================= ============= ========================= =============

The figures are from CI. The supply current is 1.113, 1.177 and 0.983 mA at ss_hot, ff_cold and ss_cold, outside the specification's typical-only row (``signoff sim`` of the supply bench on commit 9283a03).

Transient runs are noiseless, so the noise at the decision is estimated. At ss_hot, the quantisation after the half cell is at most half of an 8.6 mV step (4.3 mV, from the 540 mV trim range there over 63 steps), three times the 2.61 mV spread of the trimmed error over the mismatch run at tt is 7.8 mV (it holds quantisation and comparator offset together), and three times the output noise is 4.0 mV. Their plain sum, 16.1 mV, stays under the 20 mV limit.

Linearity
---------

At tt the output stays within 0.43 % of linear from 5 to 30 uA, and is 0.89 % low at 40 uA and 8.5 % low at 50 uA (CI), against the stretch goal of 3 %. The linearity bench at the other corners (``signoff sim`` on commit 9283a03) gives 1.8, 0.35 and 1.3 % at 20 uA and 32.8, 3.5 and 23.4 % at 50 uA at ss_hot, ff_cold and ss_cold. An operating-point sweep of the input current at ss_hot and at ff, 1.62 V and 125 C showed the TIA's Ip cascode and then the follower's current source leaving saturation near the top of the swing. We have not run that sweep at tt.

Plots
-----

.. image:: img/transimpedance.png
.. image:: img/pulse_response.png
.. image:: img/output_noise.png
.. image:: img/calibration.png

Each plot names the commit and the benches that drew it in its caption.
