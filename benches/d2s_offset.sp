d2s input offset, driven by pa2 at the receiver's level

* pa2 is swept through the decision and the offset is read at its outputs, so pa2's
* own mismatch moves only the point of the sweep where clk changes state.

vsup vdd 0 {vdd}
ipa2 vdd ib_pa2 10u
iib vdd ib 10u

* pa1 outputs, its poly loads and its tail currents at tt
* they set pa2's input level and source impedance, so they follow pa1's own sizes
xrl1 vdd s1p 0 sky130_fd_pr__res_high_po w=1 l=7.5
xrl2 vdd s1n 0 sky130_fd_pr__res_high_po w=1 l=7.5
itp s1p 0 140u
itn s1n 0 140u

* differential drive in uA
vdrive drive 0 0
gdp s1p 0 drive 0 -1e-6
gdn s1n 0 drive 0 1e-6

* dcr is left out because its inputs end in capacitors and draw no dc current.
* open, it would rail and force gmin stepping at every point of the sweep.
xpa2 s1p s1n pap pan ib_pa2 vdd 0 pa2

xdut pap pan slice ib vdd 0 d2s
xinv slice 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
cw_slice slice 0 4f
cw_clk clk 0 7f
cload clk 0 50f

bdiff diff 0 v=v(pap)-v(pan)
bslice clkc 0 v=v(clk)-v(vdd)/2

.control
set num_threads=1
save v(clkc) v(diff) v(pap) v(vdd)

* coarse, then fine about the decision. pa2's lvt pair needs gmin stepping at every
* dc point, so a fine sweep over the whole range would take minutes.
dc vdrive -10 10 0.1
meas dc coarse when v(clkc)=0 cross=1
let low = coarse - 0.2
let high = coarse + 0.2
dc vdrive $&low $&high 0.001
meas dc crossing find v(diff) when v(clkc)=0 cross=1
meas dc pap_at find v(pap) when v(clkc)=0 cross=1
let offset_mv = crossing*1e3
let level_v = v(vdd)[0] - pap_at
echo "offset_mv = $&offset_mv"
echo "level_v = $&level_v"
.endc

.end
