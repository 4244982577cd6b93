towpath-sipm stability and headroom at the calibrated code
.include $ROOT/circuits/channel.spice

.param idark=0
.param code=0
.param half=0
.param vhold=0.8

* CHANNEL
xchannel vdd 0 in out iref vref code5 code4 code3 code2 code1 code0 half strobe cmp channel
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
Cdet in 0 30p
Idark 0 in {idark}
Isipm 0 sipm dc 0 ac 1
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

* LOOP FIXTURE
* A copy of the core wiring with the post-amplifier loop opened by a probe between the divider
* tap and the pair's inverting gate, loaded like the channel (DAC, comparator, 1 pF). The probe
* carries no DC, so the fixture's operating point is the channel's.
xbias_loop vdd 0 iref_loop dac_ref_loop nbias_loop pbias_loop pcasc_loop pweak_loop ntail_loop bias
xtia_loop vdd 0 in_loop tia_loop nbias_loop pbias_loop pcasc_loop pweak_loop tia
xpost_loop vdd 0 tia_loop inn_loop fb_loop out_loop pbias_loop pweak_loop ntail_loop postamp
Vprobe inn_loop fb_loop 0 ac 1
Iprobe 0 inn_loop 0 ac 0
cw_in_loop in_loop 0 100f
cw_tia_out_loop tia_loop 0 30f
cw_out_loop out_loop 0 30f
xdac_loop vdd 0 code5 code4 code3 code2 code1 code0 half tia_loop dac_ref_loop dac
xcomparator_loop vdd 0 out_loop vref strobe compare_loop comparator
Cload_loop out_loop 0 1p
Cdet_loop in_loop 0 30p
Idark_loop 0 in_loop {idark}
Iiref_loop 0 iref_loop 20u
Riref_loop iref_loop 0 1meg

* PAIR FIXTURE
* The TIA alone with its output held at the calibrated level, so the current through the
* holding source is the regulated common-gate transfer without the output pole.
xbias_pair vdd 0 iref_pair dac_ref_pair nbias_pair pbias_pair pcasc_pair pweak_pair ntail_pair bias
xtia_pair vdd 0 in_pair hold_pair nbias_pair pbias_pair pcasc_pair pweak_pair tia
xdac_pair vdd 0 code5 code4 code3 code2 code1 code0 half hold_pair dac_ref_pair dac
Vhold hold_pair 0 {vhold}
cw_in_pair in_pair 0 100f
Cdet_pair in_pair 0 30p
Idark_pair 0 in_pair {idark}
Isipm_pair 0 sipm_pair dc 0 ac 1
Vsipm_pair sipm_pair in_pair 0
Iiref_pair 0 iref_pair 20u
Riref_pair iref_pair 0 1meg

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

* HEADROOM
op
let supply = v(vdd)
let iref_v = v(iref)
let out_v = v(out_loop)
let tia_out_v = v(tia_loop)
let in_v = v(in_loop)
let gate_v = v(xtia_loop.gate)
let return_v = v(xtia_loop.return)
let source_v = v(xpost_loop.source)
let follower_gate_v = v(xpost_loop.right)
let input_drain_v = v(xpost_loop.left)
let vds_i1_margin_mv = 1e3*(v(in_loop) - 0.4)
let vsd_booster_margin_mv = 1e3*(supply - v(xtia_loop.gate) - 0.2)
let vsd_return_margin_mv = 1e3*(supply - v(xtia_loop.return) - 0.2)
let vds_m1_margin_mv = 1e3*(v(tia_loop) - v(in_loop) - 0.13)
let vsd_ip_margin_mv = 1e3*(supply - v(xtia_loop.feed) - 0.3)
let vsd_ip_cascode_margin_mv = 1e3*(v(xtia_loop.feed) - v(tia_loop) - 0.145 - 0.2)
let vds_tail_margin_mv = 1e3*(v(xpost_loop.source) - 0.1)
let vds_pair_margin_mv = 1e3*(v(xpost_loop.right) - v(xpost_loop.source) - 0.1)
let vds_input_pair_margin_mv = 1e3*(v(xpost_loop.left) - v(xpost_loop.source) - 0.1)
let vsd_fold_margin_mv = 1e3*(supply - v(xpost_loop.right) - 0.2)
let vsd_follower_source_margin_mv = 1e3*(supply - v(out_loop) - 0.21 - 0.2)
let r2_offset_mv = 1e3*(v(xtia_loop.return) - v(xtia_loop.gate))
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
let return_ratio = abs(v(xtia_pair.return))/abs(v(xtia_pair.gate) - v(xtia_pair.return))
meas ac return_ratio_max max return_ratio from=1k to=200meg
let booster_gain = abs(v(xtia_pair.gate)/v(in_pair))
meas ac return_ratio_1khz find return_ratio at=1k
meas ac booster_1khz find booster_gain at=1k
meas ac booster_1mhz find booster_gain at=1meg
let booster_dc_over_band = booster_1khz/booster_1mhz
print return_ratio_1khz return_ratio_max booster_1khz booster_1mhz booster_dc_over_band
.endc

.end
