towpath-sipm recovery from strong returns at the calibrated code
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0
.param peak=200u

* CHANNEL
* The channel's two halves at the top level, so that the bias lines inside the core can be probed
xcore vdd 0 in out tia_out iref dac_ref fb fb core
xrest vdd 0 in out tia_out dac_ref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel_rest
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
* A 10 ns return with 2 ns edges, then 2 uA probes 150 ns and 550 ns after it
Isipm 0 sipm PWL(0 0 50n 0 52n {peak} 60n {peak} 62n 0
+ 212n 0 214n 2u 222n 2u 224n 0
+ 612n 0 614n 2u 622n 2u 624n 0)

.control
set num_threads=1

.include $ROOT/benches/trim.control

* RETURNS
set wr_singlescale
set wr_vecnames
save v(out) i(vsipm) v(xcore.xblocks.nbias) v(xcore.xblocks.pbias) v(xcore.xblocks.pweak) v(dac_ref)
foreach strength 200ua 1ma
  if $strength eq 1ma
    alterparam peak=1m
    reset
  end
  tran 0.2n 1.07u 0 2n
  let nbias = v(xcore.xblocks.nbias)
  let pbias = v(xcore.xblocks.pbias)
  let pweak = v(xcore.xblocks.pweak)
  let dac_ref = v(dac_ref)
  wrdata overload_{$strength}.txt v(out) i(vsipm) nbias pbias pweak dac_ref
end
.endc

.end
