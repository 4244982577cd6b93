Design notes
============

We note here each design failure met while building the first cut of the channel, with its cause and the fix. Figures name the bench and corner that gave them.

Start-up over 1 us
------------------

The first whole-channel runs (channel bench at tt, on an uncommitted working tree that followed commit f7d696f) settled 1063 to 1176 ns after the supply's 90 % point, against 1000 ns. ``out`` rose to 1.57 V during the ramp, fell to 0.84 V between 1.0 and 1.2 us and crept back to its untrimmed level by about 2 us. The gate lines of the bias block had RC filters of 100 ns (12.5 kOhm with 8 pF on nbias and pbias, 25 kOhm with 4 pF on pweak), and the replica level one of 190 ns (100 kOhm with 1.9 pF). We shortened every filter (2 kOhm with 3 pF on nbias, 6 kOhm with 4 pF on pbias, 8 kOhm with 4 pF on pweak, 10 kOhm on the cascode line, 30 kOhm on the replica), and the channel bench now settles in 262 and 273 ns at tt and 620 ns at ss_cold, the slowest corner (CI run named in the README). The noise stays within its limit at every corner (at most 1.35 mV, ss_hot).

Untrimmed spread near the trim margin
-------------------------------------

The first mismatch run (channel bench, 16 samples at tt, on the same working tree) gave an untrimmed baseline spread of 25.2 mV sigma. Three sigma of it is about eight codes, which is all the margin that the codes at ss_hot with 5 uA and at ff_cold keep from the ends of the DAC. The Ip source was 2 um long and the I1 and feed degeneration were chains of short resistors. We made Ip and its diode 4 um long and the degeneration single wide resistors, and the spread fell to 16.6 and 17.1 mV sigma (no dark current and 5 uA, CI run).

Comparator decisions following the kickback
-------------------------------------------

The pair's charge at each clock edge divided between the unequal source impedances of ``out`` and ``vref``, so at inputs near 1 mV the decision followed the kick rather than the input (seen while the comparator was first designed; those runs were not kept). An equal RC of 5 kOhm and 2 pF on each input keeps the kick common-mode. A set-reset latch placed directly on the latch outputs also held its previous state for inputs of about 1 mV, because the two outputs fall together before they part and the unequal loads tipped them. Equal inverters now load both outputs alike in every state.

Headroom of the stability bench's M1 margin
-------------------------------------------

The stability bench added the 145 mV pulse swing to tia_out when it printed M1's Vds margin. The pulse raises tia_out and widens M1's Vds, so the worst case is the baseline, and the figure read 145 mV high. It now uses the baseline level, which gives 66 mV at ss_cold (CI run).

Compression at the 50 uA pulse
------------------------------

With the first follower the linearity bench at tt was within 0.25 % from 5 to 30 uA and 15 % low at 50 uA, against the stretch goal of 3 % (signoff run on commit a3c70d2). The longer follower of the next section brought it to 8.5 % low at 50 uA (CI run). ``out`` would rise 0.52 V for 50 uA at the tt transimpedance, to 1.67 V, and the operating-point sweeps at ss_hot and at the crossing below show the TIA's Ip cascode and then the follower's current source leaving saturation near the top of that swing. With vref at 1.15 V, 1.8 V and at least 78 dBohm, there is little room for both, so this stays open and is listed in signoff/pending.

Compression at ff, 1.62 V and 125 C
-----------------------------------

At the crossing outside CI (ff, 1.62 V, 125 C, res and cap low) the channel bench gave a pulse transimpedance of 77.79 and 77.58 dBohm (dark current 0 and 5 uA), although the ac bench gave 79.05 dBohm there, and the linearity bench lost 13.8 % at 20 uA (``signoff sim`` on commit a3c70d2). An operating-point sweep of the input current at the calibrated code (a scratch deck built from the linearity bench's netlist on commit a3c70d2) showed that the post-amplifier's PMOS follower (then L 0.35 at gm/ID 12) had only 62 mV of Vsg at that crossing. Its gate rose with the output until the output-side folded source XPR left saturation. The pair then had to make up XPR's lost current, its input-side device went into triode, and the post-amplifier's gain fell from 1.29 to 1.14. We moved the follower to L 0.5 at gm/ID 10, which keeps its Vsg near 0.25 V there, and the channel bench at the crossing now gives 78.93 and 78.94 dBohm (``signoff sim`` on commit 9283a03).

In the same sweep on commit 9283a03, the Ip cascode of the TIA still leaves saturation above about 18 uA at the crossing and 14 uA at ss_hot, which costs about 2 % of the TIA's step at 20 uA. Its margin is set by pcasc, and pcasc can't move down because XNP, the sink of that line, has only 59 mV of Vds above Vdsat at ss_cold. This stays open for the next round with the linearity goal.
