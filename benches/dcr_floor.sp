dcr floor start-up
.param iph=10.6u

* supply and bias ramp together
vdd vdd 0 pwl(0 0 20n {vdd})
bib vdd ib i=10u*min(v(vdd)/{vdd}, 1)
bcm cm 0 v=max(v(vdd)-0.55, 0)
vsink sink 0 0.85

* no input difference
rpa cm inpa 3k
rna cm inna 3k
xa inpa inna sink ib vdd 0 dcr

* input held low so the ota pulls vctl down onto the floor
vlow cml cm -20m
rpb cml inpb 3k
rnb cm innb 3k
xb inpb innb sinkb ibb vdd 0 dcr
vsinkb sinkb 0 0.85
bibb vdd ibb i=10u*min(v(vdd)/{vdd}, 1)

.control
set num_threads=1
save v(vdd) v(xa.vctl) v(xa.flb) v(xb.vctl) i(vsink) i(vsinkb)
tran 0.2n 1u
meas tran floor_v find v(xa.flb) at=1u
meas tran vctl_100ns_v find v(xa.vctl) at=100n
meas tran vctl_200ns_v find v(xa.vctl) at=200n
meas tran vctl_v find v(xa.vctl) at=1u
meas tran vctl_pulled_v find v(xb.vctl) at=1u
let near = v(xa.vctl)-v(xa.flb)
meas tran reach when near=-0.05 rise=1
let floor_reach_ns = 1e9*reach
echo "floor_reach_ns = $&floor_reach_ns"
let isink = -1e6*i(vsink)
meas tran sink_ua find isink at=1u
wrdata dcr_floor.txt v(xa.vctl) v(xb.vctl) v(xa.flb) v(vdd)
.endc
.end
