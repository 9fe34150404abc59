.subckt dcr inp inn sink ib vdd vss

* bias
* w/l 12 per 10 uA puts the ib copies near 0.1 V of vdsat, so the tail fits under the pair at ss_hot
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 100 uA
xbiasp gp ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 10 uA into the top source replica
xbiasc gc ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 10 uA into the cascode bias

* top source bias, a 1:6 replica of the top sources
xrpb vdd gps vss sky130_fd_pr__res_high_po w=1 l=12.68
xpb gp gp gps vdd sky130_fd_pr__pfet_01v8 w=33.33 l=2 ad=9.67 as=9.67 pd=67.24 ps=67.24 $ 1/6 of a top source

* start-up of the top source bias
* the top source gates hold several pF and ride up with vdd, so a 10 uA feeder alone needs about 400 ns. the kick pulls gp down until a 1:60 sense copy conducts
xsense sense gp vdd vdd sky130_fd_pr__pfet_01v8 w=3.33 l=2 ad=0.97 as=0.97 pd=7.24 ps=7.24 $ 1 uA when gp is settled
xsenseld sense ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ about 0.9 uA
xkickp kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickld kick ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.43 as=0.43 pd=3.58 ps=3.58
xkick gp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few hundred uA

* cascode bias, fold nodes about 0.3 V under vdd
xrcb vdd gcs vss sky130_fd_pr__res_high_po w=0.5 l=39.42 $ 27k, 0.27 V at 10 uA
xcb gc gc gcs vdd sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ twice the cascode density

* rc average
xrinp inp inpf vss sky130_fd_pr__res_high_po w=1 l=23.7 $ 8k, pole above 25 MHz with pa2's loads and the pair's gate
xrinn inn innf vss sky130_fd_pr__res_high_po w=1 l=23.7 $ 8k
xcinp inpf vss sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66 $ 64 fF
xcinn innf vss sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66 $ 64 fF

* input pair, degenerated so gm follows 1/R
xpair1 fold1 inpf src1 vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 72 um2 for 0.56 mV sigma
xpair2 fold2 innf src2 vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 72 um2
xrdeg1 src1 tail vss sky130_fd_pr__res_high_po w=4 l=15.35 $ 1.35k, wide to keep head mismatch small
xrdeg2 src2 tail vss sky130_fd_pr__res_high_po w=4 l=15.35 $ 1.35k

* top sources, 60 uA each at low vdsat for output range at ss_cold
xrtop1 vdd top1 vss sky130_fd_pr__res_high_po w=8 l=17.17 $ 750 ohm, 45 mV, w=8 for head match
xrtop2 vdd top2 vss sky130_fd_pr__res_high_po w=8 l=17.17 $ 750 ohm
xtop1 fold1 gp top1 vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ 400 um2 for match, gate is a quiet bias
xtop2 fold2 gp top2 vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ 400 um2

* cascodes
xcas1 mir gc fold1 vdd sky130_fd_pr__pfet_01v8 w=104 l=0.5 nf=8 ad=15.08 as=18.85 pd=106.32 ps=132.9 $ 10 uA at about 0.07 V vdsat, for headroom at 50 uA
xcas2 vctl gc fold2 vdd sky130_fd_pr__pfet_01v8 w=104 l=0.5 nf=8 ad=15.08 as=18.85 pd=106.32 ps=132.9 $ 10 uA at about 0.07 V vdsat

* output mirror
* no degeneration, and w/l 1.75, for footroom at 10.6 uA with pap and pan 0.68 V under vdd (ff_hot)
xmir1 mir mir vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 28 um2 for match, pole above 30 MHz
xmir2 vctl mir vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 28 um2

* slew boost
* a second pair behind a slower filter compares each side's current with a gp copy at 1.35 times its share.
* near lock both copies hold bup and bdn at vdd, so the boost carries no current. past 80 to 100 mV of
* averaged error the excess is mirrored ten times into or out of vctl.
xrbgp inpf bgp vss sky130_fd_pr__res_high_po w=0.5 l=150 $ 100k, the 250 MHz ripple at the gate is about a tenth of the ota's
xrbgn innf bgn vss sky130_fd_pr__res_high_po w=0.5 l=150 $ 100k
xcbgp bgp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF
xcbgn bgn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF
xbtail btail ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 40 uA
xbst1 bup bgp bs1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt for tail headroom at ss_hot
xbst2 bdn bgn bs2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrbst1 bs1 btail vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.35k
xrbst2 bs2 btail vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.35k
xrbref1 vdd bref1 vss sky130_fd_pr__res_high_po w=4 l=17.17
xrbref2 vdd bref2 vss sky130_fd_pr__res_high_po w=4 l=17.17
xbref1 bup gp bref1 vdd sky130_fd_pr__pfet_01v8 w=84 l=2 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.74 $ 27 uA, 1.35 times a side's share at lock
xbref2 bdn gp bref2 vdd sky130_fd_pr__pfet_01v8 w=84 l=2 nf=4 ad=12.18 as=18.27 pd=85.16 ps=127.74 $ 27 uA
xbdup bup bup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbup vctl bup vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10x into vctl
xbddn bdn bdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbcp bn bdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdn bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbleed bn ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.35 uA, holds bn at ground while the boost is off
xbdown vctl bn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10x out of vctl

* integrator
xcint1 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 4 x 5 pF
xcint2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcint3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcint4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* floor
* a copy of the sink compares its current with xflsrc. below the floor the difference flows in xfldio and is
* mirrored 40 times into vctl. above it the copy pulls fla to ground, and xflout leaks only 20 to 27 nA into
* vctl (the duty testbench's floor_current_na), which the loop takes up as about 4 nA at the input.
xflsrc fla gp vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ 2 uA, the sink's 0.5 uA through the 4x copy
xfldio fla fla vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflrep fla vctl flr vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ sink copy at 4x width and r/4
xrflrep flr vss vss sky130_fd_pr__res_high_po w=4 l=16.92
xflmir flp fla vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4x the diode
xflpd flp flp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflout vctl flp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10x into vctl

* sink
xsink sink vctl sinks vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drain cap a few fF
xrsink sinks vss vss sky130_fd_pr__res_high_po w=1 l=16.92 $ 5.9k, gm 82 uS at 10.6 uA

.ends
