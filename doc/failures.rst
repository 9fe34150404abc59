Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and its fix. Every figure is from the schematic, in `signoff sim` runs of the block testbenches in benches/ (tia_pair_ac, dcr_open, dcr_floor, d2s_skew, d2s_offset, pa_linearity, offset) at the corner named, or at tt where none is.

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

With the floor set to the vctl of a 3 uA sink current, only 0.16 V under vctl at 10.6 uA, the follower's subthreshold conductance cut the OTA gain to 48 dB. The floor now sits at the vctl of a 0.5 uA sink current, 0.25 V under vctl at 10.6 uA.

Slow bias and floor at power-up
-------------------------------

The top-source bias node of the OTA carries several picofarads of gate and rides up with the supply, and its 10 uA feeder needed about 350 ns to bring it down. A start-up path now pulls that node down until a 1:60 sense copy conducts, and it settles in about 50 ns. The first floor (a 1:4 follower at 0.5 uA) charged the 20 pF integrator at under 1 V/us. The floor now runs at 2 uA with a 2.5 times follower and a 4 times sink copy.

d2s offset from its poly loads
------------------------------

The first d2s loads were 1 um wide, and the res_high_po model's mismatch (2.06 %um on the body and 6.3 %/sqrt(w) on each head) put each load about 1.2% off, worth 1.3 mV at the input. The loads are now 4 um wide and the 30-sample sigma fell from 2.3 to 1.39 mV. Note also that the model scales nfet_01v8 threshold mismatch by (0.064/l + 0.992), which is 1.42 at 0.15 um.

d2s fixed offset and skew
-------------------------

With 0.15 um PMOS in the mirror the gain before the first inverter was too low, and the inverter's switching point sat 1.06 mV (input-referred) off balance at ff_cold. A 0.2 um mirror and a common-source copy of it reduced that to 0.22 mV or less, but moved the skew to -40 ps. The first inverter's P/N ratio (0.7/1) brings the skew back within -25 to +33 ps.

Post-amplifier compressing at the largest light
-----------------------------------------------

The first post-amplifier had undegenerated lvt pairs. pa1 ran in moderate inversion for tail headroom, and its tanh characteristic left only 0.6 of the small-signal gain at the ends of the 69.5 uA swing. Both stages now have source degeneration between split tails, which costs no headroom because no bias current flows in it. The gain at the ends of the swing is 0.83 of midscale at tt.

Offset testbench too slow in a DC sweep
---------------------------------------

The offset testbench first swept the input current at DC after cutting the loop. The open loop rails vctl, and ngspice then needed gmin stepping at every one of 1000 points, about 2 CPU-minutes a sample. The testbench now ramps the input slowly in a transient (2 uA/us), which takes seconds a sample and errs by a few pA.
