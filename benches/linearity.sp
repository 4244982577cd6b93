towpath-sipm linearity, pulse train at the calibrated code
.include $ROOT/circuits/channel.spice

.param idark=0
.param code=0
.param half=0

* CHANNEL
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe cmp channel
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
* The 1 uA pulse sets the small-signal transimpedance that the larger pulses are held against
Cdet in 0 30p
Idark 0 in {idark}
Isipm 0 sipm PWL(0 0
+ 100n 0 102n 1u 402n 1u 404n 0
+ 600n 0 602n 5u 902n 5u 904n 0
+ 1.1u 0 1.102u 10u 1.402u 10u 1.404u 0
+ 1.6u 0 1.602u 20u 1.902u 20u 1.904u 0
+ 2.1u 0 2.102u 30u 2.402u 30u 2.404u 0
+ 2.6u 0 2.602u 40u 2.902u 40u 2.904u 0
+ 3.1u 0 3.102u 50u 3.402u 50u 3.404u 0)
Vsipm sipm in 0

* REFERENCES
Iiref 0 iref 20u
Riref iref 0 1meg
Vvref vref_source 0 1.15
Cvref vref_source 0 100n
Rvref vref_source vref 1k

* CODE PINS
* Each pin follows its bit of the code parameter, from a 100 Ohm logic source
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
echo "half = 1"

* PULSE TRAIN
save v(out) i(vsipm)
tran 0.5n 3.6u
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(out) i(vsipm)
.endc

.end
