dcr slew boost at lock under the largest optical swing

.param iph=42.5u
.param extinction=10
.param ihigh={2*iph*extinction/(extinction+1)}
.param ilow={2*iph/(extinction+1)}

* receiver loop closed, without d2s's inverter
* The operating point is taken at the low light level, so the loop first
* acquires. The ripple and the boost current are read once it has settled.
vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u
iph vdd in pulse({ilow} {ihigh} 0 187.5p 187.5p 1812.5p 4n)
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
save v(xdcr.bgp) v(xdcr.bgn) v(xdcr.inpf) v(xdcr.innf) v(xdcr.vctl) @m.xdcr.xbup.msky130_fd_pr__pfet_01v8[id] @m.xdcr.xbdown.msky130_fd_pr__nfet_01v8[id] @m.xdcr.xflout.msky130_fd_pr__pfet_01v8[id]
tran 10p 500n 0 10p

* ripple at the boost gates and at the OTA input
let gate_mv = 1e3*(v(xdcr.bgp)-v(xdcr.bgn))
let average_mv = 1e3*(v(xdcr.inpf)-v(xdcr.innf))
meas tran gate_max max gate_mv from=400n to=500n
meas tran gate_min min gate_mv from=400n to=500n
meas tran average_max max average_mv from=400n to=500n
meas tran average_min min average_mv from=400n to=500n
let ripple_mv = max(gate_max, -gate_min)
let average_ripple_mv = max(average_max, -average_min)
echo "ripple_mv = $&ripple_mv"
echo "average_ripple_mv = $&average_ripple_mv"

* boost and floor output current at lock
let lock_na = 1e9*(abs(@m.xdcr.xbup.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdcr.xbdown.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdcr.xflout.msky130_fd_pr__pfet_01v8[id]))
meas tran boost_lock_na max lock_na from=400n to=500n
meas tran vctl_drift_mv pp v(xdcr.vctl) from=400n to=500n
.endc
.end
