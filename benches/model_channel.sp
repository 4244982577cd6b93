towpath-sipm model check: transimpedance of the channel on transistors at the calibrated code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0

* CHANNEL
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
Isipm 0 sipm dc 0 ac 1

.control
set num_threads=1

.include $ROOT/benches/trim.control

* TRANSIMPEDANCE
ac lin 1 1meg 1meg
let tz_ohm = abs(v(out)/i(vsipm))
print tz_ohm
.endc

.end
