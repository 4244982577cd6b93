towpath-sipm overload clamp leakage with the 50 uA pulse level held at the calibrated code
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0
.param ihold=0

* CHANNEL
* The core's blocks as schematic, because the clamp's current is read from its device. The core is
* extracted with capacitance only, so its operating point is the schematic's.
xblocks vdd 0 in out tia_out iref dac_ref fb fb core_blocks
xrest vdd 0 in out tia_out dac_ref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel_rest
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
Isipm 0 sipm dc 0
Ihold 0 in {ihold}

.control
set num_threads=1

.include $ROOT/benches/trim.control

* LEAKAGE
alterparam ihold = 50u
reset
op
let clamp_leak_ua = 1e6*abs(@m.xblocks.xtia.xoc.msky130_fd_pr__pfet_01v8_lvt[id])
let clamp_vsg_mv = 1e3*(v(in) - v(xblocks.xtia.gate))
print clamp_leak_ua clamp_vsg_mv
.endc

.end
