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

The linearity bench now prints every signal-path device's ``|vds| - |vdsat|`` with 20 uA held at the input. The crossings gave -28 mV on the Ip cascode and 31 mV on the follower's current source at ss, 1.62 V, 125 C with high passives, and -5 mV on the Ip cascode at ff, 1.62 V, 125 C with low passives (exploration), where RL is high and tia_out and out rise furthest from a low supply. We moved vref from 1.15 to 1.1 V, which lowers the trimmed tia_out to 0.76 V, gave the Ip cascode 50 mV more of the Ip stack (pcasc line resistor 250 to 200 mV) and widened the cascode. The first try of the lower vref dropped the small-signal transimpedance at ss_cold_low to 77.98 dBohm, because the post-amplifier tail was near triode at the baseline there; widening the tail with its diode and the pair by 1.5 fixed it. The least margin is now 55 mV (the Ip cascode at ss, 1.62 V, 125 C, high passives) over the five corners and five crossings (``signoff sim`` on commit 96b45f2, ``make crossings`` table in doc/crossings.rst).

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

Overload recovery
-----------------

The runs below are ``signoff sim signoff/towpath.toml overload`` on the extracted core at the five corners, on commit bbdd536 (no clamp) and commit 22cb123 (the clamp), unless they say otherwise. Exploration means the same bench on the schematic at tt, on uncommitted working trees after commit bbdd536.

Late tail carried by nbias
~~~~~~~~~~~~~~~~~~~~~~~~~~

Without a clamp, a 1 mA return of 10 ns held out away from its baseline for 478 to 680 ns, and the bench's bias line figures put nbias 27 to 36 mV away from its level more than 50 ns after the return, against 8 to 11 mV on pbias, pweak and dac_ref. When gate collapses, the return buffer's follower turns off, drive falls to ground and XIF (51 um by 4 um, about 1.7 pF of gate) enters triode. Its gate charge then moves nbias, and nbias recovers through the reference diode in about 200 ns while it sets I1, the Ip feed and the DAC reference. XIF now takes its gate from a diode of its own (XFD with XRFD, ten times narrower, fed 5.7 uA by XFP from pweak), and with the clamp the lines stay within 0.3 mV (nbias) and 1.8 mV (pweak, ss_cold_low) of their levels after 50 ns.

Return buffer bias set by width alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

XFP was first drawn at pweak density (4 um for 5.7 uA). Its drain sits about 0.35 V below that of the pweak diode, so it gave 7 uA and XIF 70.5 uA instead of 57 uA, which left the return shunt XMS 13 uA instead of 40 uA (operating point at tt, exploration). The pulse bench at ss_hot_low then rose in 9.7 ns with 4.1 % overshoot on the schematic, against 10.4 ns and 0.9 %. XFP is now 2.9 um wide and XIF carries 56.7 uA at tt.

Recovery after the return
~~~~~~~~~~~~~~~~~~~~~~~~~

The clamp XOC (pfet_01v8_lvt, W 100, L 0.35) sinks the excess once gate falls about 0.6 V below in, which it does only when M1 has cut off. Recovery still takes 53 to 62 ns after 200 uA and 67 to 133 ns after 1 mA (worst ss_cold_low, where ``|Vt|`` of the lvt PMOS is 0.58 V and the clamp is weak), against 50 ns. The waveforms at tt show why. Gate sits near ground during the return and needs 15 to 20 ns to slew back on XIB's 390 uA, since the return buffer has collapsed and R2 no longer pulls it up. Over that time the clamp is still on and M1 is still off, so the clamp and I1 pull in 15 to 25 mV below its level. M1 then refills in from tia_out with its drain in triode, and out dips by up to 150 mV (250 mV at ss_cold_low). A wider clamp (W 200 and 300) and a clamp whose gate follows gate through a source follower, pulled down by a copy of M2, moved the 1 mA recovery only from 81 to 74 ns (exploration). Both rows stay open in signoff/pending with these figures.

The clamp's gate accumulates against its n-well, which is tied to in, so gate gains about 0.3 pF to in. The rise at ss_hot_low went from 11.07 to 11.71 ns and the supply current at tt from 1.146 to 1.152 mA (``signoff sim`` ac, pulse, noise, stability and supply on commits bbdd536 and 22cb123).

Clamp drawn first in its row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Placed at the left end of the PMOS row, the clamp shifted every source device to the right, and the replica's drop found no clear column (``make layout`` stopped with "no clear drop for replica"). The clamp and XFP now close the row, and the core passes DRC, LVS and extraction (``signoff run signoff/core.toml`` on commit 22cb123).

Probe search on the trailing edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's measurement first searched for the 2 uA probes from the first sample within 1 % of the return's base. At tt after 1 mA that sample still carried 5 uA on the trailing edge, which became the base of the search, and the post script stopped with "no probe pulse after the return". The search now starts where the trailing edge has run its full length.

What sets each recovery
~~~~~~~~~~~~~~~~~~~~~~~

