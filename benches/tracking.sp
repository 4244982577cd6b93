towpath-sipm channel tracking: power-up and search, then track while the dark current steps 0 to 5 uA and back, with dark counts
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/tracking_counts.spice

.param dark_step=5u

* SUPPLY AND REFERENCES
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref 0 iref 20u
Vref vref_source 0 1.1
Rvref vref_source vref 1k

* SIPM AND LOAD
* The dark current and the dark counts (benches/tracking_counts.spice) are sensed apart. The steps
* and the run's end are those that benches/tracking_counts.py spaces its counts around.
Cdet in 0 30p
Idark 0 dark PWL(0 0 3.6u 0 3.61u {dark_step} 14.1u {dark_step} 14.11u 0)
Vdark dark in 0
Vcount count in 0
Cload out 0 1p

xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel

* BENCH LOGIC
* track rises once the search is done, 200 ns before the first step.
.include $ROOT/benches/logic_drive.spice
Vtrack track_source 0 PWL(0 0 3.4u 0 3.401u {vdd})
Rtrack track_source track 1k

.control
set num_threads=1
save vdd out vref done track code5 code4 code3 code2 code1 code0 half strobe band_up band_down
+ vdark#branch vcount#branch vref#branch xchannel.xrest.xcomparator.ip xchannel.xrest.xcomparator.in
tran 0.5n 24.6u 0 5n

set wr_singlescale
set wr_vecnames
wrdata tracking.txt v(vdd) v(out) v(vref) v(done) v(track) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(half) v(strobe) v(band_up) v(band_down) i(vdark) i(vcount) i(vref) v(xchannel.xrest.xcomparator.ip)
+ v(xchannel.xrest.xcomparator.in)
.endc
.end
