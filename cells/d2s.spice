.subckt d2s inp inn out ib vdd vss

* bias
* narrow tails keep the tail nodes light. pap and pan move together by up to 0.13 V between the two
* crossings of the large swing, and the current that charges tail1 moves the first stage's output level.
* the mirror stage's tail copies ib. the first two stages copy nbias, which follows vgs over a poly
* resistor, so their load drops and gains hold at the low poly corners, where the mirror stage's
* offset counted for most and its pair left saturation (ss_cold_plow).
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74 $ 0.38 mA at tt
xmt2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.12 mA at tt
xmt3 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 0.23 mA

* vgs over poly
* ib's copy runs down two stacked diodes. the follower matches the upper one in density and body,
* so xrb carries the lower one's vgs. wide diodes keep the stack 0.22 V under vdd at ss_cold.
xmr pcopy ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr1 pcopy pcopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpr2 stack pcopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd1 stack stack vgsref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmd2 vgsref vgsref vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmf pbias stack rtop vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 20 uA at tt
xrb rtop vss vss sky130_fd_pr__res_high_po w=1 l=99
xpb1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xmb's density

* input pair, cascoded, poly loads
xm1 dn inp tail1 vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 $ 42 um2 for 0.8 mV sigma
xm2 dp inn tail1 vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 $ 42 um2 for 0.8 mV sigma
* cascode gates on vdd hold the pair drains still, which takes the miller part off the input
* capacitance and keeps the kickback of the later stages off pap and pan. the width lowers the
* cascode's vgs, which is the pair's headroom when pap or pan peaks at vdd - 0.16 V (ss_cold).
* l=0.18: the 0.15 um bin's negative eta0 at ff made every dc point of a sweep fail newton at ff_cold.
xmc1 xn vdd dn vss sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmc2 xp vdd dp vss sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* the whole tail passes one load at the largest swing, and its drop (0.63 V at ss_hot) is what the
* cascodes can give up and stay saturated. the gain is 4.2 at ss_hot and 5 at tt.
xr1 vdd xn vss sky130_fd_pr__res_high_po w=4 l=18.6
xr2 vdd xp vss sky130_fd_pr__res_high_po w=4 l=18.6

* second pair, poly loads
* a second limiting stage before the mirrors, so the mirror stage sees nearly the same edge at every
* swing and its offset is divided by 11 to 29. with the whole tail a load drops up to 0.75 V
* (ff_cold_phigh), and the pair keeps 0.04 V over vdsat with a gate at vdd at worst (ss_hot).
* the first stage's gain is only 3.3 to 5.8, so this pair is 16 um2 a side and its loads 2 um wide: at 4 um2 it set half of d2s's offset at ff_hot (1.76 mV sigma).
xm5 yp xn tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm6 yn xp tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xr3 vdd yn vss sky130_fd_pr__res_high_po w=2 l=34.5
xr4 vdd yp vss sky130_fd_pr__res_high_po w=2 l=34.5

* third pair, diode loads copied to b
* with a diode on each side neither output collapses, so the second stage is loaded alike in
* either state. the mirrors run at a high current density because their delay, not the pairs',
* is what moves with the swing. the pmos are 0.2 um long, because at 0.15 um the copy into nd
* lost 8% to its lower drain voltage and the fixed offset reached 1.9 mV at ff_hot.
xm3 a yp tail3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm4 mirror yn tail3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp1 a a vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp3 b a vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ pull-up, copy of xmp1
xmp6 nd mirror vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ copy of xmp2
* the pull-down passes one mirror more, so a carries 25 fF to keep the pull-up in step
xca a vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xmn6 nd nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms b nd vss vss sky130_fd_pr__nfet_01v8 w=3.05 l=0.5 ad=0.8845 as=0.8845 pd=6.68 ps=6.68 $ pull-down, the current of xm4; 1.7% over xmn6 centres the fixed offset (-0.26 to +0.10 mV over the corners, -0.40 to +0.38 mV at the crossings)

* inverters
xmn4 c b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp4 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one finger of inv_4, hvt pmos included, into about a quarter of inv_4's load: out rises as much
* slower than it falls as clk does, at every corner, and each clk edge passes one of each
xmn5 out c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp5 out c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
