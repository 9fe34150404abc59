shoal-receiver datasheet
========================

shoal-receiver is an optical clock receiver IP for SKY130. It converts the current of an on-chip photodiode, lit by 250 MHz modulated light, into a CMOS clock at 50% duty. The duty holds over process, supply and temperature corners, device mismatch and a fourfold range of optical power (12.5 to 50 uW, 10.6 to 42.5 uA at 0.85 A/W).

Function
--------

An inverter TIA converts the photocurrent to a voltage against a dark replica of itself. A two-stage post-amplifier (pa1, pa2) amplifies the difference to pap and pan. Each stage takes its tail current from a constant-gm bias, a beta multiplier whose resistor is the same poly as the stage's loads, so that its gain is a ratio of resistors over process and temperature. pa2 runs about 1.2 mA a side into 480 Ohm loads, so the chain from the photodiode to the decision at pap - pan has 696 MHz or more at every corner, and the clock's edges are decided on a steep signal. A DC-restore loop (dcr) averages pap - pan, integrates it on a 20 pF MIM capacitor and drives an NMOS sink at the TIA input, which removes the average photocurrent. The decision threshold therefore sits at the middle of the optical swing at any power, and the offsets of the TIA, its replica and the post-amplifier lie inside the loop. A slew boost in dcr speeds acquisition after power-up and after a loss of light, and a floor holds the sink at its turn-on from the supply ramp. A differential-to-single-ended stage (d2s) drives the kit inverter sky130_fd_sc_hd__inv_4: a cascoded first stage that stays saturated over the whole swing, a second resistive stage, both biased by a diode's gate-source voltage across a poly resistor so that their gains hold over the poly corners, a mirror stage, and a last stage that is one finger of the kit inverter, so that each clk edge passes one rising and one falling transition and the inverter's rise-fall skew cancels.

::

               +---------------------------- dcr ---------------------------+
               |  sink <- integrator (MIM) <- OTA <- RC average <- pap,pan   |
               v                                                             |
    light -> in --[TIA]-- tia --+                                            |
                                 +--[pa1]--[pa2]-- pap,pan --+---------------+
           (dark) [replica]- ref+                            +--[d2s]-- slice --[inv_4]-- clk

The receiver contains no logic yet. The qualifying logic of the modes (rtl/qualify.sv) is built and judged on its own, and is not yet part of shoal_rx.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - in
     - input
     - Photodiode cathode side. The photodiode (94.1 fF) connects from vdd to in, and its current flows into in.
   * - clk
     - output
     - Clock, rail to rail, high while the light is high. Rated for 50 fF of load.
   * - ib_pa1, ib_pa2, ib_dcr, ib_d2s
     - input
     - Bias currents of 10 uA each, sunk into the pins from a source at vdd.
   * - vdd
     - supply
     - 1.62 to 1.98 V.
   * - vss
     - supply
     - Ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 100 C
   * - Optical power, average
     - 12.5 to 50 uW (photocurrent 10.6 to 42.5 uA at 0.85 A/W)
   * - Modulation
     - 250 MHz, 50% duty, 10 dB extinction, 150 ps edges (10 to 90%)
   * - Load on clk
     - 50 fF

Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C), ss_cold (1.62 V, 0 C), ff_cold (1.98 V, 0 C) and ff_hot (1.62 V, 100 C), with the passives high at ss and low at ff. Every row below holds at every corner and at both photocurrents unless it names fewer.

Specification
-------------

