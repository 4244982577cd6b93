* STRONGARM COMPARATOR

* DEAD BAND
* Switched currents from the DAC's reference line move the out-side filter node, so the comparator
* decides against vref + delta while up is high and vref - delta while down is high. delta is the
* current times the filter resistor, and the DAC step is a cell current times G RL, so the ratio
* of the two holds over iref and the resistor corner. The current leaves through out, never through vref.
.subckt dead_band vdd vss node up down ref
xiu vdd vss up up_n comparator_inverter
xid vdd vss down down_n comparator_inverter

* RAISE
XSS source ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; DAC cell length, 0.65 of a unit, 0.84 uA at tt
XSON node down_n source vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; switch in triode, as in the DAC
XSOFF vss down source vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; matches XSON

* LOWER
XMC mirror ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=4 ad=0.51 as=0.51 pd=4.08 ps=4.08 ; 0.74 uA at tt, so that both sides of the band read alike in the tracking bench
XMD mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=4 ad=0.51 as=0.51 pd=4.08 ps=4.08 ; gm/ID 15 at L 4 and 0.74 uA
XKS sink mirror vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=4 ad=0.51 as=0.51 pd=4.08 ps=4.08 ; matches XMD
XKON node up sink vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; lvt, so it still passes the sink at 1.62 V
XKOFF vdd up_n sink vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; matches XKON
.ends dead_band

.subckt comparator_inverter vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic device
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58 ; minimum logic device
.ends comparator_inverter

.subckt comparator vdd vss inp inn clk up down ref q

* KICKBACK FILTER
* Both inputs see the same local RC, so the common-mode charge that the pair takes at each clock edge
* stays common-mode. Without it the charge divides by the unequal source impedances of out and vref,
* and the decision at 1 mV follows the kick instead of the input. A longer RC or a second section
* lowers the kick at out further, but leaves more of the reset kick on the vref side at the next
* decision, where it acts as an offset that follows the previous decision.
XRP inp ip vss sky130_fd_pr__res_high_po_0p35 l=5.102 ; 6.04 kOhm, 12 ns with XCP
XRN inn in vss sky130_fd_pr__res_high_po_0p35 l=5.102 ; matches XRP
XCP ip vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF holds the kick near 40 mV
XCN in vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; matches XCP
xband vdd vss ip up down ref dead_band

* INPUT PAIR AND TAIL
XTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 35 uA at tt, a quarter of a W 1 L 1 tail, so the kick at out rises slower
XINP xa ip tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 um2, gm/ID 10 at L 2, 0.75 mV sigma
XINN xb in tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches XINP

* REGENERATIVE LATCH
XNA outa outb xa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2, gm/ID 6 at L 1, offset under the pair's
XNB outb outa xb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XNA
XPA outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2, acts late so its offset is divided by the full gain
XPB outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XPA

* RESET
* The pair releases its channel charge into the filter when the reset lifts xa and xb. Long reset devices
* spread that over tens of nanoseconds, and still reset outa and outb within 55 ns at ss_cold_low.
XRA outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 4 uA at tt, 2 uA at ss_cold
XRB outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches XRA
XRXA xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clears xa so no decision is remembered
XRXB xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches XRXA

* OUTPUT INVERTERS
* The latch outputs fall together before they part, and a set-reset latch loaded directly on them held its
* last state for inputs of about 1 mV. Equal inverters keep both loads the same in every state.
XIAP sa outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic device
XIAN sa outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic device
XIBP sb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches XIAP
XIBN sb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches XIAN

* SET-RESET LATCH
XQP1 nq sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic device
XQP2 q qb nq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic device
XQN1 q sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic device
XQN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic device
XBP1 nqb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic device
XBP2 qb q nqb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic device
XBN1 qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic device
XBN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic device

* WIRE LOADS
cw_xa xa vss 2f
cw_xb xb vss 2f
cw_outa outa vss 3f
cw_outb outb vss 3f
cw_q q vss 2f
.ends comparator
