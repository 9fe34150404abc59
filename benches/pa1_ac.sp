pa1 ac response between the TIA pair and pa2

vsup vdd 0 {vdd}
vss vss 0 0
iib vdd ib 10u
ipa2 vdd ib_pa2 10u

* input level at the TIA trip point, from an inverter with its input on its output
xbn vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbp vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.35 ad=3.828 as=3.828 pd=26.98 ps=26.98

* differential drive through the TIA pair's closed-loop output resistance
* (260 Ohm at tt and 10 MHz, from an AC current into out of the tia_pair schematic)
vp drivep vcm dc 0 ac 0.5
vn driven vcm dc 0 ac 0.5 180
rp drivep inp 260
rn driven inn 260

xdut inp inn outp outn ib vdd vss pa1

* pa2 as the load, with its own bias
.include $ROOT/cells/pa2.spice
xload outp outn pap pan ib_pa2 vdd vss pa2

.control
save outp outn inp inn
op
let out_cm_v = (v(outp) + v(outn)) / 2
print out_cm_v

ac dec 100 1e7 1e11
let gain = vm(outp, outn)
meas ac gain_100m find gain at=100e6
let relative_db = vdb(outp, outn) - 20 * log10(gain_100m)
meas ac bw_hz when relative_db=-3 fall=1 from=100e6
let bw_mhz = bw_hz / 1e6
print gain_100m bw_mhz
.endc

.end
