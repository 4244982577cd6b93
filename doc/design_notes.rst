Design notes
============

We note here each design failure met while building the channel, with its cause and the fix. Figures name the bench, the corner and the run that gave them. "Exploration" below means ``signoff sim`` runs of the schematic on uncommitted working trees between commits 72cc696 and 96b45f2, made in scratch copies of the project with one change each.

First cut
---------

Start-up over 1 us
~~~~~~~~~~~~~~~~~~

The first whole-channel runs (channel bench at tt, on an uncommitted working tree that followed commit f7d696f) settled 1063 to 1176 ns after the supply's 90 % point, against 1000 ns. ``out`` rose to 1.57 V during the ramp, fell to 0.84 V between 1.0 and 1.2 us and crept back to its untrimmed level by about 2 us. The gate lines of the bias block had RC filters of 100 ns (12.5 kOhm with 8 pF on nbias and pbias, 25 kOhm with 4 pF on pweak), and the replica level one of 190 ns (100 kOhm with 1.9 pF). We shortened every filter (2 kOhm with 3 pF on nbias, 6 kOhm with 4 pF on pbias, 8 kOhm with 4 pF on pweak, 10 kOhm on the cascode line, 30 kOhm on the replica), and the channel bench now settles in 262 and 273 ns at tt and 620 ns at ss_cold, the slowest corner (CI run named in the README). The noise stays within its limit at every corner (at most 1.35 mV, ss_hot).

Untrimmed spread near the trim margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first mismatch run (channel bench, 16 samples at tt, on the same working tree) gave an untrimmed baseline spread of 25.2 mV sigma. Three sigma of it is about eight codes, which is all the margin that the codes at ss_hot with 5 uA and at ff_cold keep from the ends of the DAC. The Ip source was 2 um long and the I1 and feed degeneration were chains of short resistors. We made Ip and its diode 4 um long and the degeneration single wide resistors, and the spread fell to 16.6 and 17.1 mV sigma (no dark current and 5 uA, CI run).

Comparator decisions following the kickback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's charge at each clock edge divided between the unequal source impedances of ``out`` and ``vref``, so at inputs near 1 mV the decision followed the kick rather than the input (seen while the comparator was first designed; those runs were not kept). An equal RC of 5 kOhm and 2 pF on each input keeps the kick common-mode. A set-reset latch placed directly on the latch outputs also held its previous state for inputs of about 1 mV, because the two outputs fall together before they part and the unequal loads tipped them. Equal inverters now load both outputs alike in every state.

Headroom of the stability bench's M1 margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stability bench added the 145 mV pulse swing to tia_out when it printed M1's Vds margin. The pulse raises tia_out and widens M1's Vds, so the worst case is the baseline, and the figure read 145 mV high. It now uses the baseline level, which gives 66 mV at ss_cold (CI run).

Compression at the 50 uA pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first follower the linearity bench at tt was within 0.25 % from 5 to 30 uA and 15 % low at 50 uA, against the stretch goal of 3 % (signoff run on commit a3c70d2). The longer follower of the next section brought it to 8.5 % low at 50 uA (CI run). ``out`` would rise 0.52 V for 50 uA at the tt transimpedance, to 1.67 V, and the operating-point sweeps at ss_hot and at the crossing below show the TIA's Ip cascode and then the follower's current source leaving saturation near the top of that swing. With vref at 1.15 V, 1.8 V and at least 78 dBohm, there is little room for both, so this stays open and is listed in signoff/pending.