Transistor figures come from ``signoff run signoff/shoal_rx.toml`` in ``make test`` at commit 70a3087. In that run tia_pair and pa1 are simulated from their extracted layouts (capacitance only), and pa2, dcr, d2s and the kit inverter from their schematics, so the source column says "extracted core". Model figures come from the model and jitter testbenches in the same run, which fit the Verilog-A model to block runs with the same extracted cells at each corner. Margin is the distance from the worst value to the nearer limit.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 18 10 20

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - Transimpedance, 100 MHz, loop closed
     - 58 dBOhm or more
     - 63.8 dBOhm
     - ff_hot, 10.6 uA
     - 5.8 dB
     - extracted core
   * - TIA bandwidth (-3 dB)
     - 400 MHz or more
     - 1067 MHz
     - ss_hot, 42.5 uA
     - 667 MHz
     - extracted core
   * - TIA peaking above 100 MHz
     - 1 dB or less
     - 0.39 dB
     - ss_cold, 10.6 uA
     - 0.61 dB
     - extracted core
   * - Duty, every cycle from 500 to 700 ns
     - 46 to 54%
     - 49.84 to 50.45%
     - ss_cold, 42.5 uA (high end)
     - 3.55%
     - extracted core
   * - Duty at tt
     - 46 to 54%
     - 50.03 to 50.10%
     - tt, 42.5 uA
     - 3.90%
     - extracted core
   * - Clock frequency
     - 249 to 251 MHz
     - 250.0 MHz
     - every corner
     - 1.0 MHz
     - extracted core
   * - Clock frequency at tt
     - 249 to 251 MHz
     - 250.0 MHz
     - tt
     - 1.0 MHz
     - extracted core
   * - Start-up, duty settled, with the bias currents on from the start of a 20 ns supply ramp, time from the ramp's start
     - 500 ns or less
     - 274 ns
     - ss_hot, 10.6 uA
     - 226 ns
     - extracted core
   * - Supply power at tt
     - 11 mW or less
     - 9.03 mW
     - tt, 42.5 uA
     - 1.97 mW
     - extracted core
   * - Residual offset, 3 sigma of 30 samples
     - -0.6 to 0.6 uA
     - -0.419 to 0.453 uA
     - ff_hot, 10.6 uA (high end)
     - 0.147 uA
     - extracted core
   * - Loop phase margin
     - 60 deg or more
     - 77.5 deg
     - ff_cold, 42.5 uA
     - 17.5 deg
     - extracted core
   * - Loop unity-gain frequency
     - 2 to 6 MHz
     - 2.30 to 5.21 MHz
     - ss_hot, 10.6 uA (low end)
     - 0.30 MHz
     - extracted core
   * - Input-referred noise at ss_hot
     - 0.4 uA rms or less
     - 0.195 uA
     - ss_hot, 42.5 uA
     - 0.205 uA
     - extracted core
   * - Model TIA bandwidth against the extracted transistors
     - 10% or less
     - 1.68%
     - ff_hot, 10.6 uA
     - 8.32%
     - model, extracted core
   * - Model duty at 12.5, 25 and 50 uW, 10 dB, each power
     - 46 to 54%
     - 49.92 to 50.23%
     - ss_hot, 50 uW (high end)
     - 3.77%
     - model, extracted core
   * - Offset stretch, 3 sigma (gates nothing)
     - -0.3 to 0.3 uA
     - 0.453 uA (missed)
     - ff_hot, 10.6 uA
     - -0.153 uA
     - extracted core
   * - Duty stretch (gates nothing)
     - 48 to 52%
     - 49.84 to 50.41%
     - ss_hot, 10.6 uA (high end)
     - 1.59%
     - extracted core

The stretch rows gate nothing. The offset stretch (0.3 uA at 3 sigma) is missed at ff_hot, 10.6 uA, with 0.453 uA (mean 0.039 uA, 3 sigma 0.414 uA): d2s's share is 0.339 uA at 3 sigma and the loop's 0.241 uA. d2s's first stage keeps a low gain so that it stays saturated over the whole swing, and d2s's share is largest where Z is lowest.

Design's own rows
-----------------

