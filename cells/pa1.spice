.subckt pa1 inp inn outp outn ib vdd vss

* constant-gm bias
* xb1 sits at the pair's current density (20:1 in current, 40/0.15 against 15/1.1 in w/l), so the
* pair's gm follows 1/rb and the gain stays a resistor ratio over process and temperature. in weak
* inversion the 4:1 multiplier holds gm rb near ln 4 whatever the mobility and threshold.
xb1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1.1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xb2 pg nb rbs vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xrb rbs vss vss sky130_fd_pr__res_high_po w=1 l=17 $ 5.9k, same body as the loads
* l=2 keeps the mirror's channel-length error small against the 0.7 V between its drains
xb3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xb4 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xb5 tb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* start-up
* the bench's ib loads sense and kick. while the multiplier carries nothing, sense stays low and kick
* pulls pg down. a running multiplier (7 uA or more) holds sense high and kick off.
xmst ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense sense pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsenseld sense ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1.2 uA
xkickp kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickld kick ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, 20 times the multiplier
* l=0.35 puts vdsat near 0.05 V. the tails sit only 0.12 V up at ss_cold, the TIA's trip point less the
* pair's vgs, and the TIA's single-ended swing moves them by another 37 mV at 42.5 uA.
xmb tb tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmtp tailp tb vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.35 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4 $ 220 uA at tt
xmtn tailn tb vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.35 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4

* cross-quad pair
* weak inversion for tail headroom; 27 fF a side at the TIA output, as the old 16/0.35 pair
xm1a outn inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm1b outn inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2a outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2b outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* degeneration
* carries no bias current, so it costs no headroom
xrs tailp tailn vss sky130_fd_pr__res_high_po w=2.14 l=0.51 $ 263 ohm, the shortest body that magic passes

* loads
* gain near 3.7 from the ratio with rs and rb. 1.9k against about 50 fF puts the pole near 1.5 GHz at ss_hot.
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=4.6
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=4.6
.ends