The second round of the overload work started from the waveforms of out, tia_out, in, gate, the return buffer (return and drive) and the post-amplifier's drains (left, right) and tail (source). They come from scratch copies of the overload bench's deck and extracted core (``signoff sim signoff/towpath.toml overload`` on commit d45b0c2, tt and ss_cold_low), rerun with those nodes saved. Scratch runs of this round are called probes below. Every probe reads recovery and departure with the bench's own measures, and the figures of the unchanged deck agree with the bench within 1 ns.

After 200 uA the clamp never conducts. In rises 31 mV at tt and 32 mV at ss_cold_low, gate falls 0.25 and 0.2 V and stays above the clamp's threshold, and the return buffer collapses anyway (drive falls to 60 mV), because its shunt has only 40 uA to lend R2. M1 is off while gate is low, so tia_out sits at the Ip stack's limit (1.54 V at tt) and the post-amplifier's pair is fully switched (right drain 1.66 V, left drain down from 1.04 to 0.47 V). When the return ends, I1 takes in 10 mV below its rest before gate is back (74 ns at tt, 12 ns after the return), and M1 then refills in from tia_out, which dips 129 mV below its rest at 80 ns. The recovery is set at tt by that dip, which carries out 61 mV low at 96 ns. At ss_cold_low in dips only 5 mV, and the recovery is set by the post-amplifier itself: out peaks at 1.45 V 8 ns after tia_out has left saturation, is back at its rest 24 ns after it, and then overshoots by 12.6 mV at 110 ns while the left drain recovers on its 2 pF and 20 kOhm (about 40 ns). It stays out of the 10 mV band until 122 ns.

After 1 mA gate and the return buffer collapse to ground, and in rises 144 mV at tt and 196 mV at ss_cold_low, where the clamp's ``|Vt|`` is 0.58 V. In then discharges through the weakening clamp and I1 (196 mV on 36 pF at 133 uA alone would take 53 ns), and gate stays near ground until in is back, so M1 conducts again only 25 ns (tt) and 38 ns (ss_cold_low) after the return. In is by then 28 mV (tt) and 21 mV (ss_cold_low) low, tia_out dips 194 and 131 mV, and out dips 150 and 67 mV. The recovery after 1 mA is therefore set by in's discharge, not by gate's slew.

The probes with ideal elements, placed in the scratch core only, show what a fix must reach (tt unless stated, 200 uA and 1 mA recovery):

- no clamp at all: 59.6 and 149.2 ns, in 266 mV up after 1 mA;
- an ideal clamp on in (1 S above a threshold), threshold 10 mV over in's rest: 30.9 and 31.0 ns; 15 mV: 32.5 and 32.8 ns (30.6 and 31.2 ns at ss_cold_low); 20 mV: 34.9 and 52.5 ns; 30 mV: 58.2 and 67.4 ns (59.4 and 70.9 ns at ss_cold_low);
- an ideal clamp keyed to gate (100 mS/V below a threshold), 70 mV below gate's rest: 26.0 and 26.0 ns; 100 mV: 26.3 and 50.8 ns; at 10 mS/V, 150, 300 and 450 mV: 35.0 and 51.2, 59.6 and 39.8, 59.6 and 53.2 ns;
- an ideal limit of tia_out at 1.0 V, which stands for steering Ip away from tia_out: 46.0 and 79.4 ns alone, and 31.5 and 33.4 ns with the 15 mV clamp on in, against 32.5 and 32.8 ns without it;
- a 50 uA pulse lifts in by 6.3 mV and takes gate 31 mV down.

So the overload path must act before M1 cuts off: within about 15 mV of in's rest, or about 70 mV of gate's, against the 6 mV and 31 mV of the 50 uA pulse, and it must let go as fast as the return's trailing edge. Steering Ip gains 1 ns once in is held and was not pursued. The post-amplifier then recovers from saturation in 26 ns at tt, which is also what the 50 uA pulse itself takes.

Overload detectors tried
~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt replaced the clamp XOC in the scratch extracted core by the devices below, at the bench's five corners (tt, ss_hot_low, ss_cold_low, ff_cold_low, ff_hot_high). The calibrated codes without a detector are 31, 41, 49, 45 and 15, and a higher code means the detector draws current from in at rest.

