towpath-sipm channel: power-up, calibration by the search logic, then a 20 uA pulse
.include $ROOT/circuits/channel.spice

.param idark=0

* SUPPLY AND REFERENCES
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref 0 iref 20u
Riref iref 0 1Meg
Vref vref_source 0 1.1
Rvref vref_source vref 1k

* SIPM AND LOAD
Cdet in 0 30p
Idark 0 in {idark}
Isipm 0 sipm PULSE(0 20u 3.8u 2n 2n 400n 10u)
Vsipm sipm in 0
Cload out 0 1p

xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel

* BENCH LOGIC DRIVES
* The clock is a sine, whose 70 % crossing, where the logic's bridge sees each rising edge, falls
* 0.7 ns after 50 ns as a 1 ns ramp's would. A sine has no corners, so the simulator takes no
* breakpoints at the clock edges, which held half the run's time points with a pulse clock.
* en rises at the supply's 90 % point.
Vclk clk_source 0 SIN({vdd/2} {vdd/2} 10Meg 0 0 -145.8)
Rclk clk_source clk 50
Cclk clk 0 20f
Vrst rst_source 0 PWL(0 0 500n 0 501n {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 20f
Ven en_source 0 PWL(0 0 900n 0 901n {vdd})
Ren en_source en 1k
Cen en 0 20f
Rtrack track 0 1k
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
save vdd out vref en done vsipm#branch code5 code4 code3 code2 code1 code0 half strobe iref in
tran 0.5n 4.4u 0 5n

* POWER-UP ORDER
* The first strobe must come after the output has settled, and iref must sit above ground.
meas tran supply_final find v(vdd) at=1.5u
let supply_90 = 0.9*supply_final
let logic_half = 0.5*supply_final
meas tran supply_up when v(vdd)=$&supply_90 rise=1
meas tran strobe_first when v(strobe)=$&logic_half rise=1
let first_strobe_ns = (strobe_first - supply_up)*1e9
meas tran iref_v find v(iref) at=3.5u
meas tran in_v find v(in) at=3.5u
echo "first_strobe_ns = $&first_strobe_ns"

set wr_singlescale
set wr_vecnames
wrdata channel.txt v(vdd) v(out) v(vref) v(en) v(done) i(vsipm) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(strobe)
.endc
.end
