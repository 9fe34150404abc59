input-referred noise of the receiver, loop closed

.param iph=10.6u

vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

iph vdd in dc {iph} ac 1
cpd in vdd 94.1f

xdut in clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd 0 shoal_rx
cload clk 0 50f

.include ../cells/rx_core.spice
.include ../cells/shoal_rx.spice

.control
set num_threads=1
noise v(xdut.xcore.pap, xdut.xcore.pan) iph dec 20 10k 1g
setplot noise1
wrdata noise.dat onoise_spectrum
ac dec 20 10k 1g
let gain = abs(v(xdut.xcore.pap) - v(xdut.xcore.pan))
wrdata gain.dat gain
.endc

.end
