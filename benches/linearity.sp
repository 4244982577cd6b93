towpath-sipm linearity, pulse train at the calibrated code
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice

.param idark=0
.param code=0
.param half=0
.param ipeak=0

* CHANNEL
* The core's blocks as schematic, because the headroom margins below probe its devices
xblocks vdd 0 in out tia_out iref dac_ref fb fb core_blocks
xrest vdd 0 in out tia_out dac_ref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel_rest
Vdd vdd 0 {vdd}
Cload out 0 1p

* SIPM
* The 1 uA pulse sets the small-signal transimpedance that the larger pulses are held against
Isipm 0 sipm PWL(0 0
+ 100n 0 102n 1u 402n 1u 404n 0
+ 600n 0 602n 5u 902n 5u 904n 0
+ 1.1u 0 1.102u 10u 1.402u 10u 1.404u 0
+ 1.6u 0 1.602u 20u 1.902u 20u 1.904u 0
+ 2.1u 0 2.102u 30u 2.402u 30u 2.404u 0
+ 2.6u 0 2.602u 40u 2.902u 40u 2.904u 0
+ 3.1u 0 3.102u 50u 3.402u 50u 3.404u 0)
Ipeak 0 in {ipeak}

.control
set num_threads=1

.include $ROOT/benches/trim.control

* PULSE TRAIN
save v(out) i(vsipm)
tran 0.5n 3.6u
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(out) i(vsipm)

* HEADROOM AT THE 20 UA PEAK
* Each margin is the device's own |vds| - |vdsat|, with the peak current held at the input
alterparam ipeak = 20u
reset
op
let margin_m1_mv = 1e3*(abs(@m.xblocks.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_m2_mv = 1e3*(abs(@m.xblocks.xtia.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_i1_mv = 1e3*(abs(@m.xblocks.xtia.xi1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xblocks.xtia.xi1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ip_mv = 1e3*(abs(@m.xblocks.xtia.xip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xip.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_ip_cascode_mv = 1e3*(abs(@m.xblocks.xtia.xipc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xipc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_booster_source_mv = 1e3*(abs(@m.xblocks.xtia.xib.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xib.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_return_follower_mv = 1e3*(abs(@m.xblocks.xtia.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_return_shunt_mv = 1e3*(abs(@m.xblocks.xtia.xms.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_return_source_mv = 1e3*(abs(@m.xblocks.xtia.xiu.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xtia.xiu.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_pair_input_mv = 1e3*(abs(@m.xblocks.xpost.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xblocks.xpost.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_pair_feedback_mv = 1e3*(abs(@m.xblocks.xpost.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xblocks.xpost.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_tail_mv = 1e3*(abs(@m.xblocks.xpost.xtail.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xblocks.xpost.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_fold_input_mv = 1e3*(abs(@m.xblocks.xpost.xpl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xpost.xpl.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_fold_output_mv = 1e3*(abs(@m.xblocks.xpost.xpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xpost.xpr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_follower_mv = 1e3*(abs(@m.xblocks.xpost.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xpost.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_follower_source_mv = 1e3*(abs(@m.xblocks.xpost.xif.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xblocks.xpost.xif.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print margin_m1_mv margin_m2_mv margin_i1_mv margin_ip_mv margin_ip_cascode_mv margin_booster_source_mv
print margin_return_follower_mv margin_return_shunt_mv margin_return_source_mv margin_pair_input_mv margin_pair_feedback_mv margin_tail_mv
print margin_fold_input_mv margin_fold_output_mv margin_follower_mv margin_follower_source_mv
.endc

.end
