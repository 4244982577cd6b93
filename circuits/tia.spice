* REGULATED COMMON-GATE TIA
.subckt tia vdd vss in tia_out nbias pbias pcasc pweak

* INPUT PAIR
XM1 tia_out gate in vss sky130_fd_pr__nfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; gm/ID 13.6 at L 1, 133 uA, sets tin
XM2 gate in vss vss sky130_fd_pr__nfet_01v8_lvt w=333.2 l=0.5 ad=96.63 as=96.63 pd=666.98 ps=666.98 ; gm/ID 19 at L 0.5, 390 uA booster, wide and well fed because its noise leads at ff_hot_high

* SOURCES AND LOAD
XI1 in nbias sink vss sky130_fd_pr__nfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; gm/ID 10 at L 4, 133 uA, nbias density, low gm for noise
XRI1 sink vss vss sky130_fd_pr__res_high_po_5p73 l=17.6 ; 1.07 kOhm, 150 mV, wide for matching
XIP feed pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=371.8 l=4 ad=107.82 as=107.82 pd=744.18 ps=744.18 ; gm/ID 6.7 at L 4, 187 uA, low gm for noise, long for matching, centres the trim codes
XIPC tia_out pcasc feed feed sky130_fd_pr__pfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.58 ps=220.58 ; gm/ID 9.7 at L 0.5, 187 uA cascode in its own n-well, wide so that Ip keeps 80 mV at the 20 uA peak at ss_hot_low
XIB gate pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=279.9 l=0.5 ad=81.17 as=81.17 pd=560.38 ps=560.38 ; gm/ID 10 at L 0.5, 390 uA, about 0.2 V of Vsd margin at ss_cold_low
XRL tia_out vss vss sky130_fd_pr__res_high_po_0p69 l=15.87 ; 8.0 kOhm sets the transimpedance with margin at ss_cold_low

* BOOSTER LOAD
XR2 gate return vss sky130_fd_pr__res_high_po_1p41 l=2.1 ; 761 Ohm, with the return buffer sets A0 = gm2 R2
XC2 gate vss sky130_fd_pr__cap_mim_m3_1 w=40.19 l=40.19 ; 3.3 pF with the gate load sets t2

* GATE-LEVEL REPLICA
XRT replica pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.5 ad=3.04 as=3.04 pd=21.58 ps=21.58 ; pweak density, 15 uA
XM1R replica replica stack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M1 density at 10 uA
XM2R stack stack vss vss sky130_fd_pr__nfet_01v8_lvt w=8.33 l=0.5 ad=2.42 as=2.42 pd=17.24 ps=17.24 ; M2 density at 10 uA
XMD shift shift replica replica sky130_fd_pr__pfet_01v8_lvt w=4.84 l=0.35 ad=1.4 as=1.4 pd=10.26 ps=10.26 ; gm/ID 12 at L 0.35, 5 uA, matches XMF
XIK shift nbias shift_source vss sky130_fd_pr__nfet_01v8 w=4.32 l=4 ad=1.25 as=1.25 pd=9.22 ps=9.22 ; nbias density, 5 uA
XRIK shift_source vss vss sky130_fd_pr__res_high_po_0p35 l=29.2 ; 30 kOhm, 150 mV
XRF shift filtered vss sky130_fd_pr__res_high_po_0p35 l=29.2 ; 30 kOhm filters the replica noise
XCF filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.9 pF, 57 ns for start-up

* RETURN BUFFER
* A flipped follower holds the R2 return well below R2 from DC upward, because a plain
* decoupled replica adds its own 2 kOhm or more to R2 below the decoupling corner.
XMF drive filtered return return sky130_fd_pr__pfet_01v8_lvt w=58 l=0.35 ad=16.82 as=16.82 pd=116.58 ps=116.58 ; gm/ID 12 at L 0.35, 60 uA, short for a pole near 90 MHz
XIF drive drive_bias drive_source vss sky130_fd_pr__nfet_01v8 w=51.4 l=4 ad=14.91 as=14.91 pd=103.38 ps=103.38 ; gm/ID 10 at L 4, 57 uA
XRIF drive_source vss vss sky130_fd_pr__res_high_po_0p69 l=4.19 ; 2.5 kOhm, 150 mV
XMS return drive vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 15 at L 0.35, 40 uA shunt
XIU return pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58 ; pweak density, 100 uA

* RETURN BUFFER BIAS
* The return buffer collapses during an overload and XIF's gate charge swings with its drain, so
* XIF takes its gate from a diode of its own, fed from pweak, rather than from nbias.
XFP drive_bias pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 ad=0.84 as=0.84 pd=6.38 ps=6.38 ; 5.7 uA, narrower than pweak density because its drain sits 0.35 V lower
XFD drive_bias drive_bias diode_source vss sky130_fd_pr__nfet_01v8 w=5.14 l=4 ad=1.49 as=1.49 pd=10.86 ps=10.86 ; XIF density
XRFD diode_source vss vss sky130_fd_pr__res_high_po_0p35 l=24.16 ; 25 kOhm, ten times XRIF

* OVERLOAD CLAMP
* Once the input passes I1, M1 cuts off and the booster drives gate towards ground, A0 times faster
* than in rises. XOC then sinks the excess at in. At the baseline its gate sits about 0.7 V above its
* source, so it leaks nothing measurable at the 50 uA pulse.
XOC vss gate in in sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 ; 0.6 V of Vsg sinks 730 uA at tt, short for speed
.ends tia
