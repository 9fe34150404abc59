dcr floor start-up at the receiver's own input level

* supply and bias ramp together
vdd vdd 0 pwl(0 0 20n {vdd})
bpa1 vdd ib_pa1 i=10u*min(v(vdd)/{vdd}, 1)
bpa2 vdd ib_pa2 i=10u*min(v(vdd)/{vdd}, 1)
bdcr vdd ib_dcr i=10u*min(v(vdd)/{vdd}, 1)
bd2s vdd ib_d2s i=10u*min(v(vdd)/{vdd}, 1)

* dark receiver with the dcr loop open
* 1.5 uA drawn from the TIA input holds the OTA input 15 to 30 mV low, so the
* OTA pulls vctl down onto the floor. The sink drains into a copy of the TIA
* input level.
ipull in vdd dc 1.5u
cpd in vdd 94.1f
xtia in tia ref vdd 0 tia_pair
xpa1 tia ref s1p s1n ib_pa1 vdd 0 pa1
xpa2 s1p s1n pap pan ib_pa2 vdd 0 pa2
xd2s pap pan slice ib_d2s vdd 0 d2s
xdcr pan pap sink ib_dcr vdd 0 dcr
cw_pap pap 0 8f
cw_pan pan 0 8f
esink level 0 in 0 1
vsink level sink 0

.control
set num_threads=1
save v(vdd) v(xdcr.vctl) v(pan) v(pap) i(vsink)
tran 0.2n 1u
meas tran vctl_100ns_v find v(xdcr.vctl) at=100n
meas tran vctl_200ns_v find v(xdcr.vctl) at=200n
meas tran vctl_v find v(xdcr.vctl) at=1u
let input_mv = 1e3*(v(pan)-v(pap))
meas tran input_mv find input_mv at=1u
let near = v(xdcr.vctl)-vctl_v
meas tran reach when near=-0.05 rise=1
let floor_reach_ns = 1e9*reach
echo "floor_reach_ns = $&floor_reach_ns"
let isink = 1e6*i(vsink)
meas tran sink_ua find isink at=1u
.endc
.end
