.subckt d2s inp inn out ib vdd vss

* bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 0.46 mA
xmt2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 0.24 mA
xms b ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ equals one mirror half

* input pair, poly loads
xm1 xn inp tail1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 24 um2 for 1 mV sigma
xm2 xp inn tail1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 24 um2 for 1 mV sigma
* 2 kohm gives a gain near 6 and leaves the second tail 0.25 V at 1.62 V.
* the 4 um width keeps head and body mismatch near 0.25%, which is 0.26 mV at the input.
xr1 vdd xn vss sky130_fd_pr__res_high_po w=4 l=23.4
xr2 vdd xp vss sky130_fd_pr__res_high_po w=4 l=23.4

* second pair, mirror load
xm3 a xp tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ short for low miller load on xp
xm4 mirror xn tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* pfet_01v8 threshold climbs steeply with length, so the loads stay at 0.2 um for headroom at ss_cold.
xmp1 a mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* common source
xmp3 b a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ copy of xmp2, trip tracks the mirror

* inverters
xmn4 c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ weak, offsets the slow fall at b
* the last stage rises slower than it falls by as much as inv_4 does at its 50 fF, so clk edges cancel.
xmn5 out c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp5 out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends
