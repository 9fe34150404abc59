Design failures
===============

Each entry is a failure met in design, with its cause and its fix. The entries up to the offset testbench were met while the first cut was built, and the later ones while its margins were repaired and the core was drawn. Every figure is from `signoff sim` runs of the testbenches in benches/ at the corner named, or at tt where none is, and is from the schematic unless the entry says extracted.

TIA over-damped with no room for the MIM
-----------------------------------------

The first TIA, with short channels and no feedback capacitor, had a Q of 0.54 to 0.61 and 2.3 to 3.6 GHz of bandwidth. Lowering the inverter current made it worse, because the Ro Cx term of the RUNE paper's equation (4) grows with Ro. With high gain Q tends to sqrt(gm Rf Cx Cy)/(Cx + Cy), so only gm, Rf or the output capacitance Cy can raise it. A 30 fF MIM at each inverter output now makes the loop under-damped without Cf, and Cf (22.2 fF) is chosen for a Q of exactly 0.707 at ss_hot.

The inverter's own Cgd is about 1.4 fF in the kit's models. The larger BSIM Cdg term feeds forward, not back, so Cgd does little of the damping that the design plan expected of it.

Feedback capacitor too strong to trim
-------------------------------------

Cf appears multiplied by the inverter gain plus one (about 20), so even the smallest legal MIM (1 by 1 um) moved Q by about 10%. The output MIM above raises Q without Cf far enough (about 0.9) that a legal Cf brings it down to 0.707.

Standard PMOS too slow at 1.62 V and 0 C
----------------------------------------

A self-biased inverter of standard devices draws about 8.7 times less current at ss_cold than at tt, and a standard pfet_01v8 puts the trip point near 0.6 V. Both inverter devices of the TIA pair are lvt.

pfet_01v8 threshold against length
----------------------------------

The threshold of pfet_01v8 rises from about 0.75 V at 0.15 um to 1.0 to 1.08 V at 0.5 um and longer. A PMOS diode load on an NMOS pair at VDD - 0.55 V then has no headroom at 1.62 V. The OTA of dcr became a folded cascode with an NMOS output mirror, and the d2s mirror load was shortened to 0.2 um behind a resistively loaded first stage.

OTA top sources at the triode edge
----------------------------------

The folded cascode's top sources first ran at 0.19 V of Vsd against 0.195 V of Vdsat, and their output conductance (74 uS) shunted the fold nodes, which cost 27% of the OTA transconductance. The sources were widened to 200/2 and their resistor drop cut to 45 mV.

vctl floor leaking into the OTA output
--------------------------------------

With the floor set to the vctl of a 3 uA sink current, only 0.16 V under vctl at 10.6 uA, the follower's subthreshold conductance cut the OTA gain to 48 dB. The floor was moved to the vctl of a 0.5 uA sink current, 0.25 V under vctl at 10.6 uA, where it still sits. The follower itself was later replaced (see the floor follower entry below).

Slow bias and floor at power-up
-------------------------------

The top-source bias node of the OTA carries several picofarads of gate and rides up with the supply, and its 10 uA feeder needed about 350 ns to bring it down. A start-up path now pulls that node down until a 1:60 sense copy conducts, and it settles in about 50 ns. The first floor (a 1:4 follower at 0.5 uA) charged the 20 pF integrator at under 1 V/us, and the first cut's floor ran at 2 uA with a 2.5 times follower and a 4 times sink copy.

d2s offset from its poly loads
------------------------------

The first d2s loads were 1 um wide, and the res_high_po model's mismatch (2.06 %um on the body and 6.3 %/sqrt(w) on each head) put each load about 1.2% off, worth 1.3 mV at the input. The loads were made 4 um wide, which they still are, and the 30-sample sigma fell from 2.3 to 1.39 mV. Note also that the model scales nfet_01v8 threshold mismatch by (0.064/l + 0.992), which is 1.42 at 0.15 um.

d2s fixed offset and skew
-------------------------

With 0.15 um PMOS in the mirror the gain before the first inverter was too low, and the inverter's switching point sat 1.06 mV (input-referred) off balance at ff_cold. A 0.2 um mirror and a common-source copy of it reduced that to 0.22 mV or less, but moved the skew to -40 ps. In the first cut the first inverter's P/N ratio (0.7/1) brought the skew back within -25 to +33 ps. The second stage was later rebuilt (see the d2s entries below).

Post-amplifier compressing at the largest light
-----------------------------------------------

The first post-amplifier had undegenerated lvt pairs. pa1 ran in moderate inversion for tail headroom, and its tanh characteristic left only 0.6 of the small-signal gain at the ends of the 69.5 uA swing. Both stages now have source degeneration between split tails, which costs no headroom because no bias current flows in it. The gain at the ends of the swing is 0.83 of midscale at tt.

Offset testbench too slow in a DC sweep
---------------------------------------

The offset testbench first swept the input current at DC after cutting the loop. The open loop rails vctl, and ngspice then needed gmin stepping at every one of 1000 points, about 2 CPU-minutes a sample. The testbench now ramps the input slowly in a transient (2 uA/us), which takes seconds a sample and errs by a few pA.

pa1 tail sources in triode
--------------------------

pa1's tail sources (w=20, l=1) ran at a vdsat of 0.17 to 0.22 V, but the tail node sits only 0.10 V above ground at ss_cold and 0.15 V at ss_hot, because it is the TIA trip point less the pair's Vgs. The tails were in triode at four of five corners and carried 75 uA instead of 100 at ss_cold (pa_linearity with an operating-point print). The tails and their reference are now 8 times wider (w=160, nf=16) and run near weak inversion, where vdsat is 0.074 V at ss_cold. The tail stays 0.018 V above vdsat there at rest, and pa_linearity prints the margin at both ends of the largest swing (-0.017 to +0.033 V at ss_cold, 0.001 to 0.057 V at ss_hot). The end of the swing at ss_cold still touches the triode edge, because Z is highest there, and that share belongs to the Z spread over corners.

Loop testbench blind to a wrong loop sign
-----------------------------------------

The loop testbench found its operating point with the loop closed. With the OTA inputs swapped in a scratch copy the loop is positive, the operating point rails vctl, the loop gain at the start of the sweep is below 1, and the measurement stops with an error instead of a figure. A phase margin row can't fail on a run that gives no value. The testbench now sets vctl at DC with a servo from the sink current (10 MOhm, so the sink misses iph by tens of nA) through a 1 GH inductor that is open over the sweep. The loop is then measured at the point it is meant to hold. The nominal figures at tt moved by less than 1% (3.51 and 4.79 MHz, 78.1 and 73.8 deg), and the swapped OTA reads -102 to -106 deg.

Dummy gate contacts against the taps
------------------------------------

The first tia_pair layout placed the substrate taps right beside the inverter rows, and the poly contacts that tie the dummy gates down came 0.14 um from the tap diffusion. Magic flagged licon.14 and licon.9 with psdm.5a, because a poly contact needs 0.235 um to a p-tap. Every tap now sits 0.65 um from its row edge.

nsdm slivers between diffusion islands
--------------------------------------

pa1's rows are separate diffusion islands 0.27 to 0.5 um apart, each with its own nsdm. KLayout flagged the gaps between them (nsdm.1, under 0.38 um). One nsdm now covers each whole row.

pa1 output wiring
-----------------

The first drawn pa1 reached 1195 MHz extracted at tt against 1519 MHz on the schematic, because the output routes ran long and close (about 6 fF each). Shorter, wider-spaced output routes brought it to 1321 MHz.

OTA slew limit that wider cascodes can't lift
---------------------------------------------

The folded-cascode OTA can put no more than 2 I_top - I_tail into vctl, about 20 to 25 uA, because the collapsed side's pair device takes no more than its own top source. Acquisition after power-up ran at about 1.7 V/us into the 20 pF integrator, and widening the cascodes did not change it. A separate slew-boost pair with a dead zone now adds 57 to 122 uA at 0.3 V of averaged error (dcr_boost at every corner) and is off at lock.

