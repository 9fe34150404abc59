shoal-receiver datasheet
========================

shoal-receiver is an optical clock receiver IP for SKY130. It converts the current of an on-chip photodiode, lit by 250 MHz modulated light, into a CMOS clock at 50% duty. The duty holds over process, supply and temperature corners, device mismatch and a fourfold range of optical power (12.5 to 50 uW, 10.6 to 42.5 uA at 0.85 A/W).

Function
--------

An inverter TIA converts the photocurrent to a voltage against a dark replica of itself. A two-stage post-amplifier (pa1, pa2) amplifies the difference to pap and pan. A DC-restore loop (dcr) averages pap - pan, integrates it on a 20 pF MIM capacitor and drives an NMOS sink at the TIA input, which removes the average photocurrent. The decision threshold therefore sits at the middle of the optical swing at any power, and the offsets of the TIA, its replica and the post-amplifier lie inside the loop. A slew boost in dcr speeds acquisition after power-up and after a loss of light, and a floor holds the sink at its turn-on from the supply ramp. A differential-to-single-ended stage (d2s) drives the kit inverter sky130_fd_sc_hd__inv_4, and its last stage cancels that inverter's rise-fall skew.

::

               +---------------------------- dcr ---------------------------+
               |  sink <- integrator (MIM) <- OTA <- RC average <- pap,pan   |
               v                                                             |
    light -> in --[TIA]-- tia --+                                            |
                                 +--[pa1]--[pa2]-- pap,pan --+---------------+
           (dark) [replica]- ref+                            +--[d2s]-- slice --[inv_4]-- clk

The receiver contains no logic.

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

Transistor figures come from ``signoff run signoff/shoal_rx.toml`` at commit 5ce0312. In that run tia_pair and pa1 are simulated from their extracted layouts (capacitance only), and pa2, dcr, d2s and the kit inverter from their schematics, so the source column says "extracted core". Model figures come from the model testbench at the five corners in ``make model-sweep`` at commit a1b2271, which fits the Verilog-A model to block runs with the same extracted cells. Margin is the distance from the worst value to the nearer limit.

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
     - ff_hot, 42.5 uA
     - 5.8 dB
     - extracted core
   * - TIA bandwidth (-3 dB)
     - 400 MHz or more
     - 1155 MHz
     - ss_hot, 42.5 uA
     - 755 MHz
     - extracted core
   * - TIA peaking above 100 MHz
     - 1 dB or less
     - 0.38 dB
     - ss_cold, 42.5 uA
     - 0.62 dB
     - extracted core
   * - Duty, every cycle from 500 to 700 ns
     - 46 to 54%
     - 48.78 to 50.29%
     - ss_cold, 42.5 uA (low end)
     - 2.78%
     - extracted core
   * - Duty at tt
     - 46 to 54%
     - 49.62 to 50.01%
     - tt, 42.5 uA
     - 3.62%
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
   * - Start-up, duty settled after the supply ramp
     - 500 ns or less
     - 306 ns
     - ff_hot, 10.6 uA
     - 194 ns
     - extracted core
   * - Supply power at tt
     - 11 mW or less
     - 4.39 mW
     - tt, 42.5 uA
     - 6.61 mW
     - extracted core
   * - Residual offset, 3 sigma of 30 samples
     - -0.6 to 0.6 uA
     - -0.341 to 0.343 uA
     - ff_hot, 10.6 uA
     - 0.257 uA
     - extracted core
   * - Loop phase margin
     - 60 deg or more
     - 72.6 deg
     - ss_cold, 42.5 uA
     - 12.6 deg
     - extracted core
   * - Loop unity-gain frequency
     - 2 to 6 MHz
     - 2.46 to 5.62 MHz
     - ff_cold, 42.5 uA (high end)
     - 0.38 MHz
     - extracted core
   * - Input-referred noise at ss_hot
     - 0.4 uA rms or less
     - 0.169 uA
     - ss_hot, 42.5 uA
     - 0.231 uA
     - extracted core
   * - Model TIA bandwidth against the extracted transistors
     - 10% or less
     - 2.57%
     - ss_hot, 10.6 uA
     - 7.43%
     - model, extracted core
   * - Model mean duty, 12.5 to 50 uW at 10 dB
     - 46 to 54%
     - 49.80 to 50.00%
     - ss_cold (low end)
     - 3.80%
     - model
   * - Offset stretch, 3 sigma (gates nothing)
     - -0.3 to 0.3 uA
     - 0.343 uA (missed)
     - ff_hot, 10.6 uA
     - -0.043 uA
     - extracted core
   * - Duty stretch (gates nothing)
     - 48 to 52%
     - 49.57 to 50.29%
     - ff_cold, 10.6 uA (low end)
     - 1.57%
     - extracted core

