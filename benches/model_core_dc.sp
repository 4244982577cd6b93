towpath-sipm model fit: core alone, trim current and DC transfers
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* CORE
xcore vdd 0 in out tia_out iref dac_ref fb fb core
Vdd vdd 0 {vdd}

* SIPM AND REFERENCE
Isipm 0 in 0
Iiref 0 iref 20u

* TRIM AND DAC REFERENCE
* The bench stands in for the DAC, as in the core's own bench: a current into tia_out and a
* sink on the DAC reference line.
Itrim 0 tia_out 0
Vdac dac_ref_source 0 {vdd - 0.85}
Rdac dac_ref_source dac_ref 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIM CURRENT
* Out is linear in the trim current, so the sweep's interpolated crossing lands within a millivolt
dc itrim 0 100u 1u
meas dc itrim_a when v(out)=1.1 cross=1
set trim = "$&itrim_a"
alter itrim dc = $trim
op
let itrim_a = $trim
let out_v = v(out)
let tia_out_v = v(tia_out)
let dac_ref_v = v(dac_ref)
let dac_ref_a = i(vdac)
print itrim_a out_v tia_out_v dac_ref_v dac_ref_a

* TRANSFER FROM TIA_OUT
let low = $trim - 4u
let high = $trim + 4u
dc itrim $&low $&high 0.5u
wrdata core_trim_transfer.txt v(out)

* TRANSFER FROM THE INPUT
alter itrim dc = $trim
dc isipm 0 100u 1u
wrdata core_input_transfer.txt v(out)
.endc

.end