The same run judges the design's own rows below, which hold the decision path, the mismatch and the model to the design's budgets (architecture, Budgets; design review W1 to W8).

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 18 10 20

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - Bandwidth from the photodiode to pap - pan, loop open
     - 550 MHz or more
     - 696 MHz
     - ss_hot
     - 146 MHz
     - extracted core
   * - Crossings of pap - pan moved per uA of input offset, as duty (d2s's own response, left out, moves clk's duty further)
     - 2.5% or less
     - 1.65%
     - ss_hot, 10.6 uA
     - 0.85%
     - extracted core
   * - Rising-edge jitter at 10.6 uA, seeded noise, 200 edges (tt and ss_hot; estimate from .noise)
     - 8.5 ps rms or less
     - 7.06 ps
     - ss_hot
     - 1.44 ps
     - extracted core
   * - Skew, pap - pan crossing to clk
     - -40 to 40 ps
     - -10.6 ps
     - ss_hot, 10.6 uA
     - 29.4 ps
     - extracted core
   * - Skew at 42.5 uA less skew at 10.6 uA
     - 10 ps or less
     - 7.2 ps
     - ss_hot
     - 2.8 ps
     - extracted core
   * - Duty, 30 mismatch samples, every cycle (ss_hot, ff_hot)
     - 46 to 54%
     - 49.12 to 51.35%
     - ss_hot, sample 22 (high end)
     - 2.65%
     - extracted core
   * - Duty, 30 mismatch samples, mean and 3 sigma of each sample's mean (ss_hot, ff_hot)
     - 46 to 54%
     - 48.84 to 51.69%
     - ss_hot (high end)
     - 2.31%
     - extracted core
   * - Start-up, design target (the same ramp and bias currents)
     - 400 ns or less
     - 274 ns
     - ss_hot, 10.6 uA
     - 126 ns
     - extracted core
   * - Start-up, 30 mismatch samples (ss_hot, ff_hot; the same ramp and bias currents)
     - 500 ns or less
     - 310 ns
     - ss_hot, sample 22
     - 190 ns
     - extracted core
   * - pa1 and pa2 bias settled after the supply ramp
     - 150 ns or less
     - 86 ns
     - ss_hot, 10.6 uA
     - 64 ns
     - extracted core
   * - Z from the photodiode to pap - pan (signoff/shoal_blocks.toml, pa_linearity)
     - 13.2 to 17.1 kOhm
     - 11.29 to 16.50 kOhm (missed)
     - ff_hot (low end)
     - -1.91 kOhm
     - schematic; a DC figure
   * - Model output noise at pap - pan against .noise
     - 10% or less
     - 1.1%
     - ff_cold
     - 8.9%
     - model, extracted core
   * - Model bandwidth to pap - pan against the chain testbench
     - 10% or less
     - 3.9%
     - ff_cold
     - 6.1%
     - model, extracted core
   * - Model jitter against the transistors under the same noise (tt)
     - 20% or less
     - 4.8%
     - tt
     - 15.2%
     - model, extracted core

Three of the design's own rows are missed and stand in signoff/pending, each with its attempts in doc/attempts: Z's window (above), and pa1's and pa2's tail margins (0.011 V at ss_cold and 0.037 V at ff_hot against 0.05 V, in ``signoff run signoff/shoal_blocks.toml`` in the same ``make test``, every cell from its schematic). The crossings that CI does not run are in doc/crossings.rst, from ``make crossings`` at commit 421d7ef. The specification's offset row is run there with its 30 samples and is met at every crossing (0.497 uA at 3 sigma at ss_hot_plow and 0.485 uA at ss_cold_plow the highest), and the rows missed there are in signoff/pending too.

Power is limited at tt only; over the corners it runs from 6.0 mW (ss_cold) to 12.6 mW (ff_cold, 1.98 V), most of it in pa2's constant-gm bias, which gives the most current where the poly is lowest.

Decision path and jitter
------------------------

The chain testbench (benches/chain.sp) opens the loop at the sink and drives the receiver from the photodiode. Its AC run gives the DC transimpedance to pap - pan and the -3 dB bandwidth under it, and two 64 ns transients at 17.35 and 69.55 uA peak to peak give how far the crossings of pap - pan move per uA of offset, as a share of the period (from how long pap - pan stays above and below a level shifted by Z times 0.1 uA), and the delays from the pap - pan crossings to clk's edges. The first figure measures pap - pan alone, and d2s's own response, which it leaves out, moves clk's duty further.

.. list-table::
   :header-rows: 1

   * - Corner
     - Z (kOhm)
     - Bandwidth (MHz)
     - pap - pan crossings moved per uA, 17.35 / 69.55 uA pp (% of duty)
     - Skew, 17.35 / 69.55 uA pp (ps)
   * - tt
     - 14.63
     - 901
     - 1.27 / 0.34
     - -2.0 / -0.9
   * - ss_hot
     - 16.50
     - 696
     - 1.65 / 0.45
     - -10.6 / -3.4
   * - ss_cold
     - 15.73
     - 733
     - 1.56 / 0.45
     - -6.6 / -4.8
   * - ff_cold
     - 12.06
     - 1133
     - 1.03 / 0.29
     - 6.1 / 6.7
   * - ff_hot
     - 11.28
     - 967
     - 1.19 / 0.31
     - -1.4 / 4.1