Boost threshold against the ripple
----------------------------------

With the boost pair on the RC-averaged inputs directly, the 250 MHz ripple at 42.5 uA (62 mV peak at ss_hot, 117 mV at ss_cold) forced a 0.15 to 0.2 V threshold, which did nothing for start-up at 10.6 uA. A further 100 kOhm and 20 fF in front of the boost pair cut its ripple to 7 to 12 mV (dcr_ripple), and the threshold is now 77 to 101 mV.

Floor follower leaking into the OTA output
------------------------------------------

Once the output mirror had its headroom, the subthreshold leak of the floor's source follower limited the footroom instead (0.051 to 0.086 V, and 0.033 V at tt with its source at the intended 2 uA). A weaker follower made the floor take 411 to 832 ns to reach its level, or never reach it. The follower was replaced by a floor that compares a 4 times copy of the sink with a 2 uA source and mirrors the shortfall into vctl, and which puts nothing into vctl above its level.

Floor defeated by the boost's dead zone
---------------------------------------

The first comparing floor pulled on the boost's up node, so it had to overcome the boost's own dead zone. A negative averaged error of 20 to 30 mV defeated it, and vctl sat at 0.06 to 0.14 V. The floor now has its own 40 times output mirror.

Average pole against the real source
------------------------------------

With pa2's poly loads as the source in place of 3 kOhm, the RC average's pole fell to 23.4 MHz at ss_hot, and the boost's gate branch took it to 20.6 MHz, against a 25 MHz row. The average is now 8 kOhm and 64 fF a side (27.4 MHz at ss_hot).

Loop servo started far from its point
-------------------------------------

The first servo of the loop testbench was linear, so at the start of Newton's iteration it asked for 0.8 V plus 10 MOhm times iph, 426 V at 42.5 uA. The operating point then depended on the iteration's luck and failed at 7 of 10 points with the repaired dcr. The servo is now bounded with a tanh between 0 and 1.6 V and converges at every point, with the same figures where both converged.

d2s tail in triode at the real level
------------------------------------

d2s's block testbenches set pap and pan at vdd - 0.55 V, but the receiver holds them 0.68 V under vdd at ss_hot. There the first tail, whose 1 um reference set a vdsat of 0.233 V, had only 0.178 V and was in triode. The testbenches are now driven by pa2 at the receiver's level, the reference is 4 um wide, and with a wider cascoded pair the first tail sits 89 mV above its vdsat at ss_hot. Driven at the real level, the first cut's d2s also missed its own offset row (4.83 mV at 3 sigma against 4.5 mV).

Bias line kicked by the output
------------------------------

The pull-down at b, which swings rail to rail, shared the tails' gate line. Its gate-drain capacitance moved that line by 12 mV between the two output states at ff_cold, so every tail current depended on the state. The pull-down now has a mirror of its own.

Second stage collapsing on one side
-----------------------------------

With a mirror load, the second stage's a and tail2 fell to ground on one side only when fully switched, so the first stage's two loads differed with the state. Its kickback made the low phase of pap - pan 13 to 42 ps longer than the high phase, up to 1% of duty. Diode loads on both sides, each copied to b, make the second stage symmetric within 0.1 ps, and cascodes on the input pair cut the kickback at small swings.

Fixed offset from a skewed inverter
-----------------------------------

The skew was first tuned with the inverter after the symmetric stage at 2.4/0.5, which moved b's trip point away from the level where the pull-up and pull-down copy their diodes alike. The fixed offset reached 1.08 mV at ff_cold. That inverter is now nearly balanced (2/0.6), the pull-down mirror is longer, and a 98 fF MIM on a sets the skew (-22 to +23 ps at every corner and both swings).

Input capacitance against start-up
----------------------------------

A twice-wider d2s pair without cascodes (394 fF at the input) cut the pap - pan swing by 30% and stretched start-up at ss_hot to 494 ns. The cascodes remove the Miller part, so a 1.4 times pair gives 283 fF.

d2s testbench loads that do not match the receiver
-------------------------------------------------