Compression at ff, 1.62 V and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing outside CI (ff, 1.62 V, 125 C, res and cap low) the channel bench gave a pulse transimpedance of 77.79 and 77.58 dBohm (dark current 0 and 5 uA), although the ac bench gave 79.05 dBohm there, and the linearity bench lost 13.8 % at 20 uA (``signoff sim`` on commit a3c70d2). An operating-point sweep of the input current at the calibrated code (a scratch deck built from the linearity bench's netlist on commit a3c70d2) showed that the post-amplifier's PMOS follower (then L 0.35 at gm/ID 12) had only 62 mV of Vsg at that crossing. Its gate rose with the output until the output-side folded source XPR left saturation. The pair then had to make up XPR's lost current, its input-side device went into triode, and the post-amplifier's gain fell from 1.29 to 1.14. We moved the follower to L 0.5 at gm/ID 10, which keeps its Vsg near 0.25 V there, and the channel bench at the crossing now gives 78.93 and 78.94 dBohm (``signoff sim`` on commit 9283a03).

In the same sweep on commit 9283a03, the Ip cascode of the TIA still leaves saturation above about 18 uA at the crossing and 14 uA at ss_hot, which costs about 2 % of the TIA's step at 20 uA. Its margin is set by pcasc, and pcasc can't move down because XNP, the sink of that line, has only 59 mV of Vds above Vdsat at ss_cold. This stays open for the next round with the linearity goal.

Second cut
----------

The first cut was run under the five corners of the second lock (tt, ss_hot_low, ss_cold_low, ff_cold_low, ff_hot_high), where transistors and passives pull apart. The notes below follow the failures that it showed and those met while fixing them.

Trim range collapsing at ss_cold_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac bench gave a trim range of 194 mV at ss_cold_low and the search ended at code 63 (exploration, first cut). A DC sweep of the code there showed that the DAC and the TIA were linear: tia_out rose from 0.44 V at code 0 to 0.78 V at code 63, 5.3 mV a code. The output did not follow below about 0.7 V at tia_out, because the post-amplifier's pair runs out of input range when its sources near ground at ss and -40 C. The trim range printed by the bench is therefore the output's, clipped at the low codes. The real fault was the untrimmed level, RL (Ip - I1 + Idac), which sits about 20 % low when the resistors are low and cold and needs more than the DAC's 58 uA of range, while at ff_hot_high (resistors high and hot) it needs almost none.

The plan's preferred fix returns RL to a buffered copy of the trimmed level, so that RL carries no DC. A buffer with a low enough impedance across the band (a flipped follower sinking the pulse current) needs about 100 uA, and the first cut already drew 1.138 mA of the 1.2 mA allowed at tt, so we took the fallback. The DAC unit rises from 0.92 to 1.35 uA (85 uA of range), and Ip is set so that the needed codes at ss_cold_low without dark current and at ff_hot_high with 5 uA lie about equally far from the two ends. The quantisation after the half cell grows to at most 8.6 mV at ff_hot_high, which the 20 mV budget holds. The final codes over the mismatch run and their margins in sigma are in the datasheet.

Noise at ff_hot_high
~~~~~~~~~~~~~~~~~~~~

The first cut gave 1.725 mV at ff_hot_high against 1.5 mV. The per-device summary of ``.noise`` there (exploration, first cut) put the booster M2 at 1.12 mV, M1 at 0.67 mV, the booster source XIB at 0.60 mV, Ip at 0.43 mV, the R2 return follower at 0.35 mV and R2 at 0.31 mV, so the booster side carried over half of the power. We scaled the booster by 4/3 (M2 and XIB wider at the same density, R2 lower and C2 larger, so wn and zeta stay where they were), which takes it to 390 uA. The supply paid for it by a smaller post-amplifier (tail 200 to 132 uA, follower 150 to 120 uA), whose lower gm also narrows the loop's band, and the pbias and pweak filter capacitors were doubled with half the resistance, which halves their kT/C noise at the same time constant. The noise at ff_hot_high is now 1.28 mV on the schematic (``signoff sim`` on commit 96b45f2).

Rise against noise at the two passive corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slowest rise is at ss_hot_low and the most noise at ff_hot_high, and every lever we tried moved the two in opposite directions. The damping of the pole pair makes it worse: zeta follows 1/(R2 sqrt(C2)), so it is 0.77 at ss_hot_low (slow edge) and 0.56 at ff_hot_high (peaking, more noise). Exploration, on the first cut unless stated, gave these pairs of rise at ss_hot_low and noise at ff_hot_high:

- first cut: 11.06 ns, 1.725 mV;
- 0.29 pF MIM on tia_out: 13.98 ns, 1.246 mV;
- R2 25 % longer: 10.24 ns, 1.788 mV;
- post-amplifier compensation 1.5 times larger: 11.92 ns, 1.491 mV;
- booster scaled by 4/3 with the post-amplifier cut (the second cut without its later headroom changes): 10.91 ns, 1.452 mV, and with the compensation 1.3 times larger 11.64 ns, 1.311 mV;
- the second cut with 0.59 pF of compensation and 72 fF on tia_out: 10.38 ns, 1.482 mV; with 160 fF on tia_out: 11.04 ns, 1.339 mV.

None meets both targets of 10.8 ns and 1.35 mV on the schematic. We kept the point of commit 96b45f2, 11.16 ns and 1.28 mV, because the wiring of the drawn core adds capacitance on tia_out, which lengthens the rise and lowers the noise, and the compensation is the lever to set once the extracted figures are known.

On the extracted core that point gave 11.88 ns and 1.196 mV, too close to the 12 ns limit. Exploration on the extracted core (with the drawn layout rebuilt for each change) gave 11.23 ns and 1.30 mV with 0.8 times the compensation area, and 10.92 ns and 1.363 mV with 0.7 times, which however left 49.7 deg of phase margin at ff_cold_low with 80 fF added on the feedback tap, under the 50 deg asked for. We took 0.75 times (0.70 pF): 11.07 ns, 1.33 mV and 50.7 deg with the 80 fF (extracted core of commit 8aed547). The 10 % margin on the rise is not kept and stays open in signoff/pending with its figures.

Mirror currents moved by a width change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two exploration runs broke the channel through a mirror ratio. Widening I1 alone from 60 to 110 um, to give it saturation margin at ff_hot_high, raised its current by about 30 uA, because its degenerated mirror matches the reference diode only at equal current density; the search ended at code 63 at four corners. Widening the post-amplifier tail alone doubled its current against fixed folded sources, and the transimpedance fell to 17 dBohm. Both were fixed by scaling the whole line: every nbias sink is now twice as wide as before (same density, lower vdsat, so I1 keeps 74 mV at ff_hot_high at the 20 uA peak), and the tail and its diode were widened together.

Headroom at the 20 uA peak at 1.62 V and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The linearity bench now prints every signal-path device's |vds| - |vdsat| with 20 uA held at the input. The crossings gave -28 mV on the Ip cascode and 31 mV on the follower's current source at ss, 1.62 V, 125 C with high passives, and -5 mV on the Ip cascode at ff, 1.62 V, 125 C with low passives (exploration), where RL is high and tia_out and out rise furthest from a low supply. We moved vref from 1.15 to 1.1 V, which lowers the trimmed tia_out to 0.76 V, gave the Ip cascode 50 mV more of the Ip stack (pcasc line resistor 250 to 200 mV) and widened the cascode. The first try of the lower vref dropped the small-signal transimpedance at ss_cold_low to 77.98 dBohm, because the post-amplifier tail was near triode at the baseline there; widening the tail with its diode and the pair by 1.5 fixed it. The least margin is now 55 mV (the Ip cascode at ss, 1.62 V, 125 C, high passives) over the five corners and five crossings (``signoff sim`` on commit 96b45f2, ``make crossings`` table in doc/crossings.rst).

Start-up with larger filters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The doubled filter capacitors and the wider nbias devices slow the bias lines at power-up, and the start-up grew from 273 ns to 580 ns at tt and 714 ns at ff_hot_high (``signoff sim`` on commit 96b45f2), within the 1000 ns limit.

A resistor figure of the review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review quoted 1112 Ohm/um and 590 Ohm of ends for the 0.35 um res_high_po bar. The kit's model here gives 995 Ohm/um and 963 Ohm (325 Ohm/sq over an effective width of 0.326 um, and heads of 346 Ohm um over 0.48 um at each end), and the new table (scripts/res_sweep.py) agrees with it to 0.1 %. Every resistor comment of the first cut already gave the value that the model draws within 0.3 %, apart from the comparator's kickback resistors (5.04 kOhm against 5 kOhm).

Compression at the 50 uA pulse, second and third tries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row at tt was 8.49 % low at 50 uA on the first cut (first try, CI run of commit 4e42012). The headroom changes of the second cut brought it to 3.32 % (second try, ``signoff sim`` on the working tree of commit 96b45f2), still over the 3 % goal. The linearity bench's margins, rerun with 50 uA held at the input, showed the post-amplifier's input-side pair device 18 mV into triode: the pulse raises its source with tia_out while its drain, held by RDL at the difference of the folded source and the pair current, falls as the pair takes more current. We widened the input-side folded source by 8 %, which raises that drain from 0.8 to about 0.95 V at the baseline, and the bench gives 0.51 % at 20 uA and 0.26 % low at 50 uA at tt (third try, exploration on commit 96b45f2 with that change).

Layout script
~~~~~~~~~~~~~

Three faults were met while the core was drawn, each caught by the script's own checks or by signoff. A copy of the bias block's GDS drawn before the pcasc resistor was shortened failed LVS on that resistor's length until ``make layout`` drew it again, so the GDS is always rebuilt before a check and never committed. Widening the input-side folded source to 97.55 um made the interleaving helper choose fingers of 2.57 um, under the 2.7 um that three source and drain straps need, and ``make layout`` stopped; the helper now takes a least finger width and splits the rounding between the two devices, and the schematic width was set to 98.35 um so that the 15 and 11 finger pairs draw both devices exactly. The first merge of the TIA's drop placement compared rounded with unrounded coordinates, so drops of the three parts of Ip that should share a column looked like partial overlaps and were pushed aside; comparing both rounded puts them back on shared columns. The top-level channel on the left of the stacked blocks replaces the plan's row of blocks, because every block brings its ports to its left edge and one channel of vertical tracks then reaches all of them.

Model, logic bench and flow
---------------------------

The runs below were made with ``signoff sim`` on the working tree that became commit 4aea996, while the model bench, the logic bench and the flow script were written.

Output limit of the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The model first limited its output with swing tanh(x/swing), fitted to the core's DC transfer of out against the input current. At tt that law fell 12 % short at 50 uA, where the core is within 0.5 % of linear, because the core stays linear up to its limit and then clips. The model now uses x/(1 + (x/swing)^16)^(1/16), a sharp knee, which is 0.3 % short there.

Post-amplifier pole absorbing excess phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A least-squares fit of the pole pair and one more pole to the core's complex response lowered the post-amplifier pole to take up the phase of the core's higher poles and wiring, and the model's step then rose 5 to 15 % slower than the core's 1 uA step at four corners, twice that at ff_hot_high. The fit now carries an excess delay of its own (1 to 1.9 ns, printed as delay_ns), which the model leaves out, and the rise agrees within 2 to 5 % at the three corners compared. The fitted post-amplifier pole still lies at 17 to 33 MHz, below the pair, because the core's small-signal response is slower than its 20 uA pulse (design review, finding 27).

Logic bench cases near the output limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench sets each case's untrimmed offset with a DC input current of up to 0.4 V times the transimpedance, and computes the expected code from the linear baseline. When the model's limit changed from tanh to the knee above, 16 cases failed although the logic was right, because the expected codes no longer matched the limited output. The bench now lifts the limit (swing of 10 V) so the input acts as a pure offset, and refuses any case whose input term passes a tenth of swing.

A DAC slip that the agreement row can't see
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault that gives bit 4 of the DAC an 8-unit group moved the model's step from 13.41 to 11.67 mV at tt and its calibrated code, but model_agreement stayed at 0.06 to 0.54 dB, because the transimpedance does not depend on the DAC. The model's baseline is a straight line in the code, so the model bench now prints the DAC's largest departure from that line (dac_line_error_lsb, 3e-5 LSB on the design), and the project's row model_dac_line holds it to 0.1 LSB. The fault gives 6.34 LSB at every corner.

Clock period handed to synthesis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stock flow passes the SDC's clock period to ABC as picoseconds, so the 100 ns clock was read as 100 ps during synthesis. flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 100000.

Tracking and the channel in use
-------------------------------

A planted fault after a port change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel's subcircuit line gained band_up and band_down for the dead band. The feedback tap fault's patch carries that line as context, so it stopped applying. `bash .ci/run` on a clean clone of commit fb57beb ended with towpath's faults at 2 of 3, although its spec check passed 23 of 23 items. The patch was regenerated with the same first lines in commit f49d54b. The ac bench on the patched copy then read 77.08 dBohm at tt, against 78 (`signoff sim`). Any patch whose context holds a port line must be regenerated whenever that line changes.

Dead band and tracking bench
----------------------------

The runs below were ``signoff sim`` runs of the channel on the extracted core. "Exploration" means scratch copies of the working tree after commit bbdd536 with one change each to the comparator, run on a short copy of the channel bench (the search alone) or on one that also raised track after done.

A reset kick hidden by the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search changes the code on every falling strobe edge, so the channel bench shows only the dip at the rising edge (2.8 to 3.9 mV at out, worst at ff_cold_low). With track raised and the level still, the falling edge gave +7.8 mV at ff_cold_low (exploration): the reset lifts xa and xb within a nanosecond, the pair's source follows, and the channel charge that the pair took at evaluation returns through the filter at once. The reset devices are now W 0.42 L 2, which spread that charge over tens of nanoseconds and still reset outa and outb within 54 ns at ss_cold_low, and the tail is W 0.5 L 2. A tail of W 0.42 L 4 lowered the rising kick further but took 40 ns to resolve 1 mV at ss_cold_low and left 0.1 uV unresolved after 99 ns, so it was not kept.

Kickback filters that moved other rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two filters that met the kick row failed elsewhere. A ladder of 2.08 kOhm with 4 pF and 2.5 kOhm with 2 pF loaded out harder above 10 MHz and the pulse bench's rise at ss_cold_low went from 9.71 to 13.85 ns (exploration). A ladder of 5.04 kOhm with 1 pF and 2.5 kOhm with 2 pF kept the rise within 0.22 ns, but at the next decision it still held about 3.5 mV of the reset kick on the vref side, whose source has the bench's 1 kOhm in series, against under 0.5 mV on the out side. At ff_hot_high with 5 uA the search then decided "below" with out 2.4 mV above vref, ended at code 12.5 instead of 11.5, and baseline_error read 11.85 mV against 4.86 mV (channel bench, commit 02f304d). The filter is now one section of 6.04 kOhm and 2 pF, which leaves about 0.7 mV at that decision and gives every code of bbdd536 at the five corners and both dark currents (channel bench, commit 59063dc). Longer single sections lower the kick and raise that error: 7.5 kOhm gave 1.5 mV at out and 1.55 mV at the decision (exploration).

Band offsets read against out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tracking bench first read delta as the comparator's out-side input minus out, which gave 0.4 and 8.7 mV for the two sides at tt, because the inputs still carry the common-mode recovery of the reset kick ahead of each strobe. It now reads the shift of the input difference against out minus vref, in which that drops out. The two sides still differed by about 1 mV (raised side smaller), so the source cell is wider than the sink's mirror (W 2 against 1.75).

Tracking time and the wander window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 8.5 us after each step, ff_cold_low took 7.25 and 7.95 us to settle (nine and eight levels, with dark counts on four strobes), and the last changes fell inside the 2 us wander window (tracking bench, working tree after commit 02f304d). Each phase is now 10.5 us, which costs about 30 s of CPU time a corner.
