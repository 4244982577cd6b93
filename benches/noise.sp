towpath-sipm output noise at the calibrated code
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0

* KLU gives wrong .noise results here, so the sparse solver is kept
.options sparse

* CHANNEL
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
Isipm 0 sipm dc 0 ac 1

.control
set num_threads=1

.include $ROOT/benches/trim.control

* OUTPUT NOISE
op
noise v(out) isipm dec 20 1k 500meg
let onoise_mv = 1e3*onoise_total
print onoise_mv
.endc

.end
