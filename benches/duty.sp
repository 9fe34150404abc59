duty cycle of the receiver's clock after power-up

.param iph=10.6u
.param extinction=10
.param ihigh={2*iph*extinction/(extinction+1)}
.param ilow={2*iph/(extinction+1)}

* supply ramp and bias
vdd vdd 0 pwl(0 0 20n {vdd})
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

* photodiode, 250 MHz light with 150 ps edges from 10 to 90%
iph vdd in pulse({ilow} {ihigh} 0 187.5p 187.5p 1812.5p 4n)
cpd in vdd 94.1f

xdut in clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd 0 shoal_rx
cload clk 0 50f

.include ../cells/rx_core.spice
.include ../cells/shoal_rx.spice

* klu gives the same figures as the default solver here. a 20 ps step limit moves duty by 0.008%
* against 10 ps (ss_hot) and takes about 60% of the time, which keeps the mismatch rows inside ci
.option klu

.control
set num_threads=1
save v(clk) i(vdd) v(xdut.xcore.pap) v(xdut.xcore.pan)
* the sink against the light, what the floor puts into vctl, and pa1's outputs for its bias start-up
save @iph[current] @m.xdut.xcore.xdcr.xsink.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xdcr.xflout.msky130_fd_pr__pfet_01v8[id]
save v(xdut.xcore.s1p) v(xdut.xcore.s1n)
tran 10p 700n 0 20p
wrdata duty.dat v(clk) i(vdd) v(xdut.xcore.pap) v(xdut.xcore.pan)
wrdata sink.dat @iph[current] @m.xdut.xcore.xdcr.xsink.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xdcr.xflout.msky130_fd_pr__pfet_01v8[id]
wrdata bias.dat v(xdut.xcore.s1p) v(xdut.xcore.s1n)
.endc

.end
