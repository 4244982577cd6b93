towpath-sipm stability and headroom at the calibrated code
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0
.param vhold=0.8
.param tap_load=1e-18

* CHANNEL
* The closed channel finds the calibrated code, as in the other benches
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel
Vdd vdd 0 {vdd}
Cload out 0 1p
Isipm 0 sipm dc 0 ac 1

* LOOP FIXTURE
* The post-amplifier loop opened by a probe between the divider tap and the pair's inverting gate,
* loaded like the channel. The probe carries no DC, so the operating point is the channel's.
* tap_load adds routing capacitance on the tap for the margin run.
xcore_loop vdd 0 in_loop out_loop tia_loop iref_loop dac_ref_loop inn_loop fb_loop core
xrest_loop vdd 0 in_loop out_loop tia_loop dac_ref_loop vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp_loop channel_rest
Vprobe inn_loop fb_loop 0 ac 1
Iprobe 0 inn_loop 0 ac 0
Ctap fb_loop 0 {tap_load}
Cload_loop out_loop 0 1p
Cdet_loop in_loop 0 30p
Idark_loop 0 in_loop {idark}
Iiref_loop 0 iref_loop 20u

* PAIR FIXTURE
* The channel with tia_out held at the calibrated level, so the current through the holding
* source is the regulated common-gate transfer without the output pole.
xcore_pair vdd 0 in_pair out_pair hold_pair iref_pair dac_ref_pair fb_pair fb_pair core
xrest_pair vdd 0 in_pair out_pair hold_pair dac_ref_pair vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp_pair channel_rest
Vhold hold_pair 0 {vhold}
Cload_pair out_pair 0 1p
Cdet_pair in_pair 0 30p
Idark_pair 0 in_pair {idark}
Isipm_pair 0 sipm_pair dc 0 ac 1
Vsipm_pair sipm_pair in_pair 0
Iiref_pair 0 iref_pair 20u

.control
set num_threads=1

.include $ROOT/benches/trim.control

* HEADROOM
op
let supply = v(vdd)
let iref_v = v(iref)
let out_v = v(out_loop)
let tia_out_v = v(tia_loop)
let in_v = v(in_loop)
let gate_v = v(xcore_loop.xblocks.xtia.gate)
let return_v = v(xcore_loop.xblocks.xtia.return)
let source_v = v(xcore_loop.xblocks.xpost.source)
let follower_gate_v = v(xcore_loop.xblocks.xpost.right)
let input_drain_v = v(xcore_loop.xblocks.xpost.left)
let vds_i1_margin_mv = 1e3*(v(in_loop) - 0.4)
let vsd_booster_margin_mv = 1e3*(supply - v(xcore_loop.xblocks.xtia.gate) - 0.2)
let vsd_return_margin_mv = 1e3*(supply - v(xcore_loop.xblocks.xtia.return) - 0.2)
let vds_m1_margin_mv = 1e3*(v(tia_loop) - v(in_loop) - 0.13)
let vsd_ip_margin_mv = 1e3*(supply - v(xcore_loop.xblocks.xtia.feed) - 0.3)
let vsd_ip_cascode_margin_mv = 1e3*(v(xcore_loop.xblocks.xtia.feed) - v(tia_loop) - 0.145 - 0.2)
let vds_tail_margin_mv = 1e3*(v(xcore_loop.xblocks.xpost.source) - 0.1)
let vds_pair_margin_mv = 1e3*(v(xcore_loop.xblocks.xpost.right) - v(xcore_loop.xblocks.xpost.source) - 0.1)
let vds_input_pair_margin_mv = 1e3*(v(xcore_loop.xblocks.xpost.left) - v(xcore_loop.xblocks.xpost.source) - 0.1)
let vsd_fold_margin_mv = 1e3*(supply - v(xcore_loop.xblocks.xpost.right) - 0.2)
let vsd_follower_source_margin_mv = 1e3*(supply - v(out_loop) - 0.21 - 0.2)
let r2_offset_mv = 1e3*(v(xcore_loop.xblocks.xtia.return) - v(xcore_loop.xblocks.xtia.gate))
print iref_v out_v tia_out_v in_v gate_v return_v source_v follower_gate_v input_drain_v
print vds_i1_margin_mv vsd_booster_margin_mv vsd_return_margin_mv vds_m1_margin_mv
print vsd_ip_margin_mv vsd_ip_cascode_margin_mv vds_tail_margin_mv vds_pair_margin_mv
print vds_input_pair_margin_mv vsd_fold_margin_mv vsd_follower_source_margin_mv r2_offset_mv
let hold = v(tia_loop)
set hold = "$&hold"

* POST-AMPLIFIER LOOP GAIN
* Tian's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv from the voltage probe and
* Ti from the current split at the probe node.
ac dec 20 1k 2g
let tv = -v(fb_loop)/v(inn_loop)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 2g
let ti = i(vprobe)/(1 - i(vprobe))
let tv = {$voltage_plot}.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac postamp_t0_db find loop_db at=1k
meas ac postamp_fc when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let postamp_fc_mhz = postamp_fc/1e6
let postamp_pm_deg = 180 + crossover_phase
print postamp_fc_mhz postamp_pm_deg
alter vprobe acmag=0
alter iprobe acmag=0

* PAIR DAMPING
* Least-squares fit of H (1 + a s + b s^2) = 1 + c s on the real part, which holds no c,
* from 1 MHz to 100 MHz.
alterparam vhold = $hold
reset
ac dec 20 1meg 100meg
let h = i(vhold)
let w = 2*pi*frequency
let a1 = -imag(h)*w
let a2 = -real(h)*w*w
let y = 1 - real(h)
let n = length(h)
let s11 = n*mean(a1*a1)
let s12 = n*mean(a1*a2)
let s22 = n*mean(a2*a2)
let r1 = n*mean(a1*y)
let r2 = n*mean(a2*y)
let det = s11*s22 - s12*s12
let coeff_a = (r1*s22 - r2*s12)/det
let coeff_b = (s11*r2 - s12*r1)/det
let zeta = real(coeff_a/(2*sqrt(coeff_b)))
let pair_mhz = real(1/(2*pi*sqrt(coeff_b)))/1e6
wrdata pair.txt h
print pair_mhz zeta

* R2 RETURN
* The return must stay well below R2 from DC to above the pair, or the booster gain rises
* below the decoupling corner and the pair gains a slow doublet.
ac dec 10 1k 1g
let return_ratio = abs(v(xcore_pair.xblocks.xtia.return))/abs(v(xcore_pair.xblocks.xtia.gate) - v(xcore_pair.xblocks.xtia.return))
meas ac return_ratio_max max return_ratio from=1k to=200meg
let booster_gain = abs(v(xcore_pair.xblocks.xtia.gate)/v(in_pair))
meas ac return_ratio_1khz find return_ratio at=1k
meas ac booster_1khz find booster_gain at=1k
meas ac booster_1mhz find booster_gain at=1meg
let booster_dc_over_band = booster_1khz/booster_1mhz
print return_ratio_1khz return_ratio_max booster_1khz booster_1mhz booster_dc_over_band
.endc

.end
