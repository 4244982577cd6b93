towpath-sipm supply current with the comparator clocked at 10 MHz
.include $ROOT/circuits/channel.spice

.param idark=0
.param strobe_on=1

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Vref vref_source 0 1.1
Rvref vref_source vref 1k

* SIPM AND LOAD
Cdet in 0 30p
Idark 0 in {idark}
Isipm 0 sipm 0
Vsipm sipm in 0
Cload out 0 1p

xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel
Ccmp cmp 0 5f

* CODE AND STROBE DRIVES
* The reset code, with strobe running as in a search but on every cycle, and the dead band on as while tracking.
V5 code5_source 0 {vdd}
V4 code4_source 0 0
V3 code3_source 0 0
V2 code2_source 0 0
V1 code1_source 0 0
V0 code0_source 0 0
Vhalf half_source 0 0
Vstrobe strobe_source 0 PULSE(0 {vdd*strobe_on} 100n 1n 1n 49n 100n)
Vup up_source 0 {vdd}
Vdown down_source 0 0
R5 code5_source code5 1k
R4 code4_source code4 1k
R3 code3_source code3 1k
R2 code2_source code2 1k
R1 code1_source code1 1k
R0 code0_source code0 1k
Rhalf half_source half 1k
Rstrobe strobe_source strobe 1k
Rup up_source band_up 1k
Rdown down_source band_down 1k

.control
set num_threads=1
save vdd#branch out

* CLOCKED
tran 1n 2.1u
meas tran idd_clocked avg vdd#branch from=1.1u to=2.1u
let idd_ma = -idd_clocked*1e3
echo "idd_ma = $&idd_ma"
set clocked_ma = $&idd_ma

* IDLE
alterparam strobe_on=0
reset
tran 1n 2.1u
meas tran idd_idle avg vdd#branch from=1.1u to=2.1u
let idle_ma = -idd_idle*1e3
let comparator_ua = ($clocked_ma - idle_ma)*1e3
echo "idd_idle_ma = $&idle_ma"
echo "comparator_ua = $&comparator_ua"
.endc
.end
