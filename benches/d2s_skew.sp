d2s and kit inverter driven by pa2, skew and duty

* swing is the settled peak-to-peak of v(pap) - v(pan), the optical swing times Z. The drive
* into pa2 is scaled to it at the start of the run because pa2's gain moves with the corner.
* pap and pan then sit where the receiver holds them, and pa2's own poles and loads shape
* the edges, so the peak-to-peak reached within a half period (swing_pp_v) can be smaller.
.param swing=0.26
.param edge=300p

vsup vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
iib vdd_aux ib 10u
ipa2 vdd_aux ib_pa2 10u
vswing level 0 {swing}

* pa1 outputs, its poly loads and its tail currents at tt
* they set pa2's input level and source impedance, so they follow pa1's own sizes
xrl1 vdd_aux s1p 0 sky130_fd_pr__res_high_po w=1 l=7.5
xrl2 vdd_aux s1n 0 sky130_fd_pr__res_high_po w=1 l=7.5
itp s1p 0 140u
itn s1n 0 140u
cw_s1p s1p 0 4f
cw_s1n s1n 0 4f

* differential drive, scale in uA
* The transient starts from the drive's mean (vhigh at 0), so that dcr's averages and
* pair gates, about 0.7 pF a side, need not discharge into pa2 during the run. vhigh
* holds the drive at its high state for the scaling sweep.
vsquare square 0 pulse(1 -1 1n {edge} {edge} {2n-edge} 4n)
vgate gate 0 pwl(0 0 1n 0 {1n+edge/2} 1)
vhigh high 0 0
bunit unit 0 v=v(square)*v(gate) + v(high)
vscale scale 0 10
bdp s1p 0 i=-1e-6*v(scale)*v(unit)
bdn s1n 0 i=1e-6*v(scale)*v(unit)

* post-amplifier, with dcr as its other load
* dcr's open loop would rail vctl and load pap and pan unevenly, so vctl is held.
xpa2 s1p s1n pap pan ib_pa2 vdd_aux 0 pa2
idcr vdd_aux ib_dcr 10u
xdcr pan pap sink ib_dcr vdd_aux 0 dcr
vsink sink 0 0.85
vhold xdcr.vctl 0 0.7
cw_pap pap 0 8f
cw_pan pan 0 8f

* d2s and inv_4 with the receiver's wire loads
xdut pap pan slice ib vdd 0 d2s
xinv slice 0 0 vdd_aux vdd_aux clk sky130_fd_sc_hd__inv_4
cw_slice slice 0 4f
cw_clk clk 0 7f
cload clk 0 50f

* zero crossings for the measures
bdiff diff 0 v=v(pap)-v(pan)
bslice clkc 0 v=v(clk)-v(vdd)/2
berror error 0 v=v(pap)-v(pan)-v(level)/2

.control
set num_threads=1

* scale the drive to reach swing/2 in the high state: a coarse sweep, then a fine one
* around its crossing (each point of a fine sweep over the whole range costs a gmin step)
alter vhigh dc = 1
dc vscale 0 80 0.5
meas dc drive_coarse when v(error)=0 cross=1
let drive_lo = drive_coarse - 0.5
let drive_hi = drive_coarse + 0.5
dc vscale $&drive_lo $&drive_hi 0.02
meas dc drive_ua when v(error)=0 cross=1
alter vscale dc = drive_ua
alter vhigh dc = 0
echo "drive_ua = $&drive_ua"

save v(diff) v(clkc) i(vsup) v(pap) v(pan) v(vdd)
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
tran 2p 64n 0 10p

* ten whole cycles from 20 ns
let k = 0
let rise_sum = 0
let fall_sum = 0
let high_sum = 0
while k < 10
  let t0 = 20e-9 + 4e-9*k
  meas tran cross_down when v(diff)=0 fall=1 td=$&t0
  meas tran cross_up when v(diff)=0 rise=1 td=$&t0
  meas tran clk_rise when v(clkc)=0 rise=1 td=$&cross_down
  meas tran clk_fall when v(clkc)=0 fall=1 td=$&cross_up
  let rise_sum = rise_sum + clk_rise - cross_down
  let fall_sum = fall_sum + clk_fall - cross_up
  let high_sum = high_sum + clk_fall - clk_rise
  if k = 0
    let first_rise = clk_rise
  end
  let k = k + 1
end
* clk's fall from 90 to 10% of vdd, the last stage's own edge, after the last whole cycle's rise
let clk_hi = 0.4*v(vdd)[0]
let clk_lo = -0.4*v(vdd)[0]
meas tran fall_90 when v(clkc)=$&clk_hi fall=1 td=56e-9
meas tran fall_10 when v(clkc)=$&clk_lo fall=1 td=$&fall_90
let fall_time_ps = (fall_10 - fall_90)*1e12
echo "fall_time_ps = $&fall_time_ps"
meas tran cross_end when v(diff)=0 fall=1 td=60e-9
meas tran last_rise when v(clkc)=0 rise=1 td=$&cross_end
meas tran idd avg i(vsup) from=20e-9 to=60e-9
meas tran diff_max max v(diff) from=20e-9 to=60e-9
meas tran diff_min min v(diff) from=20e-9 to=60e-9
meas tran pap_avg avg v(pap) from=20e-9 to=60e-9
meas tran pan_avg avg v(pan) from=20e-9 to=60e-9

* first stage's saturation margin, vds - vdsat, the least over both halves and ten cycles
let sat_m1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sat_c1 = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_c2 = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran pair_min1 min sat_m1 from=20e-9 to=60e-9
meas tran pair_min2 min sat_m2 from=20e-9 to=60e-9
meas tran cascode_min1 min sat_c1 from=20e-9 to=60e-9
meas tran cascode_min2 min sat_c2 from=20e-9 to=60e-9

let duty_pct = 100*high_sum/(last_rise - first_rise)
let rise_delay_ps = rise_sum/10*1e12
let fall_delay_ps = fall_sum/10*1e12
let skew_ps = rise_delay_ps - fall_delay_ps
let idd_ma = -idd*1e3
let swing_pp_v = diff_max - diff_min
let level_v = v(vdd)[0] - (pap_avg + pan_avg)/2
echo "duty_pct = $&duty_pct"
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "skew_ps = $&skew_ps"
echo "idd_ma = $&idd_ma"
echo "swing_pp_v = $&swing_pp_v"
echo "level_v = $&level_v"
let pair_sat_v = pair_min1
if pair_min2 < pair_min1
  let pair_sat_v = pair_min2
end
let cascode_sat_v = cascode_min1
if cascode_min2 < cascode_min1
  let cascode_sat_v = cascode_min2
end
echo "pair_sat_v = $&pair_sat_v"
echo "cascode_sat_v = $&cascode_sat_v"
.endc

.end
