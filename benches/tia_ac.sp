transimpedance of the receiver's TIA with the loop closed

.param iph=10.6u

vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

* photodiode at its average current
iph vdd in dc {iph} ac 1
cpd in vdd 94.1f

xdut in clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd 0 shoal_rx
cload clk 0 50f

.include ../cells/rx_core.spice
.include ../cells/shoal_rx.spice

.control
set num_threads=1
op
let in_v = v(in)
let tia_v = v(xdut.xcore.tia)
let ref_v = v(xdut.xcore.ref)
let vctl_v = v(xdut.xcore.xdcr.vctl)
echo "in_v = $&in_v"
echo "tia_v = $&tia_v"
echo "ref_v = $&ref_v"
echo "vctl_v = $&vctl_v"
ac dec 50 100k 20g
let zt = abs(v(xdut.xcore.tia))
wrdata tia_ac.dat zt
.endc

.end
