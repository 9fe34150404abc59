dcr open loop
.param iph=10.6u

* closed bench loop sets the sink current
vdd1 vdd1 0 {vdd}
iib1 vdd1 ib1 10u
vset iset 0 {iph}
vcm cm 0 {vdd-0.55}
bdiff diff 0 v=1e6*(v(iset)+i(vsink1))
einp1 pe1 cm diff 0 0.5
einn1 ne1 cm diff 0 -0.5
rsp1 pe1 inp1 3k
rsn1 ne1 inn1 3k
vsink1 sink1 0 0.85
xdcr1 inp1 inn1 sink1 ib1 vdd1 0 dcr

* vctl held for transconductance, gain and poles
vdd2 vdd2 0 {vdd}
iib2 vdd2 ib2 10u
vdiff2 diff2 0 0 ac 1
einp2 pe2 cm diff2 0 0.5
einn2 ne2 cm diff2 0 -0.5
rsp2 pe2 inp2 3k
rsn2 ne2 inn2 3k
vsink2 sink2 0 0.85
xdcr2 inp2 inn2 sink2 ib2 vdd2 0 dcr
vhold xdcr2.vctl 0 0.7

.control
set num_threads=1

* offset at the bench current
op
let offset_mv = 1e3*v(diff)
let idd_ua = -1e6*i(vdd1)
let tmp = v(xdcr1.vctl)
set vctl_iph = $&tmp
let tmp = v(diff)
set vid_iph = $&tmp
let tmp = v(vdd2)
set vtop = $&tmp
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "vctl_iph_v = $vctl_iph"

* vctl and sink gm along the window
alter vset dc = 10.1e-6
op
let tmp = v(xdcr1.vctl)
set va = $&tmp
alter vset dc = 10.6e-6
op
let tmp = v(xdcr1.vctl)
set vctl_10p6 = $&tmp
alter vset dc = 11.1e-6
op
let gm_sink_10p6_us = 1/(v(xdcr1.vctl)-$va)
echo "gm_sink_10p6_us = $&gm_sink_10p6_us"
alter vset dc = 42.0e-6
op
let tmp = v(xdcr1.vctl)
set va = $&tmp
alter vset dc = 42.5e-6
op
let tmp = v(xdcr1.vctl)
set vctl_42p5 = $&tmp
alter vset dc = 43.0e-6
op
let gm_sink_42p5_us = 1/(v(xdcr1.vctl)-$va)
echo "gm_sink_42p5_us = $&gm_sink_42p5_us"
alter vset dc = 50e-6
op
let tmp = v(xdcr1.vctl)
set vctl_50 = $&tmp
echo "vctl_10p6_v = $vctl_10p6"
echo "vctl_42p5_v = $vctl_42p5"
echo "vctl_50_v = $vctl_50"

* ota gain over the output range, vctl held
let tmp = $vid_iph + 1e-3
set vidp = $&tmp
let tmp = $vid_iph - 1e-3
set vidm = $&tmp
alter vdiff2 dc = $vidp
dc vhold 0.2 $vtop 5m
let ip = i(vhold)
set sweep1 = $curplot
alter vdiff2 dc = $vidm
dc vhold 0.2 $vtop 5m
let gmv = ({$sweep1}.ip - i(vhold))/2e-3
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
alter vdiff2 dc = $vid_iph
alter vhold dc = $vctl_iph
ac dec 40 1e4 1e10
let vpair = v(xdcr2.inpf)-v(xdcr2.innf)
let rc = db(vpair)
let hmir = db(v(xdcr2.mir)/vpair)
let hfold = db(v(xdcr2.fold2)/vpair)
let hmir0 = hmir[0]-3.0103
let hfold0 = hfold[0]-3.0103
meas ac rc_pole when rc=-3.0103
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
