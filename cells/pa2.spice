.subckt pa2 inp inn outp outn ib vdd vss

* bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 15x the reference on each side
xmtp tailp ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.22 pd=35.8 ps=41.7
xmtn tailn ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.22 pd=35.8 ps=41.7

* pair
xm1 outn inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xm2 outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* degeneration
* keeps 0.8 of the gain at 1.04 V pp out
xrs tailp tailn vss sky130_fd_pr__res_high_po w=1 l=1.2

* loads
* 0.55 V drop sets the output common mode
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=10.5
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=10.5
.ends