- A copy of M2 (W 20.8, L 0.5, a sixteenth) against a copy of XIB at 1.25 of its current, a PMOS common-source stage into a 5 uA sink and an NMOS clamp (W 20, L 0.15). The loop acts as a comparator with about 1 ns of delay, and the clamp, able to sink several mA, pulled in down to about 0.15 V, after which M1 refilled it from tia_out with its drain in triode: 86.5 and 292.7 ns at tt.
- The same copy with a PMOS diode that keeps a standing current at rest (the XIB copy at 0.81 of the M2 copy), a PMOS mirror of about 5 into an offset sink of 28 uA from drive_bias, and an NMOS diode mirrored 80 times into the clamp (W 33.6, L 0.15). This is the best of the round: 24.2 and 40.7 ns at tt, 34.8 and 58.9 ns at ss_cold_low, 45.5 and 101.0 ns at ss_hot_low. At ff_cold_low and ff_hot_high the detector conducts at rest (codes 57 and 63), and at ss_cold_low the standing current falls to 4 nA, which makes it slow. The threshold is a difference of two currents, so it multiplies the spread of their ratio.
- A copy of M2 at a thirty-second, whose whole current runs through the PMOS diode and is mirrored against an offset sink from drive_bias (17 uA), with the clamp on the high-impedance node or behind an NMOS diode. It conducts at rest at ff_hot_high (code 63) and recovers in 55.9 to 126.4 ns after 1 mA elsewhere. The operating points show why: the copy carries 11.7 uA at tt, 7.0 uA at ss_cold_low and 13.5 uA at ff_hot_high against the 12.2 uA it should take from M2, because its drain sits at 1.18, 0.86 and 1.55 V while M2's sits at gate (1.22 to 1.33 V), and at L 0.5 its current follows its drain.
- An NMOS pair comparing gate with the replica node (16 uA tail) feeding the same mirror and clamp. The clamp came on after gate had collapsed and then let go too late, so in fell 28 to 510 mV below its rest after the return: 68.1 to 257.7 ns after 200 uA and 141.1 to 548.4 ns after 1 mA at tt, for three settings of the offset sink and the clamp's diode.

None of these is better than the first cut at every corner, so the circuit stays as it is on commit d45b0c2, with XOC and its 0.3 pF on gate. A detector for the next round must hold its copy of M2 at M2's own drain voltage, and take its reference from M2's actual current rather than from a copy of XIB, because R2 carries 8 uA (tt) to 33 uA (ss_cold_low) of the booster current at rest.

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

CI run time
-----------

Clock breakpoints in the channel bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel bench dominated CI, 106 runs a CI, and a run at tt on the extracted core took 60.5 s of ngspice (``rusage`` of ngspice run directly on a scratch copy of the bench's run folder of commit 96eb9b8, without signoff's start-up file). Its ``tran 0.5n 4.4u`` capped every step at 0.5 ns, and the bench clock's 1 ns ramps put four breakpoints into every cycle, each followed by a string of short steps, so about 60 % of the time points in quiet stretches sat on clock edges. A 5 ns cap alone halved the analysis time. The clock is now a 10 MHz sine through the same 50 Ohm, with its phase set so that the 70 % crossing, where the logic's bridge sees the rising edge, falls where the ramp's did. A sine has no corners, so the simulator takes no breakpoints there, and a run took 25.0 s in the same scratch comparison. Through ``signoff sim`` two runs at tt took 157.7 s of CPU before and 42.8 s after, the core's extraction included. Every figure of the five corners agreed with the old bench within 0.01 mV on the baselines, 0.001 dB on the transimpedance and 4 ns on the times (``signoff sim`` of the channel bench on commit bbdd536 against the CI figures of commit 049739b). A digital clock source into the logic gave the same number of time points, but the sine keeps a real edge through a source impedance.

Netlist parsed again for each trial code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DC trim search of the fixture benches set each trial code with ``alterparam`` and ``reset``, and each reset parses the whole netlist again with the kit's models. The search now alters the code pins' sources in place and keeps ``alterparam`` only for benches that reset later. The figures of the ac, stability, pulse and noise benches at tt were identical, and their CPU time fell from 21, 72, 48 and 16 s to 14, 64, 42 and 12 s (``signoff sim`` on commits bbdd536 and 9b005af).

Reference current
-----------------

Bias sized for 19.1 uA in iref
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench fed iref from a 20 uA source with 1 MOhm from the pin to ground. iref sits at 0.90 V at tt, so 0.90 uA went into the resistor and only 19.1 uA into the pin, and the whole bias budget was sized and signed off at that current while the port table gave 20 uA. With exactly 20 uA into the pin every bias current was 4.7 % higher and the channel missed the supply limit at the code that the search picks: 1.19991, 1.2002, 1.20023, 1.20031 and 1.19988 mA for 0, 1, 2.5, 4 and 5 uA of dark current, with the codes 3 to 4 steps lower (supply_current_trimmed, ``signoff sim`` of the channel bench at tt on commit f016f36). The supply bench read under the limit only because it also ran at 19.1 uA.

The reference diode now takes the port table's 20 uA at the density of the nbias sources: XN0 is 18 um wide instead of 17.2, and its source resistor 7.15 kOhm instead of 7.49 kOhm, so the diode's gate sits where it sat with 19.1 uA and every mirrored current is the one that was signed off. Every bench feeds exactly 20 uA into the pin, from the current source alone. The same run on the working tree gave 1.1461 to 1.1466 mA at the five dark currents, with the final codes of the earlier CI (31.5 at 0 uA and 27.5 at 5 uA), and the supply bench 1.1516 mA.

Plots
-----

Transimpedance plot after the supply-gain run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transimpedance plot adds its sweep to the end of the ac bench's control block, and the ac bench now ends with the supply-gain run, which moves the AC drive from the SiPM to vdd. The sweep then divided by a zero input current, wrote no data, and ``make plots`` stopped with "not drawn: transimpedance" (commit 2f38531). The plot deck now moves the drive back to the SiPM before its sweep.
