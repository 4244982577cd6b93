* SIPM
Cdet in 0 30p
Idark 0 in {idark}
Vsipm sipm in 0

* REFERENCES
Iiref 0 iref 20u
Vvref vref_source 0 1.1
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
Vband band_source 0 0
Rband_up band_source band_up 100
Rband_down band_source band_down 100