Jitter comes from transistors: the jitter testbench runs the duty testbench's receiver at 10.6 uA and 10 dB with a seeded input noise current (seed 1) whose density follows the noise testbench's input-referred spectrum to 5 GHz, and reads the rms of the rising edges' deviation from a fitted 250 MHz grid over 200 edges after lock. ngspice's devices are silent in transient, so the figure is an estimate from .noise. The model runs under the same noise record beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (ps rms)
     - Model (ps rms)
     - Model against transistors
   * - tt
     - 5.70
     - 5.98
     - 4.8%
   * - ss_hot
     - 7.06
     - 7.54
     - 6.8%

Before the model's decision range (V_cmp) and last lag (tau_f) were fitted from d2s's block runs, they were fixed at 2 mV and 100 ps, and the model read 5.34 ps against 5.42 ps at tt (``signoff run`` at commit d4c1294, with d2s's cascodes at 0.15 um). Fitted, V_cmp is d2s's first stage's input range, 120 to 148 mV over the corners, and the model's jitter reads 4.8% high at tt. With that commit's fit at tt and the same noise record, V_cmp from 1 to 120 mV moved the model's jitter by up to 7% (5.31 to 5.74 ps), and tau_f halved or doubled by 4 to 5% (scratch runs of the model alone).

The duty testbench also prints the sink's shortfall against the average photocurrent at 500 to 700 ns: 0.02 to 0.09 uA at 10.6 uA and 0.70 to 1.75 uA at 42.5 uA (ss_cold the largest), and the floor's leak into vctl, 20 to 27 nA, which the loop takes up as about 4 nA at the input.

Typical characteristics
-----------------------

.. figure:: figures/tia_response.png

   Transimpedance at the TIA output with the loop closed, 10.6 uA, at the five corners (extracted core, run of commit 70a3087).

.. figure:: figures/chain_response.png

   Transimpedance from the photodiode to the decision (pap - pan) with the loop open, at the five corners (chain testbench; extracted core, run of commit 70a3087).

.. figure:: figures/startup.png

   clk and pap - pan after the supply ramp at tt and ss_hot, 10.6 uA, with the bias currents on from the start of the 20 ns ramp (extracted core, run of commit 70a3087).

.. figure:: figures/duty_power.png

   Duty against optical power at 10 dB extinction. The bars are the transistor figures at 12.5 and 50 uW (extracted core, run of commit 70a3087), and the lines are the model over the sweep (doc/model_sweep.rst).

.. figure:: figures/offset.png

   Residual input-referred offset with the loop closed, 30 mismatch samples at each corner and photocurrent (extracted core, run of commit 70a3087).

.. figure:: figures/loop_gain.png

   DC-restore loop gain, 10.6 uA, at the five corners (extracted core, run of commit 70a3087).

Behavioural model
-----------------

model/shoal_rx.va is a Verilog-A model of the receiver from the photodiode current at in to clk, compiled by OpenVAF (``make model``). Its signals are taken in the sense of the light, u = pan - pap, which rises with the photocurrent. The photocurrent less the sink current, i, drives

.. math::

   \ddot y + \frac{\omega_n}{Q}\dot y + \omega_n^2 y = \omega_n^2 Z_0 i

for the TIA (the RUNE paper, section 3.1). The post-amplifier limits first and filters after, as the chain does:

.. math::

   p = V_{lim} \tanh(G y / V_{lim}), \qquad u = p \, \frac{1 + s \tau_z}{(1 + s \tau_1)(1 + s \tau_2)(1 + s \tau_3)}

with a zero and up to three poles (a time constant of zero leaves its corner out). The RC average with its pole f_rc follows, then the OTA, whose current g_m (avg(u) - V_os,ota) saturates at I_up above and I_dn below. The OTA and the floor charge C_int, and the floor adds current only below its level V_floor. The sink draws k (w ln(1 + exp((v_ctl - V_t)/w)))^2 with w = 50 mV. d2s and the kit inverter are a decision tanh((u - V_os,d2s)/V_cmp), three lags of tau_a/3 each sliced again (one slow lag kept a third of the previous edge after half a period and turned it into jitter), and a last lag whose time constant is tau_r while clk rises and tau_f while it falls.

The model testbench (signoff's model, a command, shoal/model_bench.py) runs block testbenches at each corner with tia_pair and pa1 extracted: the chain from the photodiode to pap - pan (AC and a DC sweep, loop open), dcr_open, dcr_offset, dcr_boost, dcr_floor, d2s_skew, d2s_offset with a wide sweep of d2s's first stage, the noise testbench extended to 6 GHz, tia_ac, and the integrator's capacitors from the netlist. It fits the model to them and never to the receiver's closed-loop figures: Z_0, f_n and Q from the TIA's response, the zero and poles from the chain over the TIA from 10 MHz to 2 GHz, G and V_lim from the DC sweep, V_cmp as the input range of d2s's first stage (the input at which its fitted tanh reaches tanh(1)), tau_f from clk's 90 to 10% fall in d2s_skew as one pole, and tau_a and tau_r from d2s_skew's delays. A seeded PWL noise current at 100 ps steps (seed 1), whose density follows the receiver's input-referred spectrum (.noise at pap - pan over the chain's gain, to 5 GHz), drives the model in every transient. The testbench then compares the model's TIA bandwidth with that of the receiver's tia_ac testbench at both photocurrents, its bandwidth to pap - pan with the chain testbench's, and its output noise at pap - pan with .noise, and runs it under light at 12.5, 25 and 50 uW with 10 dB extinction, judging the duty at each power. The jitter testbench (the same command with --jitter) runs the transistor receiver and the model under one seeded noise record.

The fitted parameters, from the model testbench at each corner in ``make model-sweep`` at commit 70a3087 (tia_pair and pa1 extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Z0 (kOhm)
     - 1.839
     - 2.081
     - 1.993
     - 1.586
     - 1.554
   * - fn (GHz)
     - 1.322
     - 0.960
     - 1.004
     - 1.747
     - 1.369
   * - Q
     - 0.836
     - 0.825
     - 0.839
     - 0.831
     - 0.814
   * - G
     - 7.96
     - 7.93
     - 7.89
     - 7.60
     - 7.26
   * - V_lim (V)
     - 1.600
     - 1.466
     - 1.223
     - 1.845
     - 1.676
   * - tau_z (ps)
     - 3490
     - 73
     - 58
     - 0
     - 0
   * - tau_1 (ps)
     - 3633
     - 216
     - 213
     - 140
     - 151
   * - tau_2 (ps)
     - 113
     - 109
     - 90
     - 34
     - 42
   * - tau_3 (ps)
     - 113
     - 0
     - 0
     - 34
     - 42
   * - f_rc (MHz)
     - 49.7
     - 41.7
     - 43.9
     - 58.9
     - 54.4
   * - g_m (uS)
     - 337
     - 284
     - 322
     - 381
     - 322
   * - I_up (uA)
     - 77.6
     - 83.5
     - 43.7
     - 86.2
     - 89.8
   * - I_dn (uA)
     - 103.4
     - 113.0
     - 67.0
     - 108.5
     - 108.7
   * - V_os,ota (mV)
     - -0.122
     - -0.144
     - -0.064
     - -0.145
     - -0.245
   * - V_os,d2s (mV)
     - 0.061
     - 0.271
     - 0.290
     - -0.108
     - 0.172
   * - C_int (pF)
     - 20.12
     - 22.52
     - 22.52
     - 17.84
     - 17.84
   * - V_floor (V)
     - 0.424
     - 0.386
     - 0.472
     - 0.423
     - 0.333
   * - k (uA/V2)
     - 107.6
     - 78.8
     - 94.9
     - 139.9
     - 114.5
   * - V_t (V)
     - 0.323
     - 0.273
     - 0.352
     - 0.340
     - 0.264
   * - V_cmp (mV)
     - 126.9
     - 142.4
     - 120.2
     - 123.4
     - 147.8
   * - tau_a (ps)
     - 1203
     - 1559
     - 1429
     - 992
     - 1246
   * - tau_r (ps)
     - 53
     - 62
     - 63
     - 53
     - 56
   * - tau_f (ps)
     - 58
     - 84
     - 77
     - 46
     - 63

The model testbench's figures at each corner in the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - TIA bandwidth error, 10.6 / 42.5 uA (%)
     - Chain bandwidth, model / transistors (MHz)
     - Output noise error (%)
     - Duty at 12.5, 25, 50 uW (%)
     - Jitter at 12.5, 25, 50 uW (ps rms, estimate)
   * - tt
     - 1.36 / 0.62
     - 886 / 901
     - 0.64
     - 50.02, 50.04, 50.06
     - 6.2, 3.0, 1.8
   * - ss_hot
     - 1.61 / 1.14
     - 674 / 696
     - 0.48
     - 50.14, 50.19, 50.23
     - 7.9, 3.8, 1.3
   * - ss_cold
     - 1.49 / 0.88
     - 710 / 733
     - 0.41
     - 50.09, 50.14, 50.22
     - 6.3, 3.3, 1.1
   * - ff_cold
     - 1.33 / 0.33
     - 1089 / 1133
     - 1.06
     - 49.92, 49.95, 49.98
     - 5.7, 2.3, 0.7
   * - ff_hot
     - 1.68 / 1.03
     - 939 / 967
     - 0.55
     - 49.97, 50.03, 50.07
     - 7.9, 3.8, 1.5

The sweep of the model over optical power (12.5, 25 and 50 uW) and extinction (6, 10 and 14 dB) at the five corners, over 2.4 us records with duty and jitter read over the last 1.2 us (300 cycles), is in doc/model_sweep.rst. Over that grid, in ``make model-sweep`` at commit 70a3087, the model's duty lies between 49.92% (ff_cold, 50 uW, 6 dB) and 50.23% (ss_cold, 50 uW, 14 dB), single cycles between 48.98 and 50.98%, and its rising-edge jitter between 0.6 ps (ff_cold, 50 uW, 10 dB) and 10.4 ps rms (ff_hot, 12.5 uW, 6 dB). ngspice's devices are silent in transient, so these jitter figures are estimates from .noise through the model.

Layout
------

tia_pair and pa1 are drawn by layout/draw.py and pass DRC (KLayout and Magic) and LVS (Netgen) in signoff/tia_pair.toml (commit 909d703) and signoff/pa1.toml (commit a0319b1). The TIA and replica inverter fingers stand in an ABBA row for each device type with dummies at the ends, and their feedback resistors are interdigitated. pa1 was redrawn for its constant-gm bias: its pair is a cross-quad of four 20/0.15 lvt devices with dummies, its tails and the bias devices stand beside it, and the drains carry met1 only over their inner 0.7 um so that each output couples little to its tail. Extracted, pa1 loaded by pa2 keeps 1328.7 MHz at ss_hot against 1439.3 MHz on the schematic. pa2, dcr and d2s are not drawn yet, and neither drawn cell has the boundary, edge pins and supply straps that integration needs (design review W9 to W13). Area is reported, not judged.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - tia_pair
     - 662.3
   * - pa1
     - 1202.6

.. figure:: figures/tia_pair.png

   tia_pair.

.. figure:: figures/pa1.png

   pa1.

Planted faults
--------------

Four deliberate faults, each a patch in tests/faults that ``signoff run`` applies to a copy, show that the checks catch a slip of each kind.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ota_inputs_swapped
     - The dcr OTA's input pair wired to the wrong averaged inputs.
     - loop_pm (the loop testbench reads -97 to -103 deg at commit 70a3087)
   * - ota_mirror_ratio
     - The dcr OTA's output mirror device drawn at w=14 against its diode's w=7.
     - model_duty, through the OTA offset that the fit reads from dcr_offset. In the faults check of ``signoff run`` at commit 70a3087 the patched copy's model reads duty of 50.42 to 54.95% over the five corners and three powers, past 54% at two points (54.95% at ff_hot). The fast decision leaves the fault little duty to move, so it is caught with a small margin.
   * - tia_finger_contact
     - A missing poly contact that leaves one TIA inverter finger's gate open.
     - LVS of tia_pair
   * - qualify_sync_clear
     - The qualifying logic's counter and clk_ok cleared on the next clk edge instead of at once.
     - qualify_failures, the logic's own testbench (39 failures in a scratch run of the patched copy)
