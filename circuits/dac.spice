* TRIM DAC

* UNIT CELL
.subckt dac_unit vdd vss out ref steer dump
XS cell ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; L 4 for matching, an eighth of the 10.2 uA reference line, 1.29 uA at tt
XON out steer cell vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; switch in triode, small drain at tia_out
XOFF vss dump cell vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; matches XON
.ends dac_unit

* HALF-LSB CELL
.subckt dac_half vdd vss out ref steer dump
XS cell ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.525 l=4 ad=0.44 as=0.44 pd=3.63 ps=3.63 ; half the unit width, 0.68 uA at tt (0.53 LSB)
XON out steer cell vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; as in the unit
XOFF vss dump cell vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; as in the unit
.ends dac_half

* BINARY GROUPS
.subckt dac_2 vdd vss out ref steer dump
x1 vdd vss out ref steer dump dac_unit
x2 vdd vss out ref steer dump dac_unit
.ends dac_2

.subckt dac_4 vdd vss out ref steer dump
x1 vdd vss out ref steer dump dac_2
x2 vdd vss out ref steer dump dac_2
.ends dac_4

.subckt dac_8 vdd vss out ref steer dump
x1 vdd vss out ref steer dump dac_4
x2 vdd vss out ref steer dump dac_4
.ends dac_8

.subckt dac_16 vdd vss out ref steer dump
x1 vdd vss out ref steer dump dac_8
x2 vdd vss out ref steer dump dac_8
.ends dac_16

.subckt dac_32 vdd vss out ref steer dump
x1 vdd vss out ref steer dump dac_16
x2 vdd vss out ref steer dump dac_16
.ends dac_32

* CODE INVERTER
.subckt dac_inverter vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic device
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; minimum logic device
.ends dac_inverter

.subckt dac vdd vss code5 code4 code3 code2 code1 code0 half out ref

* REFERENCE DIODE
XR1 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit, 8 in parallel take the reference line's 10.2 uA
XR2 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit
XR3 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit
XR4 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit
XR5 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit
XR6 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit
XR7 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit
XR8 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.05 l=4 ad=0.88 as=0.88 pd=6.68 ps=6.68 ; unit

* STEERING
xi5 vdd vss code5 steer5 dac_inverter
xi4 vdd vss code4 steer4 dac_inverter
xi3 vdd vss code3 steer3 dac_inverter
xi2 vdd vss code2 steer2 dac_inverter
xi1 vdd vss code1 steer1 dac_inverter
xi0 vdd vss code0 steer0 dac_inverter
xih vdd vss half steerh dac_inverter

* CELLS
x5 vdd vss out ref steer5 code5 dac_32
x4 vdd vss out ref steer4 code4 dac_16
x3 vdd vss out ref steer3 code3 dac_8
x2 vdd vss out ref steer2 code2 dac_4
x1 vdd vss out ref steer1 code1 dac_2
x0 vdd vss out ref steer0 code0 dac_unit
xh vdd vss out ref steerh half dac_half
.ends dac
