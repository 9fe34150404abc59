residual input offset of the receiver, loop closed

.param iph=10.6u

vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

* photodiode and the input step
* icancel holds the step at zero for the operating point and is then removed.
iph vdd in dc {iph}
istep vdd in pwl(0 -3u 3u 3u)
icancel vdd in dc 3u
cpd in vdd 94.1f

* sink current routed through the testbench
* The sink drain is held at v(in) and its current is drawn from in by fback. After
* the operating point fback is cut and ihold draws the same current, so the sink
* stays fixed while the input is swept.
epark park 0 in 0 1
vpark park sink 0
fback in 0 vpark 1
ihold in 0 dc 0

xdut in sink clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd 0 rx_core
cload clk 0 50f

.include ../cells/rx_core.spice

.control
set num_threads=1
op
let held = i(vpark)
let held_ua = 1e6 * held
echo "sink_ua = $&held_ua"
alter fback gain = 0
alter ihold dc = held
alter icancel dc = 0

* A slow ramp in time rather than a dc sweep: the open loop rails vctl, and a dc
* sweep then needs gmin stepping at every point. 2 uA/us against about 1 ns of
* delay to clk is an error of a few pA.
save v(clk) v(xdut.pap) v(xdut.pan)
tran 1n 3u 0 2n
let step = -3u + 2 * time
let difference = v(xdut.pap) - v(xdut.pan)
wrdata offset.dat step v(clk) difference
.endc

.end
