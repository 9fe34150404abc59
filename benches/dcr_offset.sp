dcr input offset at the receiver's own input level

.param iph=10.6u

* closed receiver loop at DC photocurrent
* The TIA pair, pa1 and pa2 drive dcr as rx_core connects them, so pap and pan
* sit at their real level and the sink carries the photocurrent.
vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u
iph vdd in dc {iph}
cpd in vdd 94.1f
xtia in tia ref vdd 0 tia_pair
xpa1 tia ref s1p s1n ib_pa1 vdd 0 pa1
xpa2 s1p s1n pap pan ib_pa2 vdd 0 pa2
xd2s pap pan slice ib_d2s vdd 0 d2s
xdcr pan pap in ib_dcr vdd 0 dcr
cw_pap pap 0 8f
cw_pan pan 0 8f

.control
set num_threads=1
op
let offset_mv = 1e3*(v(pan)-v(pap))
echo "offset_mv = $&offset_mv"
.endc
.end
