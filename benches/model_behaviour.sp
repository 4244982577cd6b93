towpath-sipm model check: the fitted model in the channel's loading at its calibrated code
.include $SIGNOFF_DIR/model_card.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0

* MODEL
Nchannel vdd 0 in out code5 code4 code3 code2 code1 code0 half towpath_fit
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
Isipm 0 sipm dc 0 ac 1

.control
pre_osdi $SIGNOFF_DIR/towpath_channel.osdi
set num_threads=1

.include $ROOT/benches/trim.control

* TRANSIMPEDANCE
ac lin 1 1meg 1meg
let tz_ohm = abs(v(out)/i(vsipm))
print tz_ohm

* OUTPUT NOISE
noise v(out) isipm dec 20 1k 500meg
let onoise_v = onoise_total
print onoise_v
.endc

.end
