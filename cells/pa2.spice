.subckt pa2 inp inn outp outn ib vdd vss

* constant-gm bias
* xb1 sits at the pair's current density (50:1 in current, 24/0.15 against 4.5/1.4 in w/l), so the
* pair's gm follows 1/rb and the gain stays a resistor ratio over process and temperature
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
* of the gain, more at ff. 24 um keeps pa1's load near 20 fF.
xm1 outn inp tailp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xm2 outp inn tailn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* degeneration
xrs tailp tailn vss sky130_fd_pr__res_high_po w=8 l=1.5 $ 115 ohm

* loads
* 480 ohm into d2s's 280 fF keeps the pole near 1 GHz at ss_hot. the 0.55 V drop sets the output
* level near vdd - 0.55 V and leaves the largest swing 0.8 of the midscale gain.
xrp vdd outp vss sky130_fd_pr__res_high_po w=4 l=4.64
xrn vdd outn vss sky130_fd_pr__res_high_po w=4 l=4.64
.ends
