towpath-sipm transimpedance and trim range
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0

* CHANNEL
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel
Vdd vdd 0 dc {vdd} ac 0
Cload out 0 1p

* SIPM
Isipm 0 sipm dc 0 ac 1

.control
set num_threads=1

* TRIM RANGE
* Every code pin low, then high, by altering the sources in place as the trim search does
let supply = @vdd[dc]
set supply = "$&supply"
alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
op
let out_code0_v = v(out)
set out_code0 = "$&out_code0_v"
alter vcode5 dc = $supply
alter vcode4 dc = $supply
alter vcode3 dc = $supply
alter vcode2 dc = $supply
alter vcode1 dc = $supply
alter vcode0 dc = $supply
op
let out_code63_v = v(out)
set out_code63 = "$&out_code63_v"

.include $ROOT/benches/trim.control

* TRANSIMPEDANCE
ac lin 1 1meg 1meg
let tz_1mhz_dbohm = db(v(out)/i(vsipm))
print tz_1mhz_dbohm

* SUPPLY REJECTION
* Gain from a small signal on vdd to out, with iref and vref held by the bench
alter @isipm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 1 1meg 100meg
let supply_gain = db(v(out))
let supply_gain_1mhz_db = supply_gain[0]
let supply_gain_10mhz_db = supply_gain[1]
let supply_gain_100mhz_db = supply_gain[2]

let trim_range_mv = 1e3*($out_code63 - $out_code0)
echo "out_code0_v = $out_code0"
echo "out_code63_v = $out_code63"
print trim_range_mv
print supply_gain_1mhz_db supply_gain_10mhz_db supply_gain_100mhz_db
.endc

.end
