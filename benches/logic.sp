towpath-sipm logic bench: the search logic in d_cosim around the channel model
.include logic_stimulus.sp

* CHANNEL MODEL
Cdet in 0 30p
Nchannel vdd 0 in out code5 code4 code3 code2 code1 code0 half chanmodel
Cload out 0 1p
Vref vref_source 0 {vref}
Rvref vref_source vref 1k

* COMPARATOR
* A behavioural decision stands in for the StrongARM comparator. It tracks out against vref while strobe is
* high and holds while strobe is low, like the latch, so a logic that samples cmp off the strobe sees stale data.
* The dead band moves the reference by delta up while band_up is high and down while band_down is high.
Bdecision decision 0 V = {supply} * (0.5 + 0.5 * tanh((v(out) - v(vref)
+ - {delta} * (v(band_up) - v(band_down)) / {supply}) / 1m))
Strack decision held strobe 0 track
.model track sw(vt={supply / 2} vh=0 ron=100 roff=1e12)
Chold held 0 100f
Ecmp cmp_drive 0 held 0 1
Rcmp cmp_drive cmp 1k
Ccmp cmp 0 20f

* CLOCK AND CONTROLS
Vdd vdd 0 {supply}
Vclk clk_source 0 PULSE(0 {supply} 50n 1n 1n 49n 100n)
Rclk clk_source clk 50
Cclk clk 0 20f
Rrst rst_source rst_n 1k
Crst rst_n 0 20f
Ren en_source en 1k
Cen en 0 20f
Rtrack track_source track 1k
Ctrack track 0 20f

* SEARCH LOGIC
ain [clk rst_n en track cmp] [clk_d rst_d en_d track_d cmp_d] logic_in
asearch [clk_d rst_d en_d track_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d strobe_d done_d up_d down_d] search
aout [code5_d code4_d code3_d code2_d code1_d code0_d half_d strobe_d done_d up_d down_d]
+ [code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive half_drive strobe_drive done_drive
+ up_drive down_drive] logic_out
.model logic_in adc_bridge(in_low={0.3 * supply} in_high={0.7 * supply})
.model logic_out dac_bridge(out_low=0 out_high={supply} out_undef={supply / 2} t_rise=1n t_fall=1n)
.model search d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* LOGIC OUTPUT LOADS
R5 code5_drive code5 1k
R4 code4_drive code4 1k
R3 code3_drive code3 1k
R2 code2_drive code2 1k
R1 code1_drive code1 1k
R0 code0_drive code0 1k
Rhalf half_drive half 1k
Rstrobe strobe_drive strobe 1k
Rdone done_drive done 1k
Rup up_drive band_up 1k
Rdown down_drive band_down 1k
C5 code5 0 20f
C4 code4 0 20f
C3 code3 0 20f
C2 code2 0 20f
C1 code1 0 20f
C0 code0 0 20f
Chalf half 0 20f
Cstrobe strobe 0 20f
Cdone done 0 20f
Cup band_up 0 20f
Cdown band_down 0 20f

.control
pre_osdi towpath_channel.osdi
set num_threads=1
save v(clk) v(rst_n) v(en) v(track) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(strobe) v(done)
+ v(band_up) v(band_down)
run
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(clk) v(rst_n) v(en) v(track) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(strobe) v(done)
+ v(band_up) v(band_down)
.endc
.end
