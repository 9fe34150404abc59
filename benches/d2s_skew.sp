d2s and kit inverter, symmetric differential drive, skew and duty

.param swing=0.26
.param vcm={vdd-0.55}
.param half={swing/4}
.param edge=300p

vsup vdd 0 {vdd}
vkit vdd_kit 0 {vdd}
iib vdd ib 10u

* pap and pan through the post-amplifier's output resistance
vp drivep 0 pulse({vcm+half} {vcm-half} 1n {edge} {edge} {2n-edge} 4n)
vn driven 0 pulse({vcm-half} {vcm+half} 1n {edge} {edge} {2n-edge} 4n)
rp drivep inp 3k
rn driven inn 3k

xdut inp inn out ib vdd 0 d2s
xinv out 0 0 vdd_kit vdd_kit clk sky130_fd_sc_hd__inv_4
cload clk 0 50f

* zero crossings for the measures
bdiff diff 0 v=v(inp)-v(inn)
bslice clkc 0 v=v(clk)-v(vdd)/2

.control
set num_threads=1
save v(diff) v(clkc) i(vsup)
tran 2p 64n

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
meas tran cross_end when v(diff)=0 fall=1 td=60e-9
meas tran last_rise when v(clkc)=0 rise=1 td=$&cross_end
meas tran idd avg i(vsup) from=20e-9 to=60e-9

let duty_pct = 100*high_sum/(last_rise - first_rise)
let rise_delay_ps = rise_sum/10*1e12
let fall_delay_ps = fall_sum/10*1e12
let skew_ps = rise_delay_ps - fall_delay_ps
let idd_ma = -idd*1e3
echo "duty_pct = $&duty_pct"
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "skew_ps = $&skew_ps"
echo "idd_ma = $&idd_ma"
.endc

.end
