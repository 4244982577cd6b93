Crossings
=========

The specification's ranges allow corners that CI does not run, where the transistor and passive corners, the supply and the temperature combine otherwise than in the five corners of the lock. ``make crossings`` runs each bench once at five of them (benches/crossings.toml), on the extracted core with the same cells and benches as CI, and prints the table below. We record each run here with its commit, misses too.

=================== ======= ====== ======== ============ ========
Crossing            Process Supply Temp     Resistors    MIM caps
=================== ======= ====== ======== ============ ========
ss_hot_high         ss      1.62 V 125 C    high         high
ss_cold_high        ss      1.62 V -40 C    high         high
ss_cold_1v98        ss      1.98 V -40 C    typical      typical
ff_cold_high        ff      1.98 V -40 C    high         high
ff_hot_1v62_low     ff      1.62 V 125 C    low          low
=================== ======= ====== ======== ============ ========

The limits are the specification's, and the least headroom is the smallest margin of any signal-path device above its own vdsat with 20 uA held at the input (linearity bench, schematic blocks), held against 50 mV. The baseline error and the final codes are those of the channel bench with 0 and 5 uA of dark current. The 20 uA linearity is the 20 uA pulse's step against the 1 uA one.

Reference diode for 20 uA, commit b9a1b0a
-----------------------------------------

``make crossings`` on commit b9a1b0a (its ``signoff sim`` line run directly, with ``-j 4``), with exactly 20 uA into iref, no misses.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tz 1 MHz (dBohm)
     - 20 uA pulse (dBohm)
     - Rise (ns)
     - Overshoot (%)
     - Noise (mV)
     - zeta
     - Phase margin (deg)
     - Baseline error (mV)
     - Least headroom (mV)
     - Final codes
     - 20 uA linearity (%)
   * - ss_hot_high
     - 81.66
     - 81.71
     - 11.44
     - 4.5
     - 1.041
     - 0.632
     - 62.3
     - 2.84
     - 66 (ip_cascode)
     - 15.5 and 19.5
     - -0.16
   * - ss_cold_high
     - 80.79
     - 81.07
     - 9.98
     - 7.1
     - 0.654
     - 0.608
     - 62.1
     - 2.94
     - 150 (ip)
     - 21.5 and 25.5
     - 1.44
   * - ss_cold_1v98
     - 79.64
     - 79.94
     - 8.09
     - 6.4
     - 0.606
     - 0.591
     - 62.2
     - 2.10
     - 143 (ip)
     - 29.5 and 33.5
     - 1.62
   * - ff_cold_high
     - 81.36
     - 81.48
     - 7.29
     - 13.2
     - 1.004
     - 0.496
     - 58.7
     - 2.49
     - 185 (ip)
     - 18.5 and 22.5
     - 0.55
   * - ff_hot_1v62_low
     - 79.40
     - 79.31
     - 10.33
     - 0.6
     - 1.089
     - 0.742
     - 59.2
     - 5.73
     - 77 (ip_cascode)
     - 35.5 and 38.5
     - -1.10

The least headroom is 66 mV, the Ip cascode at ss_hot_high, and zeta is again lowest at ff_cold_high (0.496), with 13.2 % of overshoot.

Second cut, commit 8aed547
--------------------------

``make crossings JOBS=7`` on commit 8aed547, no misses. That run fed 19.1 uA into iref, from a 20 uA source with 1 MOhm beside the pin, into a reference diode sized for that current.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tz 1 MHz (dBohm)
     - 20 uA pulse (dBohm)
     - Rise (ns)
     - Overshoot (%)
     - Noise (mV)
     - zeta
     - Phase margin (deg)
     - Baseline error (mV)
     - Least headroom (mV)
     - Final codes
     - 20 uA linearity (%)
   * - ss_hot_high
     - 81.65
     - 81.70
     - 11.15
     - 6.7
     - 1.022
     - 0.616
     - 62.6
     - 2.32
     - 67 (ip_cascode)
     - 15.5 and 19.5
     - -0.14
   * - ss_cold_high
     - 80.78
     - 81.06
     - 9.83
     - 9.7
     - 0.640
     - 0.592
     - 62.7
     - 3.37
     - 149 (ip)
     - 21.5 and 25.5
     - 1.51
   * - ss_cold_1v98
     - 79.63
     - 79.94
     - 7.87
     - 8.8
     - 0.608
     - 0.581
     - 62.7
     - 1.21
     - 142 (ip)
     - 29.5 and 33.5
     - 1.64
   * - ff_cold_high
     - 81.35
     - 81.47
     - 7.32
     - 14.0
     - 1.005
     - 0.496
     - 59.1
     - 3.20
     - 185 (ip)
     - 18.5 and 22.5
     - 0.55
   * - ff_hot_1v62_low
     - 79.38
     - 79.32
     - 10.19
     - 1.7
     - 1.075
     - 0.748
     - 59.3
     - 2.88
     - 78 (ip)
     - 34.5 and 38.5
     - -1.00

zeta is lowest at ff_cold_high (0.496), the case of finding 25 of the design review, and its overshoot there is 14.0 %, within the 20 % limit.

Earlier runs
------------

- Working tree before commit 96b45f2 (vref 1.15 V, the Ip cascode narrower), schematic core: two misses, both on headroom at the 20 uA peak. The Ip cascode was 28 mV into triode at ss_hot_high, where the follower's current source also kept only 31 mV, and 5 mV into triode at ff_hot_1v62_low. Every other figure was met. The fix is in the design notes (headroom at the 20 uA peak).
- Commit 96b45f2, schematic core: no misses; least headroom 55 mV (the Ip cascode at ss_hot_high), zeta 0.492 at ff_cold_high.
