d2s input offset, differential dc sweep at the common mode

.param vcm={vdd-0.55}

vsup vdd 0 {vdd}
iib vdd ib 10u

* differential input split evenly about vcm
vcm cm 0 {vcm}
vdiff dp cm 0
ep inp cm dp cm 0.5
en inn cm dp cm -0.5

xdut inp inn out ib vdd 0 d2s
xinv out 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
cload clk 0 50f
bslice clkc 0 v=v(clk)-v(vdd)/2

.control
set num_threads=1
save v(clkc)
dc vdiff -15m 15m 5u
meas dc crossing when v(clkc)=0 cross=1
let offset_mv = crossing*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
