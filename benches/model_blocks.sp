towpath-sipm model fit: dac and comparator alone at the trimmed levels
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/model_levels.spice

* DAC
* The output is held at the trimmed tia_out level and the reference line sinks what the core's
* mirror sinks there. The code pins are driven straight from sources, as the kit buffers do.
xdac vdd 0 code5 code4 code3 code2 code1 code0 half dac_out dac_ref dac
Vdd vdd 0 {vdd}
Vhold dac_out 0 dc {tia_out_level} ac 1
Iref dac_ref 0 {dac_ref_current}
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vhalf half 0 0

* COMPARATOR
* Input at the reference with the clock low and the dead band off, as it sits between decisions
xcomparator vdd 0 cmp_inp cmp_inn 0 0 0 dac_ref cmp_q comparator
Vinp cmp_inp 0 dc 1.1 ac 1
Vinn cmp_inn 0 1.1

.control
set num_threads=1
op
let supply_v = v(vdd)
set supply = "$&supply_v"

* COMPARATOR INPUT
ac lin 1 1meg 1meg
let comparator_g = real(-i(vinp))
let comparator_b = imag(-i(vinp))
print comparator_g comparator_b

* DAC CURRENT AND ADMITTANCE BY CODE
foreach code 0 1 2 4 8 16 31 32 63
  foreach bit 5 4 3 2 1 0
    let level = $supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  op
  let dac_current = i(vhold)
  echo "dac_current_$code = $&dac_current"
  ac lin 1 1meg 1meg
  let admittance = -i(vhold)
  let dac_g = real(admittance)
  let dac_b = imag(admittance)
  echo "dac_g_$code = $&dac_g"
  echo "dac_b_$code = $&dac_b"
end

* HALF CELL
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = 0
end
alter vhalf dc = $supply
op
let dac_current_half = i(vhold)
print dac_current_half
.endc

.end
