towpath-sipm core alone: transimpedance at 1 MHz with the trim current from the bench
.param idark=0
.param itrim=40u

* CORE
xcore vdd 0 in out tia_out iref dac_ref fb fb core
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM AND REFERENCE
Cdet in 0 30p
Idark 0 in {idark}
Isipm 0 sipm dc 0 ac 1
Vsipm sipm in 0
Iiref 0 iref 20u

* TRIM AND DAC REFERENCE
* The bench stands in for the DAC: a current into tia_out, searched until out sits at the
* 1.1 V reference, and a 10 uA sink on the DAC reference line.
Itrim 0 tia_out {itrim}
Vdac dac_ref_source 0 {vdd - 0.85}
Rdac dac_ref_source dac_ref 10k

.control
set num_threads=1

* TRIM CURRENT
* Bisection over 0 to 100 uA, the DAC's range with margin
set low = 0
set high = 100e-6
repeat 20
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam itrim = $middle
  reset
  op
  if v(out) < 1.1
    set low = $middle
  else
    set high = $middle
  end
end
let itrim_ua = 1e6*$middle
let out_v = v(out)
print itrim_ua out_v

* TRANSIMPEDANCE
ac lin 1 1meg 1meg
let tz_1mhz_dbohm = db(v(out)/i(vsipm))
print tz_1mhz_dbohm
.endc

.end
