towpath-sipm pulse response at the calibrated code
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0

* CHANNEL
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
Isipm 0 sipm PULSE(0 20u 100n 2n 2n 400n 1u)

.control
set num_threads=1

.include $ROOT/benches/trim.control

* PULSE
save v(out) i(vsipm)
tran 0.1n 600n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out) i(vsipm)
.endc

.end