An open-loop dcr on pap and pan rails vctl and loads the two sides unevenly, which moved the testbench's duty by 0.4%. A copy of dcr's RC average then served, but it missed the pair's gate capacitance and would have gone stale with any change to dcr. The testbench now loads pap and pan with dcr itself and holds vctl. Its averages and gates (about 0.7 pF a side) then needed tens of ns to discharge from the drive's first level, which moved the input halves by 80 ps at 20 ns. The transient now starts from the drive's mean, and the halves settle within 3 ps by 20 ns (d2s_skew at tt and ss_hot, 50.19 and 50.58% against 50.18 and 50.55% with the copy).

d2s testbench slowed by a fine DC sweep
---------------------------------------

Once d2s_skew was driven by pa2 and loaded by dcr, each point of the sweep that scales its drive (0 to 80 uA in 0.02 uA steps) needed a gmin step, and one run took up to 590 s, which put the block configuration at 15.5 minutes. The sweep now runs in 0.5 uA steps and then in 0.02 uA steps over 1 uA around the crossing. The drive it finds is the same to five digits, and a run takes about 30 s (ff_cold, both swings).

Model noise source too slow
---------------------------

The model's seeded noise current was first a PWL source at 20 ps steps, 60,000 points for a 1.2 us record. ngspice stops at every point, and one record took 93 to 129 s against 3 s without noise. A trrandom source at 20 ps ran for more than 10 minutes before it was stopped. The PWL now steps at 100 ps, which still reaches 5 GHz, three times the TIA's bandwidth, and a record takes about 13 s. The cost still grows faster than the record, so a 3.2 us record took about 2 minutes with eight runs in parallel, and the model's sweep takes 2.4 us records on a grid of three powers and three extinctions.

Model testbench spending minutes on a sweep it does not read
------------------------------------------------------------

The model testbench runs dcr_open to read the OTA's transconductance at the locked vctl, and that testbench also sweeps the OTA output in 5 mV steps for the block's headroom rows. Each point needed a gmin step, and the run took 296 s at tt. The model's copy sweeps in 50 mV steps (50 s). The block rows keep the 5 mV sweep.

Error check matching a node
---------------------------

The model testbench first failed every run whose log held a line starting with "error", and d2s_skew prints the operating point of its node named error. Only ngspice's own error lines ("Error:", "Error on line") now fail a run.

Post-amplifier pole fitted at one point
---------------------------------------

The model's post-amplifier pole was first placed where the chain of TIA, pa1 and pa2 falls 3 dB below its gain at 10 MHz, which put it at 78 MHz at tt. The chain does not fall like one pole. pa2's loads and d2s's input form a pole near 100 MHz, and the gain falls more slowly above it, so that pole left the model 40% short of the chain's gain at 500 MHz. The pole is now fitted by least squares in log magnitude from 10 MHz to 1 GHz (127 MHz at tt), which holds the gain within 21% over that band and within 2% at 250 MHz.

CI over its 30 minutes
----------------------

With the model testbench and its fault, the clean-clone CI took 35 minutes on 8 cores. The 70 duty runs of the receiver took 8074 CPU-seconds of it, and dcr_open at ff_cold, with its output swept in 5 mV steps, held the block configuration for 464 s. The duty testbench now limits its step to 20 ps instead of 10 ps, which moved duty by 0.008% at ss_hot and takes about 60% of the time, and dcr_open sweeps in 10 mV steps. The model testbench runs four of its block testbenches at a time and scales d2s_skew's drive and finds d2s_offset's decision with coarser sweeps than the block rows use.

The entries below were met while the decision path was made fast. Their figures come from `signoff sim` runs of the chain testbench (benches/chain.sp) and the block testbenches on scratch variants of the cells, on the schematic, unless an entry says otherwise.

Decision behind a 96 MHz chain
------------------------------

pa2's 3.4 kOhm poly loads drove d2s's two 42 um2 gates, and the chain from the photodiode to pap - pan fell 3 dB at 71 to 87 MHz over the corners while the TIA alone reached 1.3 to 2.4 GHz. Duty moved 6.4% per uA of offset at tt and 10.6 uA. pa2 now runs 1.2 mA a side into 480 Ohm, and pa1 drives it from 1.9 kOhm, so the chain reaches 693 MHz at ss_hot with tia_pair and pa1 extracted.

