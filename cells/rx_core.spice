.subckt rx_core in sink clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd vss

* signal path
xtia in tia ref vdd vss tia_pair
xpa1 tia ref s1p s1n ib_pa1 vdd vss pa1
xpa2 s1p s1n pap pan ib_pa2 vdd vss pa2
xd2s pap pan slice ib_d2s vdd vss d2s
xinv slice vss vss vdd vdd clk sky130_fd_sc_hd__inv_4

* dc restore
* pan on the positive input, so the loop is negative
xdcr pan pap sink ib_dcr vdd vss dcr

* estimated wire loads
* 0.1 fF/um of metal 2 over assumed runs of 20 to 80 um
cw_in in vss 3f
cw_sink sink vss 2f
* tia and ref are extracted inside tia_pair and pa1; 1 fF is the joint between the two
cw_tia tia vss 1f
cw_ref ref vss 1f
cw_s1p s1p vss 4f
cw_s1n s1n vss 4f
cw_pap pap vss 8f
cw_pan pan vss 8f
* slice and clk also carry what the kit inverter's netlist leaves out, its own wiring
* (about 1 fF at A) and its drain junctions and wiring (about 4 fF at Y), as extracted
* from its layout with Magic
cw_slice slice vss 4f
cw_clk clk vss 7f
.ends
