* POST-AMPLIFIER
.subckt postamp vdd vss inp inn fb out pbias pweak ntail

* INPUT PAIR
XM1 left inp source vss sky130_fd_pr__nfet_01v8_lvt w=81.27 l=0.35 ad=23.57 as=23.57 pd=163.12 ps=163.12 ; gm/ID 21 at L 0.35, 58 uA, short for a small load on tia_out
XM2 right inn source vss sky130_fd_pr__nfet_01v8_lvt w=81.27 l=0.35 ad=23.57 as=23.57 pd=163.12 ps=163.12 ; gm/ID 20 at L 0.35, 74 uA
XTAIL source ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=355.6 l=2 ad=103.12 as=103.12 pd=711.78 ps=711.78 ; gm/ID 15 at L 2, 132 uA, sets the loop crossover near 45 MHz at tt, long for common-mode rejection

* FOLDED LOADS
XPL left pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98.35 l=2 ad=28.52 as=28.52 pd=197.28 ps=197.28 ; gm/ID 6.9 at L 2, 107 uA, 15 finger pairs against XPR's 11, holds the input-side drain near 0.95 V so the pair keeps its Vds at a 50 uA pulse
XPR right pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72.12 l=2 ad=20.91 as=20.91 pd=144.82 ps=144.82 ; gm/ID 6.9 at L 2, 79 uA
XRDL left vss vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; 20.0 kOhm keeps the input-side drain quiet
* RDR is six units of the RDL bar in series, so the two loads interleave in layout.
XRDR1 right r1 vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; 20 kOhm unit, with the five below 120 kOhm sets the open-loop gain
XRDR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; unit
XRDR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; unit
XRDR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; unit
XRDR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; unit
XRDR6 r5 vss vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; unit
XCC right vss sky130_fd_pr__cap_mim_m3_1 w=18.53 l=18.53 ; 0.70 pF dominant pole, set on the extracted core to balance the rise at ss_hot_low against the noise at ff_hot_high
* The input-side drain is held down at high frequency, because its gain multiplies the
* gate-drain capacitance that tia_out sees.
XCL left vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF

* OUTPUT FOLLOWER
* The follower is long enough to keep a Vsg near 0.25 V at ff, 1.62 V and 125 C, so XPR keeps its Vsd
* during a pulse. At L 0.35 its Vsg fell to 40 mV there and a 20 uA pulse lost 14 % of its step.
XMF vss right out out sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 ad=24.36 as=24.36 pd=168.58 ps=168.58 ; gm/ID 11 at L 0.5, 88 uA, own n-well
XIF out pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 ad=24.36 as=24.36 pd=168.58 ps=168.58 ; pweak density, 120 uA

* FEEDBACK
* Rf and Rg are 11 and 25 units of one 997 Ohm bar, G = 36/25 = 1.44, so the trimmed tia_out sits at 0.76 V with vref at 1.1 V.
XRF1 out f1 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF2 f1 f2 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF3 f2 f3 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF4 f3 f4 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF5 f4 f5 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF6 f5 f6 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF7 f6 f7 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF8 f7 f8 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF9 f8 f9 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF10 f9 f10 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRF11 f10 fb vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG1 fb g1 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG2 g1 g2 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG3 g2 g3 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG4 g3 g4 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG5 g4 g5 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG6 g5 g6 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG7 g6 g7 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG8 g7 g8 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG9 g8 g9 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG10 g9 g10 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG11 g10 g11 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG12 g11 g12 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG13 g12 g13 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG14 g13 g14 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG15 g14 g15 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG16 g15 g16 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG17 g16 g17 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG18 g17 g18 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG19 g18 g19 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG20 g19 g20 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG21 g20 g21 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG22 g21 g22 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG23 g22 g23 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG24 g23 g24 vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
XRG25 g24 vss vss sky130_fd_pr__res_high_po_0p69 l=1 ; unit
.ends postamp