The design's own rows in the same run add start-up within 400 ns at every corner (306 ns worst, ff_hot, 10.6 uA) and, over 30 mismatch samples at ss_hot and ff_hot and 10.6 uA, duty of 48.13 to 51.70% and start-up of 370 ns or less (ff_hot).

The stretch rows gate nothing. The offset stretch (0.3 uA at 3 sigma) is missed at ff_hot, because Z spans 10.5 to 21.0 kOhm over corners and d2s dominates the offset where Z is lowest.

Typical characteristics
-----------------------

.. figure:: figures/tia_response.png

   Transimpedance at the TIA output with the loop closed, 10.6 uA, at the five corners (extracted core, run of commit 5ce0312).

.. figure:: figures/startup.png

   clk and pap - pan after the supply ramp at tt and ss_hot, 10.6 uA (extracted core, run of commit 5ce0312).

.. figure:: figures/duty_power.png

   Duty against optical power at 10 dB extinction. The bars are the transistor figures at 12.5 and 50 uW (extracted core, run of commit 5ce0312), and the lines are the model over the sweep (doc/model_sweep.rst).

.. figure:: figures/offset.png

   Residual input-referred offset with the loop closed, 30 mismatch samples at each corner and photocurrent (extracted core, run of commit 5ce0312).

.. figure:: figures/loop_gain.png

   DC-restore loop gain, 10.6 uA, at the five corners (extracted core, run of commit 5ce0312).

Behavioural model
-----------------

model/shoal_rx.va is a Verilog-A model of the receiver from the photodiode current at in to clk, compiled by OpenVAF (``make model``). Its signals are taken in the sense of the light, u = pan - pap, which rises with the photocurrent. The photocurrent less the sink current, i, drives

.. math::

   \ddot y + \frac{\omega_n}{Q}\dot y + \omega_n^2 y = \omega_n^2 Z_0 i

for the TIA (the RUNE paper, section 3.1), then a post-amplifier u = V_lim tanh(G y / V_lim) with one pole f_pa, the RC average with its pole f_rc, and the OTA, whose current g_m (avg(u) - V_os,ota) saturates at I_up above and I_dn below. The OTA and the floor charge C_int, and the floor adds current only below its level V_floor. The sink draws k (w ln(1 + exp((v_ctl - V_t)/w)))^2 with w = 50 mV. d2s and the kit inverter are a tanh decision at V_os,d2s followed by a lag for their common delay and a last lag whose rise and fall time constants give their skew.