pa2's pair loading pa1
----------------------

With pa2 at 1 mA a side through a 40 um lvt pair, pa1's 3.9 kOhm loads saw about 70 fF and put pa1's pole at 540 to 570 MHz, so the whole chain reached only 383 to 489 MHz. The gate capacitance of pa2's pair, not d2s, was most of pa1's load. A 24 um pair halves it, and pa1's loads were lowered to 1.9 kOhm with its current raised to about 220 uA a side.

Output conductance of short lvt devices
---------------------------------------

An nfet_01v8_lvt pair at l=0.15 and 1.2 mA has 0.8 to 1.2 mS of output conductance, which shunted pa2's 480 Ohm loads and took 20 to 26% of its gain, most at ff. pa2's gain then spanned 1.83 to 2.21 over the corners with a constant-gm bias, as much as with a fixed one. The standard-Vt pair has about 0.6 mS and brought the span to 1.99 to 2.11. pa2's inputs sit high enough that the higher threshold costs no tail headroom.

Constant-gm bias that never let go of its start-up
-------------------------------------------------

The first multipliers had a 1:20 sense copy of the PMOS mirror against a 1.2 uA load, so sense never rose and the kick held pg down for good. The bias current then did not depend on the multiplier's resistor at all (pa1's tails at 534 uA for every resistor from 10 to 52 kOhm at tt). The sense copy is now the mirror's own size. The same runs showed a pfet_01v8 mirror at l=1 leaving only 0.25 V across xb2 at ss_cold, and at 1.98 V the channel-length error between the mirror's drains set the current. The mirror is pfet_01v8_lvt at l=2, and the NMOS pair of the multiplier is at l of 1.1 to 1.4.

Bias current set by mismatch
----------------------------

With a 1.6/0.5 unit device in pa2's multiplier, a 30-sample duty run at tt showed 0.36 mW of power sigma, because the few millivolts between xb1 and xb2 are a large share of the 50 to 100 mV that sets the current. The unit devices are now 4.5/1.4 (pa2) and 15/1.1 (pa1) with the same width to length, so the current density still follows the pair's.

pa1 tails against the TIA's trip point
--------------------------------------

