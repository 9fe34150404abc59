chain from the photodiode to the decision, loaded as in the receiver, loop open

* No loop: the input current is the TIA's net current, and zero is the point that
* the loop holds at every photocurrent, so one run serves both. dcr's sink is parked
* so that its inputs load pap and pan alone.
vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

* light less its average, 250 MHz with 150 ps edges, swing in uA peak to peak
vunit unit 0 pulse(-0.5 0.5 0 187.5p 187.5p 1812.5p 4n)
vswing swing 0 0
iin vdd in dc 0 ac 1
bin vdd in i=1e-6*v(swing)*v(unit)
cpd in vdd 94.1f

xtia in tia ref vdd 0 tia_pair
xpa1 tia ref s1p s1n ib_pa1 vdd 0 pa1
xpa2 s1p s1n pap pan ib_pa2 vdd 0 pa2
xd2s pap pan slice ib_d2s vdd 0 d2s
xinv slice 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
xdcr pan pap sink ib_dcr vdd 0 dcr
vsink sink 0 0.8

* rx_core's estimated wire loads
cw_in in 0 3f
cw_s1p s1p 0 4f
cw_s1n s1n 0 4f
cw_pap pap 0 8f
cw_pan pan 0 8f
cw_slice slice 0 4f
cw_clk clk 0 7f
cload clk 0 50f

.control
set num_threads=1
ac dec 50 1e7 2e10
let tia_ohm = abs(v(tia))
let chain_ohm = abs(v(pan) - v(pap))
wrdata chain_ac.dat tia_ohm chain_ohm
dc iin -60u 60u 2u
let transfer = v(pan) - v(pap)
wrdata chain_dc.dat transfer

* the smallest and the largest swing of the specification (10.6 and 42.5 uA, 10 dB)
save pap pan clk
alter vswing dc = 17.35
tran 2p 64n 0 10p
let decision = v(pan) - v(pap)
wrdata chain_small.dat decision v(clk)
alter vswing dc = 69.55
tran 2p 64n 0 10p
let decision = v(pan) - v(pap)
wrdata chain_large.dat decision v(clk)
.endc

.end
