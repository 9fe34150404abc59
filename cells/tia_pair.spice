* tia and dark replica

.subckt tia_pair in out ref vdd vss

* tia inverter
* lvt on both sides keeps the trip point and the current up at 1.62 V and 0 C
* 4 fingers for the abba row, l 0.35 for a gain near 20, w 3 for 0.2 uA of noise
xtn1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn3 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn4 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1.1 times the nfet width centres the trip point near 0.84 V
xtp1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xtp2 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xtp3 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xtp4 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* tia feedback
* rf 2.2 kohm, two series pairs in parallel so the segments can be interleaved
xtr1 in tfa vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xtr2 tfa out vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xtr3 in tfb vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xtr4 tfb out vss sky130_fd_pr__res_high_po w=1.41 l=8.33
* cf 22.2 fF for q = 0.707 at ss_hot (shoal.sizing), bottom plate on the output
xtcf in out sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
* 30 fF at the output under-damps the loop without cf, so cf is well above the smallest mim
xtco out vss sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69

* replica inverter
xrn1 ref rin vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn2 ref rin vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn3 ref rin vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn4 ref rin vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp1 ref rin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xrp2 ref rin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xrp3 ref rin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xrp4 ref rin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* replica feedback
xrr1 rin rfa vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xrr2 rfa ref vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xrr3 rin rfb vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xrr4 rfb ref vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xrcf rin ref sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xrco ref vss sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69

* photodiode dummy, 94.1 fF to vdd as the real photodiode, top plate on rin
xrcd rin vdd sky130_fd_pr__cap_mim_m3_1 w=6.71 l=6.71

.ends tia_pair