pa1's tails sit at the TIA's trip point less the pair's gate voltage, 0.12 V at ss_cold, and the TIA's single-ended swing moves them another 37 mV at 42.5 uA. Any more current in pa1 raises the gate voltage, and a wider pair loads the TIA (a 20% wider pair raised the TIA's peaking by 0.05 to 0.1 dB for 10 mV). The tails and their reference are at l=0.35, where vdsat falls to about 0.05 V, and the constant-gm bias gives the least current at the cold corners. The tails keep 0.011 V over vdsat at the end of the largest swing at ss_cold (pa_linearity).

Z held within 1.3 times
-----------------------

The plan asks for Z within about 1.3 times over the corners. Three designs of the post-amplifier were run at the five corners. With pa2 on a fixed bias and pa1 unchanged, Z spanned 10.2 to 20.2 kOhm (1.98 times). With a constant-gm bias in both stages and an lvt pa2 pair, it spanned 1.67 times, because of the output conductance above. With the constant-gm bias and a standard-Vt pa2 pair it spans 11.3 to 16.5 kOhm (1.46 times), where the post-amplifier's own gain varies by only 1.11 times. The rest is the TIA, whose closed-loop Z spans 1551 to 2078 Ohm (1.34 times) because its feedback resistor moves by 13.8% in its body and 12.5% in its heads between the resistor corners. No gain that follows the post-amplifier's own resistors removes that, so 1.3 times is out of reach without a trim, and the row stays printed as unmet.

pa1's degeneration below Magic's shortest body
----------------------------------------------

The 2 by 0.4 um res_high_po first chosen for pa1's degeneration cannot be drawn. Magic takes the first 0.08 um of body next to each head as contact and then needs 0.35 um of body (poly.1a), so the shortest body it passes is 0.51 um, while LVS compares the resistor's width and length with the schematic. The resistor is 2.14 by 0.51 um (263 Ohm) in both.

Finger edges coupling pa1's outputs to its tails
------------------------------------------------

The first drawing of the new pa1 ran met1 along every 5 um strip of the pair's fingers, and each drain-to-source edge carried 0.82 fF, 7.5 fF from each output to its tail. pa1_bandwidth fell to 1283.5 MHz at ss_hot, extracted. The drains now carry met1 only over their inner 0.7 um and the sources stop 0.9 um short of it (0.39 fF an edge), which gives 1328.7 MHz.

Post-amplifier shape of one zero and two poles
----------------------------------------------

The model's post-amplifier was first fitted with one zero and two poles from 10 MHz to 2 GHz. That form missed the gain by up to 23% near 2 GHz and read the chain's bandwidth 5% high. The chain held a pole-zero pair near 38 and 58 MHz (dcr's average loading pa2's old loads) and poles near 230 MHz and 2 GHz. The fit now takes a zero and up to three poles, and holds the chain within 2% from 10 MHz to 2 GHz.

One slow decision lag in the model
----------------------------------

The model's d2s was one lag of about 1.2 ns, which still held a third of the previous edge after half a period, so the model's edge followed the previous crossing as well as the present one. Its jitter read 15.6 ps against 13.5 ps on the transistors under the same noise. The lag is now three lags of a third each, each sliced again, which gave 12.5 ps.

Input noise density above 1 GHz
-------------------------------

The input-referred density of the receiver rises with frequency above 1 GHz (about 32 pA/rtHz at 3.2 GHz and 100 pA/rtHz near 5 GHz at tt), because the input capacitance makes the TIA's own noise grow there. A source shaped to it from .noise to 5 GHz is about 5 uA rms, and it doubles the time of the transistor run under noise (58 s without it, 123 s with it at tt). The chain passes only its low band, and the jitter it makes is noise alone: with the source off the transistors' rising-edge jitter reads 0.03 ps.

d2s's first stage in triode at the largest swing
------------------------------------------------

At 42.5 uA the whole 0.42 mA tail of d2s's first stage passed one 2.5 kOhm load, and the cascodes reached vds - vdsat of -0.10 to -0.24 V at every corner, the pair down to -0.047 V. The skew from the pap - pan crossing to clk then moved with the light, by up to 20 ps at ss_cold. The tail is now 0.29 mA, the loads drop at most 0.63 V (ss_hot) with the whole tail, and the cascodes are 80 um wide so that their gate-source voltage leaves the pair its headroom when pap or pan peaks near vdd. shoal_blocks rows d2s_pair_saturation and d2s_cascode_saturation print the margins at three swings.

d2s's offset after its first stage lost gain
--------------------------------------------

With the first stage's gain down to about 4, the second pair's mismatch is divided by only 4 at d2s's input. At 4 um2 a side it set half of d2s's offset at ff_hot (1.76 mV sigma in d2s_offset). The second pair is now 16 um2 a side with 2 um wide loads, which gave 1.52 mV sigma there, and d2s_offset at tt reads 3.03 mV at 3 sigma against 4.5 mV.

Tail charge moving the first stage's level
------------------------------------------

pap and pan move together by up to 0.13 V between the two crossings of the large swing. With the first design's 160 um tail, the current that charged the tail node moved the first stage's output level differently at each crossing, and the skew at the large swing drifted from that at the small one. The tail is now 24 um at l=0.5 for 0.29 mA, from a 1 um reference, which keeps the tail node light.

PMOS copies at 0.15 um
----------------------

The mirror stage's PMOS copies were first 0.15 um long. The copy into nd sits at a lower drain voltage than its diode and lost 8% of its current to the channel-length effect, so d2s's fixed offset reached 1.9 mV at ff_hot. They are 0.2 um long now, and xms, 1.7% wider than xmn6, centres the fixed offset (-0.44 to +0.39 mV over the corners).

dcr's footroom with pa2 on a constant-gm bias
---------------------------------------------

pa2's constant-gm bias carries the most current at ff_hot, where pap and pan sit at 0.945 V, 0.68 V under vdd. dcr's OTA then kept its gain only 0.090 V above vss at vctl, against the 0.1 V of dcr_footroom. The OTA's output mirror is now w=7 at l=4 (was 5), which lowers its gate-source voltage and gives 0.114 V at ff_hot. The planted mirror fault follows the new width (w=14 against 7).

pa2's tails under pa1's lowest outputs
--------------------------------------

pa2's tails keep only 0.037 V over vdsat at ff_hot at the end of the largest swing (pa_linearity at commit a0319b1), against the 50 mV of the design review (W3). pa1's constant-gm bias carries the most current where its loads are lowest, so pa1's outputs, pa2's inputs, sit lowest at ff_hot. A 36 um pair with about 180 Ohm of degeneration gave 0.077 V with Z and the linearity row where they were, and a 30 um pair 0.059 V, but the wider pair's gate and Miller capacitance pull pa1's own bandwidth under its 1200 MHz row (1144 and 1269 MHz at ss_hot on the schematic, against 1439 MHz with 24 um; the extracted cell runs about 7.7% lower). The 24 um pair stays, and the row stays unmet with its three attempts (doc/attempts).

pa1's tails against 50 mV
-------------------------

pa1's tails keep 0.011 V over vdsat at ss_cold. A pair twice as wide raised that to 0.035 V but cost the chain 80 MHz at ss_hot (561.6 MHz against 550) and the linearity row (0.773 at ss_cold). The tail sits at the TIA's trip point less the pair's gate-source voltage, so the 50 mV needs a change of the drawn core; the row stays unmet with its three attempts (doc/attempts).

Cascodes at 0.15 um and ff_cold's dc sweeps
-------------------------------------------

Every block testbench that holds d2s (dcr_open, dcr_boost, pa_linearity, d2s_skew) ran 4 to 9 times longer at ff_cold than at the other corners: dcr_open took 901 s and dcr_boost 614 s there, and set the block configuration's time in CI. At each point of a dc sweep Newton failed, then both gmin steppings, and source stepping found the point (1464 failures in dcr_boost's 801 points). Removing parts of d2s in a copy of the deck traced it to the first stage's cascodes at l=0.15: the kit's 0.15 um bin has a negative eta0 at ff, which ngspice warns of. At l=0.18 the same sweep finds every point directly (a d2s_skew run at ff_cold took 23 s instead of about 100 s). The cascodes are 100/0.18 so that their gate-source voltage, the pair's headroom, stays near the 80/0.15 device's (pair margin 0.041 V at ss_cold and the largest swing, against 0.046 V).

