post-amplifier linearity over the largest optical swing

* The TIA pair drives pa1 as in the receiver, and pap/pan carry d2s and dcr as
* their load. The input current is swept at DC with no loop, so 69.5 uA peak to
* peak about zero is the largest swing that the receiver sees at this corner.

vdd vdd 0 {vdd}
ipa1 vdd ib_pa1 10u
ipa2 vdd ib_pa2 10u
idcr vdd ib_dcr 10u
id2s vdd ib_d2s 10u

iin vdd in dc 0
cpd in vdd 94.1f

xtia in tia ref vdd 0 tia_pair
xpa1 tia ref s1p s1n ib_pa1 vdd 0 pa1
xpa2 s1p s1n pap pan ib_pa2 vdd 0 pa2
xd2s pap pan slice ib_d2s vdd 0 d2s
xdcr pan pap sink ib_dcr vdd 0 dcr
vsink sink 0 0.8

.control
set num_threads=1
save pap pan xpa1.tailp xpa1.tailn xpa2.tailp xpa2.tailn
save @m.xpa1.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xpa1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpa2.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xpa2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
dc iin -40u 40u 0.25u
let difference = v(pap) - v(pan)
let slope = deriv(difference)
meas dc slope_mid find slope at=0
meas dc slope_low find slope at=-34.75u
meas dc slope_high find slope at=34.75u
let z_kohm = -slope_mid / 1e3
let ratio_low = slope_low / slope_mid
let ratio_high = slope_high / slope_mid
meas dc level_low find difference at=-34.75u
meas dc level_high find difference at=34.75u
let swing_v = level_low - level_high
echo "z_kohm = $&z_kohm"
echo "gain_ratio = $&ratio_low"
echo "gain_ratio = $&ratio_high"
echo "swing_v = $&swing_v"

* tail sources of both stages, drain voltage over vdsat at both ends of the swing
let margin_p = v(xpa1.tailp) - @m.xpa1.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = v(xpa1.tailn) - @m.xpa1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
meas dc margin_p_low find margin_p at=-34.75u
meas dc margin_n_low find margin_n at=-34.75u
meas dc margin_p_high find margin_p at=34.75u
meas dc margin_n_high find margin_n at=34.75u
let tail_margin_low = min(margin_p_low, margin_n_low)
let tail_margin_high = min(margin_p_high, margin_n_high)
echo "tail_margin_v = $&tail_margin_low"
echo "tail_margin_v = $&tail_margin_high"
let margin2_p = v(xpa2.tailp) - @m.xpa2.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let margin2_n = v(xpa2.tailn) - @m.xpa2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
meas dc margin2_p_low find margin2_p at=-34.75u
meas dc margin2_n_low find margin2_n at=-34.75u
meas dc margin2_p_high find margin2_p at=34.75u
meas dc margin2_n_high find margin2_n at=34.75u
let tail2_margin_low = min(margin2_p_low, margin2_n_low)
let tail2_margin_high = min(margin2_p_high, margin2_n_high)
echo "tail2_margin_v = $&tail2_margin_low"
echo "tail2_margin_v = $&tail2_margin_high"
.endc

.end
