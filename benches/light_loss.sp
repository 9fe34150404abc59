clock recovery after 300 ns without light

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

* light pattern in uA, gated off from 500 to 800 ns
vpattern pattern 0 pulse({ilow*1e6} {ihigh*1e6} 0 187.5p 187.5p 1812.5p 4n)
vgate gate 0 pwl(0 1 500n 1 500.2n 0 800n 0 800.2n 1)
bph vdd in i=1e-6*v(pattern)*v(gate)
cpd in vdd 94.1f

xdut in clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd 0 shoal_rx
cload clk 0 50f

.include ../cells/rx_core.spice
.include ../cells/shoal_rx.spice

.control
set num_threads=1
save v(clk)
tran 5p 1300n 0 10p
wrdata light.dat v(clk)
.endc

.end