CI's time doubled by one missed row
-----------------------------------

With transimpedance_window, a missed row of the design's own, in signoff/shoal_rx.toml, the faults check ran every row of that configuration a second time on a clean copy (``signoff run ... --only =spec --items=`` with no items named) before it planted the faults, at 4 cores: the receiver's configuration then took about as long again as its own rows. The row is now judged in signoff/shoal_blocks.toml, which has no faults, from pa_linearity's DC sweep, the same DC transfer from the photodiode to pap - pan as the chain testbench's; extraction is capacitance only, so the drawn cells do not move it.

The entries below were met while the qualifying logic was built. Their figures come from its testbench, its flow and scratch ngspice runs of its gates.

clk_q's high time through the kit's clock buffers
-------------------------------------------------

With the gate held open and clk at 50%, clk_q's duty is 51.56% at tt, 50.96% at ss_hot, 53.11% at ss_cold, 51.66% at ff_cold and 51.91% at ff_hot (scratch SPICE of the clk to clk_q path, no wiring). Every non-inverting kit stage delays its fall more than its rise; at ss_cold each clkbuf_8 of the tree adds about 38 ps, dlclkp 20 ps and the output clkbuf_4 29 ps. Without a clock tree and output buffers about 20 ps remain, but clk's load doubles to about 40 fF. Not repaired: the choice moves d2s's skew balance and clk's own duty rows, so it is made with the receiver as a whole.

