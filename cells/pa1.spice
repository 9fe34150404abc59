.subckt pa1 inp inn outp outn ib vdd vss

* bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 10x the reference on each side, near weak inversion so the tails stay saturated at ss_cold
xmtp tailp ib vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmtn tailn ib vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* cross-quad pair
* lvt and wide, low overdrive keeps the tails 0.15 V up at ss_cold
xm1a outn inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm1b outn inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm2a outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm2b outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6

* degeneration
* carries no bias current, so it costs no headroom; linear to 60 mV at the input
xrs tailp tailn vss sky130_fd_pr__res_high_po w=1 l=2

* loads
* gain near 3.2 with the degeneration
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=12
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=12
.ends
