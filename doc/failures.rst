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
