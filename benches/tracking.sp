towpath-sipm channel tracking: power-up and search, then track while the dark current steps 0 to 5 uA and back, with dark counts
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/tracking_counts.spice

.param dark_step=5u

* SUPPLY AND REFERENCES
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref 0 iref 20u
Riref iref 0 1Meg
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

* BENCH LOGIC DRIVES
* The clock is the channel bench's sine, and en rises at the supply's 90 % point. track rises once
* the search is done, 200 ns before the first step.
Vclk clk_source 0 SIN({vdd/2} {vdd/2} 10Meg 0 0 -145.8)
Rclk clk_source clk 50
Cclk clk 0 20f
Vrst rst_source 0 PWL(0 0 500n 0 501n {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 20f
Ven en_source 0 PWL(0 0 900n 0 901n {vdd})
Ren en_source en 1k
Cen en 0 20f
Vtrack track_source 0 PWL(0 0 3.4u 0 3.401u {vdd})
Rtrack track_source track 1k
Ctrack track 0 20f

* SEARCH LOGIC
aclk_in [clk rst_n en track cmp] [clk_d rst_d en_d track_d cmp_d] logic_in
asearch [clk_d rst_d en_d track_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d strobe_d done_d up_d down_d] search
aout [code5_d code4_d code3_d code2_d code1_d code0_d half_d strobe_d done_d up_d down_d]
+ [code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive half_drive strobe_drive done
+ up_drive down_drive] logic_out
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model search d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* LOGIC OUTPUT IMPEDANCE
R5 code5_drive code5 1k
R4 code4_drive code4 1k
R3 code3_drive code3 1k
R2 code2_drive code2 1k
R1 code1_drive code1 1k
R0 code0_drive code0 1k
Rhalf half_drive half 1k
Rstrobe strobe_drive strobe 1k
Rup up_drive band_up 1k
Rdown down_drive band_down 1k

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
