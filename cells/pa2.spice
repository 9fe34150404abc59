.subckt pa2 inp inn outp outn ib vdd vss

* constant-gm bias
* xb1 carries a fiftieth of a tail's current at about 1.5 times the pair's current density (36/0.15
* against 4.5/1.4 in w/l), so the pair's gm follows 1/rb and the gain stays near a resistor ratio over
* process and temperature
xb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xb2 pg nb rbs vss sky130_fd_pr__nfet_01v8 w=18 l=1.4 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xrb rbs vss vss sky130_fd_pr__res_high_po w=1 l=13.5 $ 4.8k, same body as the loads
xb3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xb4 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xb5 tb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* start-up
* the bench's ib loads sense and kick. while the multiplier carries nothing, sense stays low and kick
* pulls pg down. a running multiplier holds sense high and kick off.
xmst ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense sense pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsenseld sense ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1.2 uA
xkickp kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickld kick ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, 50 times the multiplier
xmb tb tb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmtp tailp tb vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 1.15 mA at tt
xmtn tailn tb vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* pair
* standard vt: at l=0.15 the lvt device's output conductance (0.8 to 1.2 mS here) took 20 to 26%
* of the gain, more at ff. 36 um lowers the pair's vgs so that the tails stay 50 mV over vdsat at
* ff_hot, where pa1's outputs sit lowest (24 um left 0.037 V); it loads pa1 with about 30 fF a side.
xm1 outn inp tailp vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
xm2 outp inn tailn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06

* degeneration
* about 180 ohm against the wider pair's larger gm keeps the gain, and the largest swing's
* incremental gain at ss_cold, where the 24 um pair with 115 ohm had them
xrs tailp tailn vss sky130_fd_pr__res_high_po w=8 l=2.4

* loads
* 480 ohm into d2s's 280 fF keeps the pole near 1 GHz at ss_hot. the 0.55 V drop sets the output
* level near vdd - 0.55 V and leaves the largest swing 0.8 of the midscale gain.
xrp vdd outp vss sky130_fd_pr__res_high_po w=4 l=4.64
xrn vdd outn vss sky130_fd_pr__res_high_po w=4 l=4.64
.ends
