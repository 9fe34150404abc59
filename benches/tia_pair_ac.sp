* tia_pair ac response and operating point

vdd vdd 0 {vdd}
vss vss 0 0

* photodiode, dc 0 because the loop removes the average
ipd vdd in dc 0 ac 1
cpd in vdd 94.1f

* sink drain and pa1 inputs
csink in vss 5f
cpa1p out vss 10f
cpa1n ref vss 10f

xdut in out ref vdd vss tia_pair

.control
save in out ref vdd#branch
op
let trip_v = v(out)
let ref_v = v(ref)
let idd_ma = -i(vdd) * 1000
print trip_v ref_v idd_ma

ac dec 100 1e7 1e11
meas ac zt_dbohm find vdb(out) at=100e6
let relative_db = vdb(out) - zt_dbohm
meas ac bw_hz when relative_db=-3 fall=1 from=100e6
meas ac peak_db max relative_db from=100e6 to=10e9
let bw_mhz = bw_hz / 1e6
* 100 MHz is inside the range and reads 0 dB by definition, but the sweep's grid can miss it by a hair
let peaking_db = abs(peak_db * (peak_db gt 0))
print bw_mhz peaking_db
.endc

.end
