towpath-sipm channel: power-up, calibration by the search logic, then a 20 uA pulse
.include $ROOT/circuits/channel.spice

.param idark=0

* SUPPLY AND REFERENCES
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref 0 iref 20u
Vref vref_source 0 1.1
Rvref vref_source vref 1k

* SIPM AND LOAD
Cdet in 0 30p
Idark 0 in {idark}
Isipm 0 sipm PULSE(0 20u 3.8u 2n 2n 400n 10u)
Vsipm sipm in 0
Cload out 0 1p

xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel

* BENCH LOGIC
.include $ROOT/benches/logic_drive.spice
Rtrack track 0 1k

.control
set num_threads=1
save vdd vdd#branch out vref en done vsipm#branch code5 code4 code3 code2 code1 code0 half strobe iref in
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
wrdata channel.txt v(vdd) i(vdd) v(out) v(vref) v(en) v(done) i(vsipm) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(strobe)
.endc
.end
