* RECEIVE CHANNEL
.include core.spice
.include dac.spice
.include comparator.spice

* CHANNEL AROUND THE CORE
* Everything but the core, so that a bench can place the core itself at its top level, open its
* post-amplifier loop between inn and fb or hold tia_out, and still probe it once extracted.
.subckt channel_rest vdd vss in out tia_out dac_ref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp

* ANALOG BLOCKS
xdac vdd vss code5_buf code4_buf code3_buf code2_buf code1_buf code0_buf half_buf tia_out dac_ref dac
xcomparator vdd vss out vref strobe_buf band_up_buf band_down_buf dac_ref decision comparator

* LOGIC BUFFERS
xbuf5 code5 vss vss vdd vdd code5_buf sky130_fd_sc_hd__buf_2
xbuf4 code4 vss vss vdd vdd code4_buf sky130_fd_sc_hd__buf_2
xbuf3 code3 vss vss vdd vdd code3_buf sky130_fd_sc_hd__buf_2
xbuf2 code2 vss vss vdd vdd code2_buf sky130_fd_sc_hd__buf_2
xbuf1 code1 vss vss vdd vdd code1_buf sky130_fd_sc_hd__buf_2
xbuf0 code0 vss vss vdd vdd code0_buf sky130_fd_sc_hd__buf_2
xbufhalf half vss vss vdd vdd half_buf sky130_fd_sc_hd__buf_2
xbufstrobe strobe vss vss vdd vdd strobe_buf sky130_fd_sc_hd__buf_2
xbufup band_up vss vss vdd vdd band_up_buf sky130_fd_sc_hd__buf_2
xbufdown band_down vss vss vdd vdd band_down_buf sky130_fd_sc_hd__buf_2
xbufcmp decision vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* WIRE LOADS
* The core is drawn and extracted, so only the nets that leave it carry estimates here.
cw_in in vss 100f
cw_tia_out tia_out vss 30f
cw_out out vss 30f
cw_dac_ref dac_ref vss 10f
* The MSB line runs past 32 switch pairs, the others scale down with their groups.
cw_code5_buf code5_buf vss 20f
cw_code4_buf code4_buf vss 12f
cw_code3_buf code3_buf vss 8f
cw_code2_buf code2_buf vss 5f
cw_code1_buf code1_buf vss 4f
cw_code0_buf code0_buf vss 3f
cw_half_buf half_buf vss 3f
cw_strobe_buf strobe_buf vss 5f
cw_band_up_buf band_up_buf vss 3f
cw_band_down_buf band_down_buf vss 3f
cw_vref vref vss 10f
cw_decision decision vss 2f
.ends channel_rest

* CLOSED CHANNEL
.subckt channel vdd vss in out iref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp
xcore vdd vss in out tia_out iref dac_ref fb fb core
xrest vdd vss in out tia_out dac_ref vref code5 code4 code3 code2 code1 code0 half strobe band_up band_down cmp channel_rest
.ends channel
