dcr open loop at the receiver's own input level

.param iph=10.6u

* closed receiver loop at DC photocurrent
* The TIA pair, pa1 and pa2 drive dcr as rx_core connects them, so pap and pan
* sit at their real level and pa2's poly loads are the source. dcr has a supply
* of its own for its current.
vdd1 vdd1 0 {vdd}
vdcr1 vdcr1 0 {vdd}
ipa11 vdd1 ibpa11 10u
ipa21 vdd1 ibpa21 10u
idcr1 vdcr1 ibdcr1 10u
id2s1 vdd1 ibd2s1 10u
iph1 vdd1 in1 dc {iph}
cpd1 in1 vdd1 94.1f
vtia1 in1 tin1 0
xtia1 tin1 tia1 ref1 vdd1 0 tia_pair
xpa11 tia1 ref1 s1p1 s1n1 ibpa11 vdd1 0 pa1
xpa21 s1p1 s1n1 pap1 pan1 ibpa21 vdd1 0 pa2
xd2s1 pap1 pan1 slice1 ibd2s1 vdd1 0 d2s
xdcr1 pan1 pap1 in1 ibdcr1 vdcr1 0 dcr
cwpap1 pap1 0 8f
cwpan1 pan1 0 8f

* vctl held for transconductance, gain and poles
* The sink drains into a source at the TIA input level, so iin2 alone sets the
* TIA current and with it the OTA input.
vdd2 vdd2 0 {vdd}
ipa12 vdd2 ibpa12 10u
ipa22 vdd2 ibpa22 10u
idcr2 vdd2 ibdcr2 10u
id2s2 vdd2 ibd2s2 10u
iin2 vdd2 in2 dc 0 ac 1
cpd2 in2 vdd2 94.1f
xtia2 in2 tia2 ref2 vdd2 0 tia_pair
xpa12 tia2 ref2 s1p2 s1n2 ibpa12 vdd2 0 pa1
xpa22 s1p2 s1n2 pap2 pan2 ibpa22 vdd2 0 pa2
xd2s2 pap2 pan2 slice2 ibd2s2 vdd2 0 d2s
xdcr2 pan2 pap2 sink2 ibdcr2 vdd2 0 dcr
vlevel sink2 0 0.85
cwpap2 pap2 0 8f
cwpan2 pan2 0 8f
vhold xdcr2.vctl 0 0.7

.control
set num_threads=1

* offset at the bench current
op
let offset_mv = 1e3*(v(pan1)-v(pap1))
let idd_ua = -1e6*i(vdcr1)
let tmp = v(xdcr1.vctl)
set vctl_iph = $&tmp
let tmp = i(vtia1)
set itia = $&tmp
let tmp = v(in1)
set vin = $&tmp
let tmp = v(vdd2)
set vtop = $&tmp
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "vctl_iph_v = $vctl_iph"

* vctl and sink gm along the window
alter iph1 dc = 10.1e-6
op
let tmp = v(xdcr1.vctl)
set va = $&tmp
alter iph1 dc = 10.6e-6
op
let tmp = v(xdcr1.vctl)
set vctl_10p6 = $&tmp
alter iph1 dc = 11.1e-6
op
let gm_sink_10p6_us = 1/(v(xdcr1.vctl)-$va)
echo "gm_sink_10p6_us = $&gm_sink_10p6_us"
alter iph1 dc = 42.0e-6
op
let tmp = v(xdcr1.vctl)
set va = $&tmp
alter iph1 dc = 42.5e-6
op
let tmp = v(xdcr1.vctl)
set vctl_42p5 = $&tmp
alter iph1 dc = 43.0e-6
op
let gm_sink_42p5_us = 1/(v(xdcr1.vctl)-$va)
echo "gm_sink_42p5_us = $&gm_sink_42p5_us"
alter iph1 dc = 50e-6
op
let tmp = v(xdcr1.vctl)
set vctl_50 = $&tmp
echo "vctl_10p6_v = $vctl_10p6"
echo "vctl_42p5_v = $vctl_42p5"
echo "vctl_50_v = $vctl_50"

* ota gain over the output range, vctl held
* 0.1 uA either side of the offset point moves the OTA input by about 1.5 mV
alter vlevel dc = $vin
let tmp = $itia + 0.1e-6
set iplus = $&tmp
let tmp = $itia - 0.1e-6
set iminus = $&tmp
alter iin2 dc = $iplus
dc vhold 0.2 $vtop 10m
let ip = i(vhold)
let vidp = v(pan2)-v(pap2)
set sweep1 = $curplot
alter iin2 dc = $iminus
dc vhold 0.2 $vtop 10m
let gmv = ({$sweep1}.ip - i(vhold))/({$sweep1}.vidp - (v(pan2)-v(pap2)))
let gout = -deriv(0.5*({$sweep1}.ip + i(vhold)))
let gdb = db(abs(gmv/gout))
meas dc gm_ota find gmv at=$vctl_iph
meas dc gain_db_lo find gdb at=$vctl_10p6
meas dc gain_db_hi find gdb at=$vctl_50
meas dc range_lo_v when gdb=52 rise=1
meas dc range_hi_v when gdb=52 fall=last
let gm_ota_us = 1e6*gm_ota
let headroom_v = range_hi_v - $vctl_50
let footroom_v = $vctl_10p6 - range_lo_v
echo "gm_ota_us = $&gm_ota_us"
echo "headroom_50_v = $&headroom_v"
echo "footroom_10p6_v = $&footroom_v"
wrdata dcr_gain.txt gdb

* rc average and mirror poles, vctl held
* The drive is a current into the TIA input, so pa2's loads take part in the
* average pole.
alter iin2 dc = $itia
alter vhold dc = $vctl_iph
ac dec 40 1e4 1e10
let vpair = v(xdcr2.inpf)-v(xdcr2.innf)
let rc = db(vpair)
let rc0 = rc[0]-3.0103
let hmir = db(v(xdcr2.mir)/vpair)
let hfold = db(v(xdcr2.fold2)/vpair)
let hmir0 = hmir[0]-3.0103
let hfold0 = hfold[0]-3.0103
meas ac rc_pole when rc=rc0
meas ac mirror_pole when hmir=hmir0
meas ac fold_pole when hfold=hfold0
let rc_pole_mhz = rc_pole/1e6
let mirror_pole_mhz = mirror_pole/1e6
let fold_pole_mhz = fold_pole/1e6
echo "rc_pole_mhz = $&rc_pole_mhz"
echo "mirror_pole_mhz = $&mirror_pole_mhz"
echo "fold_pole_mhz = $&fold_pole_mhz"
.endc
.end
