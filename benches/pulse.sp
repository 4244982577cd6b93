towpath-sipm pulse response at the calibrated code
.include $ROOT/circuits/channel.spice

.param idark=0
.param code=0
.param half=0

* CHANNEL
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe cmp channel
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
Cdet in 0 30p
Idark 0 in {idark}
Isipm 0 sipm PULSE(0 20u 100n 2n 2n 400n 1u)
Vsipm sipm in 0

* REFERENCES
Iiref 0 iref 20u
Riref iref 0 1meg
Vvref vref_source 0 1.15
Cvref vref_source 0 100n
Rvref vref_source vref 1k

* CODE PINS
Vcode5 code5_source 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4 code4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
Vhalf half_source 0 {vdd*half}
Rcode5 code5_source code5 100
Rcode4 code4_source code4 100
Rcode3 code3_source code3 100
Rcode2 code2_source code2 100
Rcode1 code1_source code1 100
Rcode0 code0_source code0 100
Rhalf half_source half 100
Vstrobe strobe_source 0 0
Rstrobe strobe_source strobe 100

.control
set num_threads=1

* CALIBRATED CODE
set code = 0
foreach trial 32 16 8 4 2 1
  let attempt = $code + $trial
  set attempt = "$&attempt"
  alterparam code = $attempt
  reset
  op
  if v(out) < v(vref)
    set code = $attempt
  end
end
alterparam code = $code
alterparam half = 1
reset
echo "code = $code"

* PULSE
save v(out) i(vsipm)
tran 0.1n 600n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out) i(vsipm)
.endc

.end