Delay cells on the ports
------------------------

Left to itself, the flow buffered every port with clkdlybuf4s15_1, and Magic's full rules flag licon.8a inside that cell while the flow's KLayout deck passes it. The ports are buffered with clkbuf_4 instead, and Magic then finds nothing.

down's half-cycle path
----------------------

An output delay on clk's rising edge turned the falling-edge flop behind down into a half-cycle path with 0.08 ns of slack. The analog blocks read down with no clock, so it is bounded at 1.5 ns instead.

Testbench races
---------------

The clear checker first polled in 10 ps steps and blamed a clk edge 1 to 3 ps after sig for clk_ok's fall; it now notes the edge count at the moment clk_ok falls. Checks at +1 ps raced stimulus placed at +1 ps, so stimulus near an edge moves by 2 and 5 ps. Icarus's $isunknown read 1 for a concatenation of known zeros, so a reduction XOR compared with x takes its place. Yosys rejects an initial assert, so the check of N is a generate-if that Yosys and Icarus both read.

The entries below were met when the offset testbench was first run at the crossings and d2s was mended. Their figures come from `signoff sim` runs of the offset testbench (tia_pair and pa1 extracted), of d2s_offset and of scratch copies of d2s_offset that print d2s's internal nodes, at the corner named, unless an entry names another run.

Offset at the low poly crossing
-------------------------------

At ss_cold_plow the residual offset read 0.754 uA at 3 sigma at 10.6 uA and 0.727 uA at 42.5 uA, against 0.6 uA, while ss_cold, which differs only in its passives, held. The specification's offset row names the five sign-off corners, so `make crossings` had never run it. d2s's share was 0.186 uA fixed and 0.156 uA sigma there. Its first two stages drew currents copied from ib into res_high_po loads, so with low poly their gains fell to 3.7 and 3.4 (5.0 and 4.4 at ss_cold). The second stage's outputs then sat higher, and the mirror stage's pair, whose drain sits a PMOS diode's 1.14 V under vdd at the cold slow corners, left saturation (vds - vdsat of -0.065 V). That halved the gain from the mirror stage's input to b, whose copies set most of d2s's offset. d2s_offset read 1.70 mV fixed and 1.76 mV sigma, against 0.44 and 0.94 mV at ss_cold.

The two stages now copy a current of vgs over a poly resistor, taken from ib through two stacked diodes and a follower. Their load drops then follow the poly, and a threshold as their headroom does, and were set to the values they had at ss_hot, where that headroom is least. At ss_cold_plow the gains are 4.8 and 4.2, the mirror stage's pair keeps 0.001 V over vdsat, d2s_offset reads -0.40 mV fixed and 1.10 mV sigma, and the offset is 0.485 uA at 3 sigma, with d2s's share 0.050 uA fixed and 0.104 uA sigma (`make crossings` at commit 421d7ef). The pair still has no margin at the cold slow corners. Mirror stage PMOS 24 um wide in place of 14 gave it 0.03 to 0.05 V more and took the fixed offset at ss_cold_plow from 1.70 to 0.92 mV on its own, but moved d2s's skew by about 20 ps, and was not kept.

Post-amplifier fit with a free gain
-----------------------------------

With d2s's new bias the chain's bandwidth at ff_hot moved by 0.2% (968.9 to 966.9 MHz), and the model's fit of the post-amplifier's shape, whose gain was free, took a pole-zero pair at 2.4 and 3.9 MHz below its 10 MHz to 2 GHz band, with a gain of 11.6 where the DC sweep gives 7.26. The model applies the DC sweep's gain, so its band sat 0.61 times too low, and model_noise read 37.6% at ff_hot against 10% (``signoff run`` in ``make test`` at commit 421d7ef). The shape is now fitted with its gain held at the DC sweep's (tests/cases/chain_ac_ff_hot.csv keeps that response), and model_noise reads 0.4 to 1.1% at the five corners.
