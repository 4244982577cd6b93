towpath-sipm model fit: core alone, loaded as in the channel, response and noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/model_levels.spice
.include $SIGNOFF_DIR/model_loads.spice

* KLU gives wrong .noise results here, so the sparse solver is kept
.options sparse

* CORE
xcore vdd 0 in out tia_out iref dac_ref fb fb core
Vdd vdd 0 {vdd}

* SIPM AND REFERENCE
Cdet in 0 30p
Isipm 0 sipm dc 0 ac 1
Vsipm sipm in 0
Iiref 0 iref 20u

* TRIM AND DAC REFERENCE
Itrim 0 tia_out {trim_current}
Vdac dac_ref_source 0 {vdd - 0.85}
Rdac dac_ref_source dac_ref 10k

* CHANNEL LOADS
* Wires as in the channel, the DAC's output capacitance at its code, and the comparator's input
* as the series RC that it shows with the clock low
Cwire_in in 0 {wire_in}
Cwire_tia_out tia_out 0 {wire_tia_out}
Cdac tia_out 0 {dac_capacitance}
Cload out 0 1p
Cwire_out out 0 {wire_out}
Rcomparator out comparator_input {comparator_resistance}
Ccomparator comparator_input 0 {comparator_capacitance}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_v = v(out)
print out_v

* RESPONSE
ac dec 20 1k 1g
let h = v(out)/i(vsipm)
wrdata core_response.txt real(h) imag(h)

* OUTPUT NOISE
noise v(out) isipm dec 20 1k 500meg
let onoise_v = onoise_total
print onoise_v
setplot previous
wrdata core_noise.txt onoise_spectrum
.endc

.end
