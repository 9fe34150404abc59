dcr slew boost dead zone

* vctl held, TIA current swept
* pap and pan come from the TIA pair, pa1 and pa2 as rx_core connects them. The
* sink drains into a copy of the TIA input level, so iin alone sets the OTA input.
vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u
iin vdd in dc 0
cpd in vdd 94.1f
xtia in tia ref vdd 0 tia_pair
xpa1 tia ref s1p s1n ib_pa1 vdd 0 pa1
xpa2 s1p s1n pap pan ib_pa2 vdd 0 pa2
xd2s pap pan slice ib_d2s vdd 0 d2s
xdcr pan pap sink ib_dcr vdd 0 dcr
cw_pap pap 0 8f
cw_pan pan 0 8f
elevel level 0 in 0 1
vlevel level sink 0
vhold xdcr.vctl 0 0.7

.control
set num_threads=1

* input at which either boost output passes 1 uA
save v(pan) v(pap) @m.xdcr.xbup.msky130_fd_pr__pfet_01v8[id] @m.xdcr.xbdown.msky130_fd_pr__nfet_01v8[id]
dc iin -40u 40u 0.1u
let error_mv = 1e3*(v(pan)-v(pap))
let up_ua = 1e6*@m.xdcr.xbup.msky130_fd_pr__pfet_01v8[id]
let down_ua = 1e6*@m.xdcr.xbdown.msky130_fd_pr__nfet_01v8[id]
meas dc up_on find error_mv when up_ua=1 rise=1
meas dc down_on find error_mv when down_ua=1 fall=last
let boost_on_mv = up_on
echo "boost_on_mv = $&boost_on_mv"
let boost_on_mv = -down_on
echo "boost_on_mv = $&boost_on_mv"

* boost current at 0.3 V of error
meas dc up_ua_at_300mv find up_ua when error_mv=300
meas dc down_ua_at_300mv find down_ua when error_mv=-300
.endc
.end
