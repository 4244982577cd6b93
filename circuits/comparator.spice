* STRONGARM COMPARATOR

.subckt comparator vdd vss inp inn clk q

* KICKBACK FILTER
* Both inputs see the same local RC, so the common-mode charge that the pair takes at each clock edge stays
* common-mode. Without it the charge divides by the unequal source impedances of out and vref, and the
* decision at 1 mV follows the kick instead of the input.
XRP inp ip vss sky130_fd_pr__res_high_po_0p35 l=4.1 ; 5.04 kOhm, 11 ns with CP
XRN inn in vss sky130_fd_pr__res_high_po_0p35 l=4.1 ; matches XRP
XCP ip vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF holds the kick near 40 mV
XCN in vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; matches XCP

* INPUT PAIR AND TAIL
XTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; limits the tail so the pair integrates at gm/ID near 10
XINP xa ip tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 um2, gm/ID 10 at L 2, 0.75 mV sigma
XINN xb in tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches XINP

* REGENERATIVE LATCH
XNA outa outb xa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2, gm/ID 6 at L 1, offset under the pair's
XNB outb outa xb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XNA
XPA outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2, acts late so its offset is divided by the full gain
XPB outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XPA

* RESET
XRA outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets outa well inside 100 ns
XRB outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XRA
XRXA xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears xa so no decision is remembered
XRXB xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XRXA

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