The model testbench (signoff's model, a command) runs block testbenches at each corner with tia_pair and pa1 extracted: the TIA, pa1 and pa2 chain (AC and a DC sweep), dcr_open, dcr_offset, dcr_boost, dcr_floor, d2s_skew, d2s_offset, the noise testbench, and the integrator's capacitors from the netlist. It fits the model to them and never to the receiver's closed-loop figures. It then compares the model's TIA bandwidth with that of the receiver's tia_ac testbench at both photocurrents, and runs the model under light at 12.5, 25 and 50 uW with 10 dB extinction. A seeded PWL noise current at 100 ps steps, whose density gives the noise testbench's input-referred rms over its 1 GHz band, drives the model in every transient.

The fitted parameters, from the model testbench at each corner in ``make model-sweep`` at commit a1b2271:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Z0 (kOhm)
     - 1.835
     - 2.078
     - 1.991
     - 1.583
     - 1.551
   * - fn (GHz)
     - 1.462
     - 1.045
     - 1.083
     - 1.955
     - 1.514
   * - Q
     - 0.830
     - 0.825
     - 0.840
     - 0.820
     - 0.818
   * - G
     - 8.97
     - 8.91
     - 10.51
     - 8.23
     - 6.76
   * - V_lim (V)
     - 1.309
     - 1.037
     - 1.105
     - 1.333
     - 1.189
   * - f_pa (MHz)
     - 126.9
     - 119.1
     - 124.2
     - 140.7
     - 139.2
   * - f_rc (MHz)
     - 31.6
     - 26.8
     - 28.1
     - 37.1
     - 34.7
   * - g_m (uS)
     - 337
     - 281
     - 317
     - 384
     - 327
   * - I_up (uA)
     - 77.7
     - 90.9
     - 81.9
     - 57.4
     - 67.3
   * - I_dn (uA)
     - 103.6
     - 122.3
     - 116.4
     - 74.8
     - 83.7
   * - V_os,ota (mV)
     - -0.155
     - -0.233
     - -0.133
     - -0.159
     - -0.248
   * - V_os,d2s (mV)
     - -0.012
     - 0.216
     - 0.405
     - -0.459
     - -0.065
   * - C_int (pF)
     - 20.12
     - 22.52
     - 22.52
     - 17.84
     - 17.84
   * - V_floor (V)
     - 0.423
     - 0.385
     - 0.471
     - 0.423
     - 0.334
   * - k (uA/V2)
     - 107.6
     - 78.8
     - 94.8
     - 139.9
     - 114.4
   * - V_t (V)
     - 0.323
     - 0.273
     - 0.352
     - 0.340
     - 0.264
   * - tau_a (ps)
     - 1184
     - 1527
     - 1418
     - 959
     - 1221
   * - tau_r (ps)
     - 90
     - 68
     - 101
     - 118
     - 106
   * - tau_f (ps)
     - 100
     - 100
     - 100
     - 100
     - 100
   * - Noise density (pA/sqrt(Hz))
     - 4.97
     - 5.31
     - 4.51
     - 5.11
     - 6.53

The model testbench's figures at each corner in the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - TIA bandwidth, model / extracted (MHz), at 10.6 and at 42.5 uA
     - Error (%)
     - Duty at 12.5, 25, 50 uW (%)
     - Mean duty (%)
     - Jitter at 12.5, 25, 50 uW (ps rms, estimate)
   * - tt
     - 1663 / 1627, 1654 / 1626
     - 2.18, 1.72
     - 49.94, 50.01, 50.05
     - 50.00
     - 11.6, 5.6, 2.4
   * - ss_hot
     - 1185 / 1156, 1182 / 1155
     - 2.57, 2.35
     - 49.86, 50.01, 50.09
     - 49.99
     - 13.1, 6.1, 2.8
   * - ss_cold
     - 1241 / 1212, 1236 / 1211
     - 2.44, 2.06
     - 49.66, 49.83, 49.90
     - 49.80
     - 10.7, 4.8, 2.3
   * - ff_cold
     - 2200 / 2158, 2184 / 2157
     - 1.95, 1.28
     - 50.00, 49.93, 49.91
     - 49.95
     - 10.3, 5.5, 3.0
   * - ff_hot
     - 1705 / 1663, 1698 / 1662
     - 2.54, 2.18
     - 49.73, 49.85, 49.90
     - 49.83
     - 14.8, 7.2, 3.4

The sweep of the model over optical power (12.5, 25 and 50 uW) and extinction (6, 10 and 14 dB) at the five corners, over 2.4 us records with duty and jitter read over the last 1.2 us (300 cycles), is in doc/model_sweep.rst. Over that grid the model's duty lies between 49.60% (ss_cold, 12.5 uW, 6 dB) and 50.11%, and its rising-edge jitter between 1.5 and 19.9 ps rms (ff_hot, 12.5 uW, 6 dB). ngspice's devices are silent in transient, so these jitter figures are estimates from .noise through the model.

Layout
------

tia_pair and pa1 are drawn by layout/draw.py and pass DRC (KLayout and Magic) and LVS (Netgen) in signoff/tia_pair.toml and signoff/pa1.toml. The TIA and replica inverter fingers stand in an ABBA row for each device type with dummies at the ends, their feedback resistors are interdigitated, and the pa1 pair is a cross-quad with dummies. pa2, dcr and d2s are not drawn yet. Area is reported, not judged.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - tia_pair
     - 662.3
   * - pa1
     - 1536.1

.. figure:: figures/tia_pair.png

   tia_pair.

.. figure:: figures/pa1.png

   pa1.

Planted faults
--------------

Three deliberate faults, each a patch in tests/faults that ``signoff run`` applies to a copy, show that the checks catch a slip of each kind. The receiver has no logic, so no logic fault exists.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ota_inputs_swapped
     - The dcr OTA's input pair wired to the wrong averaged inputs.
     - loop_pm (the loop testbench reads -98 to -107 deg)
   * - ota_mirror_ratio
     - The dcr OTA's output mirror device drawn at w=10 against its diode's w=5.
     - model_duty, through the OTA offset that the fit reads from dcr_offset (a model testbench run at tt with the patch applied, at commit bafe32f, read an OTA offset of 19.4 mV and a mean duty of 62.3%)
   * - tia_finger_contact
     - A missing poly contact that leaves one TIA inverter finger's gate open.
     - LVS of tia_pair
