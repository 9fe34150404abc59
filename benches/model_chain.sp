TIA, pa1 and pa2 as one chain, loaded as in the receiver, for the model's fit

* no loop: the input current is the TIA's net current, and zero is the point that
* the loop holds. dcr's sink is parked so that its inputs load pap and pan alone.
vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

iin vdd in dc 0 ac 1
cpd in vdd 94.1f

xtia in tia ref vdd 0 tia_pair
xpa1 tia ref s1p s1n ib_pa1 vdd 0 pa1
xpa2 s1p s1n pap pan ib_pa2 vdd 0 pa2
xd2s pap pan slice ib_d2s vdd 0 d2s
xdcr pan pap sink ib_dcr vdd 0 dcr
vsink sink 0 0.8
cw_pap pap 0 8f
cw_pan pan 0 8f

.control
set num_threads=1
ac dec 50 1e7 2e10
let tia_ohm = abs(v(tia))
let chain_ohm = abs(v(pan) - v(pap))
wrdata chain_ac.dat tia_ohm chain_ohm
dc iin -60u 60u 2u
let transfer = v(pan) - v(pap)
wrdata chain_dc.dat transfer
.endc

.end
