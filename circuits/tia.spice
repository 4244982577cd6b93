* REGULATED COMMON-GATE TIA
.subckt tia vdd vss in tia_out nbias pbias pcasc pweak

* INPUT PAIR
XM1 tia_out gate in vss sky130_fd_pr__nfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; gm/ID 13 at L 1, 140 uA, sets tin
XM2 gate in vss vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58 ; gm/ID 19 at L 0.5, 300 uA booster, wide for noise

* SOURCES AND LOAD
XI1 in nbias sink vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; gm/ID 7 at L 4, 140 uA, low gm for noise
XRI1 sink vss vss sky130_fd_pr__res_high_po_5p73 l=17.6 ; 1.07 kOhm, 150 mV, wide for matching
XIP feed pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=408.3 l=4 ad=118.41 as=118.41 pd=817.18 ps=817.18 ; gm/ID 6.5 at L 4, 215 uA, low gm for noise, long for matching, centres the trim codes
XIPC tia_out pcasc feed feed sky130_fd_pr__pfet_01v8_lvt w=57 l=0.5 ad=16.53 as=16.53 pd=114.58 ps=114.58 ; gm/ID 7 at L 0.5, 215 uA cascode in its own n-well, small drain at tia_out
XIB gate pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 ad=60.9 as=60.9 pd=420.58 ps=420.58 ; gm/ID 10 at L 0.5, 300 uA, about 0.3 V of Vsd at ss_cold
XRL tia_out vss vss sky130_fd_pr__res_high_po_0p69 l=15.87 ; 8 kOhm sets the transimpedance with margin at ff_cold

* BOOSTER LOAD
XR2 gate return vss sky130_fd_pr__res_high_po_1p41 l=2.53 ; 860 Ohm, with the return buffer sets A0 = gm2 R2
XC2 gate vss sky130_fd_pr__cap_mim_m3_1 w=34.8 l=34.8 ; 2.5 pF with the gate load sets t2
cw_gate gate vss 20f

* GATE-LEVEL REPLICA
XRT replica pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.5 ad=3.05 as=3.05 pd=21.58 ps=21.58 ; pweak density, 15 uA
XM1R replica replica stack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M1 density at 10 uA
XM2R stack stack vss vss sky130_fd_pr__nfet_01v8_lvt w=8.33 l=0.5 ad=2.42 as=2.42 pd=17.24 ps=17.24 ; M2 density at 10 uA
XMD shift shift replica replica sky130_fd_pr__pfet_01v8_lvt w=4.84 l=0.35 ad=1.4 as=1.4 pd=10.26 ps=10.26 ; gm/ID 12 at L 0.35, 5 uA, matches XMF
XIK shift nbias shift_source vss sky130_fd_pr__nfet_01v8 w=2.16 l=4 ad=0.63 as=0.63 pd=4.9 ps=4.9 ; nbias density, 5 uA
XRIK shift_source vss vss sky130_fd_pr__res_high_po_0p35 l=29.2 ; 30 kOhm, 150 mV
XRF shift filtered vss sky130_fd_pr__res_high_po_0p35 l=29.2 ; 30 kOhm filters the replica noise
XCF filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.9 pF, 57 ns for start-up

* RETURN BUFFER
* A flipped follower holds the R2 return well below R2 from DC upward, because a plain
* decoupled replica adds its own 2 kOhm or more to R2 below the decoupling corner.
XMF drive filtered return return sky130_fd_pr__pfet_01v8_lvt w=58 l=0.35 ad=16.82 as=16.82 pd=116.58 ps=116.58 ; gm/ID 12 at L 0.35, 60 uA, short for a pole near 90 MHz
XIF drive nbias drive_source vss sky130_fd_pr__nfet_01v8 w=25.7 l=4 ad=7.45 as=7.45 pd=51.98 ps=51.98 ; nbias density, 60 uA
XRIF drive_source vss vss sky130_fd_pr__res_high_po_0p69 l=4.19 ; 2.5 kOhm, 150 mV
XMS return drive vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 15 at L 0.35, 40 uA shunt
XIU return pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58 ; pweak density, 100 uA
.ends tia
