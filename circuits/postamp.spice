* POST-AMPLIFIER
.subckt postamp vdd vss inp inn fb out pbias pweak ntail

* INPUT PAIR
XM1 left inp source vss sky130_fd_pr__nfet_01v8_lvt w=77.4 l=0.35 ad=22.45 as=22.45 pd=155.38 ps=155.38 ; gm/ID 20 at L 0.35, 100 uA, short for a small load on tia_out
XM2 right inn source vss sky130_fd_pr__nfet_01v8_lvt w=77.4 l=0.35 ad=22.45 as=22.45 pd=155.38 ps=155.38 ; gm/ID 20 at L 0.35, 100 uA
XTAIL source ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=254 l=2 ad=73.66 as=73.66 pd=508.58 ps=508.58 ; gm/ID 15 at L 2, 200 uA, long for common-mode rejection

* FOLDED LOADS
XPL left pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=117.3 l=2 ad=34.02 as=34.02 pd=235.18 ps=235.18 ; gm/ID 6.5 at L 2, 130 uA
XPR right pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=99.2 l=2 ad=28.77 as=28.77 pd=199.58 ps=199.58 ; gm/ID 6.5 at L 2, 110 uA
XRDL left vss vss sky130_fd_pr__res_high_po_0p35 l=19.13 ; 20 kOhm keeps the input-side drain quiet, about 0.8 V
XRDR right vss vss sky130_fd_pr__res_high_po_0p35 l=119.6 ; 120 kOhm sets the open-loop gain
XCC right vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF dominant pole, crossover near 65 MHz at tt
* The input-side drain is held down at high frequency, because its gain multiplies the
* gate-drain capacitance that tia_out sees.
XCL left vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF

* OUTPUT FOLLOWER
* The follower is long enough to keep a Vsg near 0.25 V at ff, 1.62 V and 125 C, so XPR keeps its Vsd
* during a pulse. At L 0.35 its Vsg fell to 40 mV there and a 20 uA pulse lost 14 % of its step.
XMF vss right out out sky130_fd_pr__pfet_01v8_lvt w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58 ; gm/ID 10 at L 0.5, 150 uA, own n-well
XIF out pweak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58 ; pweak density, 150 uA

* FEEDBACK
* Rf and Rg are 11 and 25 units of one 1 kOhm resistor, G = 36/25 = 1.44, so the trimmed tia_out sits at 0.8 V.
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
