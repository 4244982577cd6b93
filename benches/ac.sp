towpath-sipm transimpedance and trim range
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
Isipm 0 sipm dc 0 ac 1

.control
set num_threads=1

* TRIM RANGE
alterparam code = 0
reset
op
let out_code0_v = v(out)
set out_code0 = "$&out_code0_v"
alterparam code = 63
reset
op
let out_code63_v = v(out)
set out_code63 = "$&out_code63_v"

.include $ROOT/benches/trim.control

* TRANSIMPEDANCE
ac lin 1 1meg 1meg
let tz_1mhz_dbohm = db(v(out)/i(vsipm))

let trim_range_mv = 1e3*($out_code63 - $out_code0)
echo "out_code0_v = $out_code0"
echo "out_code63_v = $out_code63"
print trim_range_mv
print tz_1mhz_dbohm
.endc

.end
