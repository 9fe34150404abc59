.subckt dcr inp inn sink ib vdd vss

* bias
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at about 0.15 V overdrive
* 100 uA tail at low vdsat for pair headroom at ss_cold
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xbiasp gp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the top source replica
xbiasc gc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the cascode bias

* top source bias, a 1:6 replica of the top sources
xrpb vdd gps vss sky130_fd_pr__res_high_po w=1 l=12.68
xpb gp gp gps vdd sky130_fd_pr__pfet_01v8 w=33.33 l=2 ad=9.67 as=9.67 pd=67.24 ps=67.24 $ 1/6 of a top source

* start-up of the top source bias
* the top source gates hold several pF and ride up with vdd, so a 10 uA feeder alone needs about 400 ns. the kick pulls gp down until a 1:60 sense copy conducts
xsense sense gp vdd vdd sky130_fd_pr__pfet_01v8 w=3.33 l=2 ad=0.97 as=0.97 pd=7.24 ps=7.24 $ 1 uA when gp is settled
xsenseld sense ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.6 uA
xkickp kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickld kick ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick gp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few hundred uA

* cascode bias, fold nodes 0.28 V under vdd
xrcb vdd gcs vss sky130_fd_pr__res_high_po w=0.5 l=39.42 $ 27k, 0.27 V at 10 uA
xcb gc gc gcs vdd sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ half the cascode density

* rc average
xrinp inp inpf vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10k, pole near 30 MHz with the 3k source and the gate load
xrinn inn innf vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10k
xcinp inpf vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF
xcinn innf vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF

* input pair, degenerated so gm follows 1/R
xpair1 fold1 inpf src1 vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 72 um2 for 0.56 mV sigma
xpair2 fold2 innf src2 vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 72 um2
xrdeg1 src1 tail vss sky130_fd_pr__res_high_po w=4 l=15.35 $ 1.35k, wide to keep head mismatch small
xrdeg2 src2 tail vss sky130_fd_pr__res_high_po w=4 l=15.35 $ 1.35k

* top sources, 60 uA each at low vdsat for output range at ss_cold
xrtop1 vdd top1 vss sky130_fd_pr__res_high_po w=8 l=17.17 $ 750 ohm, 45 mV, w=8 for head match
xrtop2 vdd top2 vss sky130_fd_pr__res_high_po w=8 l=17.17 $ 750 ohm
xtop1 fold1 gp top1 vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 $ 400 um2 for match, gate is a quiet bias
xtop2 fold2 gp top2 vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 $ 400 um2

* cascodes
xcas1 mir gc fold1 vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ 12 uA at 0.1 V vdsat
xcas2 vctl gc fold2 vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ 12 uA at 0.1 V vdsat

* output mirror, degenerated for gain and match
xmir1 mir mir mirs1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 V overdrive, pole near 48 MHz
xmir2 vctl mir mirs2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 V overdrive
xrmir1 mirs1 vss vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10k, gm r near 0.7
xrmir2 mirs2 vss vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10k

* integrator
xcint1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 4 x 5 pF
xcint2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcint3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcint4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* floor
* the floor sits where the sink carries about 0.5 uA. 2 uA into short devices keeps fla fast at power-up
xflsrc fla gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 2 uA
xfldio fla fla flb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink copy at 4x width and r/4
xflrep flb flb flr vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=26.32 ps=39.48
xrflrep flr vss vss sky130_fd_pr__res_high_po w=4 l=16.82
* 2.5x the diode, strong below the floor and a few nA above it
xflfol vdd fla vctl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* sink
xsink sink vctl sinks vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drain cap a few fF
xrsink sinks vss vss sky130_fd_pr__res_high_po w=1 l=16.92 $ 5.9k, gm 82 uS at 10.6 uA

.ends
