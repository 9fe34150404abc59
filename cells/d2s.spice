.subckt d2s inp inn out ib vdd vss

* bias
* a 4 um reference keeps every tail at a low vdsat. with pap and pan 0.68 V under vdd at ss_hot
* the first tail sits 89 mV above its vdsat (schematic, receiver operating point).
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 0.42 mA
xmt2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 0.21 mA

* input pair, cascoded, poly loads
xm1 dn inp tail1 vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 $ 42 um2 for 0.8 mV sigma
xm2 dp inn tail1 vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06 $ 42 um2 for 0.8 mV sigma
* cascode gates on vdd hold the pair drains still, which takes the miller part off
* the input capacitance and keeps the kickback of xn and xp off pap and pan
xmc1 xn vdd dn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmc2 xp vdd dp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* 2.5 kohm gives a gain near 8.5 and leaves the second tail 0.15 V or more above vdsat at 1.62 V.
* the 4 um width keeps head and body mismatch near 0.2%, which is 0.2 mV at the input.
xr1 vdd xn vss sky130_fd_pr__res_high_po w=4 l=29.25
xr2 vdd xp vss sky130_fd_pr__res_high_po w=4 l=29.25

* second pair, diode loads copied to b
* with a diode on each side neither output collapses, so the first stage is loaded alike in
* either state and its kickback into pap and pan is symmetric.
xm3 a xp tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm4 mirror xn tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pfet_01v8 threshold climbs steeply with length, so the loads stay at 0.2 um for headroom at ss_cold.
xmp1 a a vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp3 b a vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ pull-up, copy of xmp1
xmp6 nd mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ copy of xmp2
* the pull-down passes one mirror more, so a carries 100 fF to keep the pull-up in step
xca a vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmn6 nd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xms b nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pull-down, the current of xm4

* inverters
* b trips the first inverter near the level at which xmp3 and xms copy their diodes alike,
* which keeps the fixed offset within 0.5 mV at every corner.
xmn4 c b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp4 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the last stage rises slower than it falls, against inv_4 at its load, so clk edges cancel.
xmn5 out c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp5 out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends
