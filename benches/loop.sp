loop gain of the dc-restore loop, broken at the sink current

.param iph=10.6u

vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

* photodiode and test current at the input node
iph vdd node dc {iph}
cpd node vdd 94.1f
itest vdd node dc 0 ac 1

* T = sink current over tia current
* The sink is a current source into the low TIA input impedance, so its share of
* the injected current over the TIA's share is the loop gain, and the loop stays
* closed at DC for the operating point.
vsink node sink 0
vtia node in 0

xdut in sink clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd 0 rx_core
cload clk 0 50f

* operating point held by the testbench
* The servo sets vctl from the sink current (10 MOhm at the centre, so the sink
* misses iph by a few tens of nA) through an inductor that is open at every
* frequency of the sweep. The loop is then measured at the point it is meant to
* hold, even when its sign is wrong and the closed loop would rail. The tanh keeps
* the servo between 0 and 1.6 V, because an unbounded one starts Newton hundreds
* of volts away.
bservo servo 0 v=0.8 + 0.8*tanh(1.25e7*({iph} - i(vsink)))
lservo servo xdut.xdcr.vctl 1e9

.include ../cells/rx_core.spice

.control
set num_threads=1
ac dec 50 1k 1g
let gain = i(vsink) / i(vtia)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata loop.dat gain_re gain_im
.endc

.end
