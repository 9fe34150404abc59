# shoal-receiver

shoal-receiver is an optical clock receiver IP in SKY130. It turns the current of an on-chip photodiode into a 250 MHz CMOS clock whose duty cycle holds at 50% across corners, mismatch and a fourfold range of optical power (12.5 to 50 uW, 10.6 to 42.5 uA average at 0.85 A/W). It runs from 1.62 to 1.98 V over 0 to 100 C.

An inverter TIA converts the photocurrent to a voltage against an identical dark replica. A two-stage post-amplifier on constant-gm biases amplifies the difference into d2s's input fast enough that the clock is decided on a steep edge (696 MHz or more from the photodiode to the decision, at every corner), and a DC-restore loop integrates the post-amplifier's output on a MIM capacitor and drives an NMOS sink at the TIA input that removes the average photocurrent. The decision threshold therefore sits at the middle of the optical swing at any power, and the offsets of the TIA, the replica and the post-amplifier lie inside the loop. A differential-to-single-ended stage (d2s), whose cascoded first stage stays saturated over the whole swing and whose first two stages take a bias that follows their poly loads, drives the kit inverter sky130_fd_sc_hd__inv_4, and its last stage cancels that inverter's rise-fall skew.

```
            +---------------------------- dcr ---------------------------+
            |  sink <- integrator (MIM) <- OTA <- RC average <- pap,pan   |
            v                                                             |
 light -> in --[TIA]-- tia --+                                            |
                              +--[pa1]--[pa2]-- pap,pan --+---------------+
        (dark) [replica]- ref+                            +--[d2s]-- slice --[inv_4]-- clk
```

## Results

The figures below come from one run of `signoff run signoff/shoal_rx.toml`, in `make test` at commit 70a3087, over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) at 10.6 and 42.5 uA. In that run tia_pair and pa1 are simulated from their extracted layouts (capacitance only), and pa2, dcr, d2s and the kit inverter from their schematics. signoff prints "met on the schematic" for every row while any cell of its testbench is a schematic, so its own tables do not say this. Offset is over 30 fixed-seed mismatch samples at every corner, and the mismatch rows over 30 samples at ss_hot and ff_hot, 10.6 uA.

| Figure | Specification | At tt | Worst over corners | Cells extracted |
|---|---|---|---|---|
| Transimpedance | 58 dBOhm or more | 65.3 dBOhm | 63.8 dBOhm (ff_hot) | tia_pair, pa1 |
| TIA bandwidth | 400 MHz or more | 1484 MHz | 1067 MHz (ss_hot) | tia_pair, pa1 |
| TIA peaking | 1 dB or less | 0.39 dB | 0.39 dB (ss_cold) | tia_pair, pa1 |
| Duty, 500 to 700 ns | 46 to 54% | 50.03 to 50.10% | 50.45% (ss_cold, 42.5 uA) | tia_pair, pa1 |
| Duty, 30 mismatch samples, worst cycle | 46 to 54% | | 49.12% (ff_hot) to 51.35% (ss_hot) | tia_pair, pa1 |
| Duty, 30 mismatch samples, mean and 3 sigma | 46 to 54% (own row) | | 48.84 to 51.69% (ff_hot, ss_hot) | tia_pair, pa1 |
| Clock frequency | 249 to 251 MHz | 250.0 MHz | 250.0 MHz | tia_pair, pa1 |
| Start-up (settled duty), bias currents on from the start of a 20 ns supply ramp, time from the ramp's start | 500 ns or less (design target 400) | 185 ns | 274 ns (ss_hot, 10.6 uA) | tia_pair, pa1 |
| Start-up, 30 mismatch samples, the same ramp and bias currents | 500 ns or less | | 310 ns (ss_hot) | tia_pair, pa1 |
| Residual offset, 3 sigma | 0.6 uA or less | 0.31 uA | 0.45 uA (ff_hot) | tia_pair, pa1 |
| Loop phase margin | 60 deg or more | 78.2 deg | 77.5 deg (ff_cold) | tia_pair, pa1 |
| Loop unity gain | 2 to 6 MHz | 3.16 to 4.32 MHz | 2.30 to 5.21 MHz | tia_pair, pa1 |
| Input-referred noise (ss_hot) | 0.4 uA rms or less | | 0.195 uA | tia_pair, pa1 |
| Supply power (tt) | 11 mW or less | 9.03 mW | | tia_pair, pa1 |
| Bandwidth to the decision (pap - pan), loop open | 550 MHz or more (own row) | 901 MHz | 696 MHz (ss_hot) | tia_pair, pa1 |
| Crossings of pap - pan moved per uA of input offset, as duty (d2s's own response, left out, moves clk's duty further) | 2.5% or less (own row) | 1.27% | 1.65% (ss_hot, 10.6 uA) | tia_pair, pa1 |
| Rising-edge jitter, 10.6 uA, seeded noise (estimate from .noise) | 8.5 ps or less at tt and ss_hot (own row) | 5.70 ps | 7.06 ps (ss_hot) | tia_pair, pa1 |
| Skew, pap - pan crossing to clk | 40 ps or less (own row) | -2.0 to -0.9 ps | -10.6 ps (ss_hot) | tia_pair, pa1 |
| Skew, 42.5 uA less 10.6 uA | 10 ps or less (own row) | 1.0 ps | 7.2 ps (ss_hot) | tia_pair, pa1 |
| Z to pap - pan within 1.3 times | 13.2 to 17.1 kOhm (own row) | 14.6 kOhm | 11.3 kOhm (ff_hot), missed; 1.46 times | none (signoff/shoal_blocks.toml, pa_linearity; a DC figure, which capacitance leaves alone) |
| Model bandwidth error | 10% or less | 1.36% | 1.68% (ff_hot, 10.6 uA) | model, fitted to block runs with tia_pair and pa1 extracted |
| Model duty, 12.5 to 50 uW, each power | 46 to 54% | 50.02 to 50.06% | 50.23% (ss_hot, 50 uW) | model, as above |
| Model output noise at pap - pan against .noise | 10% or less (own row) | 0.6% | 1.1% (ff_cold) | model, as above |
| Model bandwidth to pap - pan against the chain testbench | 10% or less (own row) | 1.7% | 3.9% (ff_cold) | model, as above |
| Model jitter against the transistors, same seeded noise | 20% or less at tt (own row) | 4.8% (5.98 against 5.70 ps) | 6.8% at ss_hot (7.54 against 7.06 ps) | model, as above |

The decision is made on a fast signal: from the photodiode to pap - pan the receiver has 696 to 1133 MHz over the corners with the loop open (the chain testbench, benches/chain.sp), against 96 MHz before this design. The crossings of pap - pan therefore move by 1.65% of duty per uA of input offset or less. That figure measures pap - pan alone, and d2s's own response, which it leaves out, moves clk's duty further. The rising-edge jitter at 10.6 uA under seeded input noise that follows the noise testbench's input-referred spectrum is 5.70 ps at tt and 7.06 ps at ss_hot. ngspice's devices are silent in transient, so every jitter figure is an estimate from .noise. The model, under the same seeded noise, gives 5.98 ps at tt and 7.54 ps at ss_hot.

Three rows of the design's own are missed in that run and stand in signoff/pending, with what was tried in doc/attempts. Z from the photodiode to pap - pan spans 1.46 times over the corners against 1.3 times, because the TIA's own Z spans 1.34 times with its feedback resistor. pa1's tails keep 0.011 V over vdsat at ss_cold and pa2's 0.037 V at ff_hot, against 50 mV (signoff/shoal_blocks.toml, pa_linearity testbench, every cell from its schematic, in the same `make test` run): pa1's tail sits at the TIA's trip point less its pair's gate-source voltage, and a pa2 pair wide enough loads pa1 under its own bandwidth row. The offset stretch row (0.3 uA, gates nothing) is missed at ff_hot with 0.453 uA: d2s's share is 0.339 uA at 3 sigma there and the loop's 0.241 uA. d2s's first stage keeps a low gain so that it stays saturated over the whole swing, and the offset of its later stages then counts for more at its input where Z is lowest. The post-amplifier's linearity row is met at every corner (0.807 at ss_cold). The runs at the crossings that the five corners leave out (ff at 1.98 V and 100 C, and the transistors against the opposite passives) are in doc/crossings.rst, made once by `make -j4 crossings` at commit 421d7ef (about 20 minutes on 8 cores). Every row of the specification is met there, except that the power row, which the specification sets at tt alone, reads 12.6 mW at ff_cold and 14.2 mW at ff_hot_hv against its 11 mW. The offset row, run there with its 30 samples, reads 0.497 uA at 3 sigma at ss_hot_plow and 0.485 uA at ss_cold_plow, the highest of the crossings. Of the design's own rows, the post-amplifier's linearity and dcr's footroom are now met at every crossing; missed are Z's window (9.9 to 18.4 kOhm), pa1's tail margin at ss_cold_plow and ss_hot_plow (0.003 and 0.010 V), pa2's at ss_hot_plow (its tails 0.019 V into triode), and the skew spread at ss_hot_plow (14.7 ps against 10). signoff/pending lists each.

The drawn cells, from layout/draw.py (doc/figures/tia_pair.png and pa1.png), judged by `signoff run` of signoff/tia_pair.toml and signoff/pa1.toml (DRC with KLayout and Magic, LVS with Netgen, one row each on the extracted cell). pa1 was redrawn for its new schematic; its run is at commit a0319b1, and tia_pair's at commit 909d703 (tia_pair has not changed since):

| Cell | Area | Its own row, extracted |
|---|---|---|
| tia_pair | 662.3 um2 | bandwidth 900 MHz or more: 1265 MHz at ss_hot (worst), 1753 MHz at tt against 1904 MHz on the schematic |
| pa1 | 1202.6 um2 | bandwidth 1200 MHz or more, loaded by pa2: 1328.7 MHz at ss_hot (worst) against 1439.3 MHz on the schematic, 1557 MHz at tt |

The model rows come from the model and jitter testbenches in the same run. The model testbench runs block testbenches at the corner (tia_pair and pa1 extracted), fits the Verilog-A model (model/shoal_rx.va) to them, and compares the model's TIA bandwidth, its bandwidth to pap - pan and its output noise with the transistors', and its duty at each optical power with the limits; the jitter testbench then runs the transistor receiver and the model under the same seeded noise. `make model-sweep` at commit 70a3087 runs the fitted model over optical power and extinction for duty and jitter (doc/model_sweep.rst).

The qualifying logic of the modes, rtl/qualify.sv, is built on its own and not yet part of shoal_rx. It counts whole clk cycles while sig is high and raises clk_ok after N of them (64 for now), clears at once when sig falls or pd rises, and passes clk to clk_q through the kit's clock-gating cell sky130_fd_sc_hd__dlclkp. Run with `signoff sim` from the files of the commit that adds it, its own testbench (benches/qualify_tb.sv, Icarus) reports no failure, and one routed run of its OpenROAD flow (flow/qualify) at 250 MHz with the slow and fast Liberty gives 0.304 ns of setup slack and 0.039 ns of hold slack, with no DRC or antenna violation, in 70 cells.

Four planted faults are caught by `signoff run`: the dcr OTA's inputs swapped (tests/faults/ota_inputs_swapped.patch, caught by loop_pm), the dcr OTA's output mirror device drawn twice as wide as its diode (tests/faults/ota_mirror_ratio.patch, w=14 against 7, caught by model_duty through the OTA offset that the model reads from dcr_offset), a missing poly contact that leaves one TIA inverter finger's gate open (tests/faults/tia_finger_contact.patch, caught by LVS of tia_pair), and the qualifying logic's clear made synchronous to clk (tests/faults/qualify_sync_clear.patch, caught by its own testbench).

The datasheet (doc/datasheet.rst) gives every row with its worst value, margin and source. signoff/pending lists what is still open, with its reason.

## Use

On a fresh machine with the tools below, one command runs the receiver at the typical corner and prints duty, frequency and power for both photocurrents, and one runs every test. Both do their own set-up (a Python virtual environment in build/venv, and the drawn cells' layouts in build/gds). `make receiver` runs the duty testbench at tt with nominal devices, no mismatch samples, in about 75 s on this machine (2.4 CPU-minutes); CORNER=ss_hot picks another corner.

```
make receiver
make test
```

`make test` draws the layouts into build/gds (`make layout`), compiles the model (`make model`), runs pytest and then `signoff run` on each configuration in signoff/. CI runs .ci/run, which installs the system packages first, then runs `make receiver` from the fresh clone, and then calls `make test`. `make sizing` prints the TIA design point. `make qualify-bench` runs the qualifying logic's testbench, and `make qualify-netlist` runs its flow and writes its gates as a SPICE subcircuit into build/logic. `make -j4 crossings` runs the crossings outside CI (about 20 minutes on 8 cores) and rewrites doc/crossings.rst. `make model-sweep` runs the model's sweep outside CI (about 15 minutes on 8 cores) and rewrites doc/model_sweep.rst and doc/model_sweep.csv, and `make figures` draws the datasheet's plots from a run of signoff/shoal_rx.toml (MODEL_SWEEP=doc/model_sweep.csv adds the model's curve).

## Tools

The project needs signoff, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The qualifying logic needs Icarus, Yosys, OpenROAD and KLayout, with the OpenROAD flow scripts at $FLOW_HOME. It also needs ngspice 45, the SKY130 PDK under $PDK_ROOT (sky130A), and Python 3.11 or later with numpy and pytest (requirements.txt). signoff's layout checks use Magic, Netgen and KLayout, and layout/draw.py uses the klayout Python module (requirements.txt). The model needs OpenVAF, and the plots need matplotlib and Pillow (requirements.txt).

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: tia_pair, pa1, pa2, dcr, d2s, and the levels rx_core and shoal_rx |
| benches/ | ngspice testbenches of the receiver (tia_ac, duty, offset, loop, noise, chain, light_loss, light_step) and of the blocks; crossings_rx.toml and crossings_blocks.toml, the configurations of `make crossings`. The model and jitter testbenches are commands (shoal/model_bench.py) |
| signoff/ | shoal_rx.toml (the specification's rows, with the locked limits, and the receiver's own rows), shoal_blocks.toml (the design's own block rows), tia_pair.toml and pa1.toml (the drawn cells), pending |
| shoal/ | sizing.py (TIA sizing, RUNE paper, section 3.1), measure.py (testbench figures), logic.py (the qualifying logic's testbench, flow and gate netlist), crossings.py (the crossings table), fit.py and model_bench.py (the model's fit and testbench), model_sweep.py, plots.py (the datasheet's plots) |
| model/ | shoal_rx.va, the Verilog-A model |
| rtl/ | qualify.sv, the qualifying logic of the modes |
| flow/ | qualify/, its OpenROAD flow configuration |
| layout/ | draw.py (the klayout.db script that draws tia_pair and pa1), figures.py (their PNGs) |
| tests/ | pytest cases; cases/ holds hand-solved sizing cases, faults/ the planted faults as patches |
| doc/ | datasheet.rst, design_review.rst, failures.rst, attempts/ (the recorded attempts at each row still missed), crossings.rst (generated by `make crossings`), model_sweep.rst and .csv (generated by `make model-sweep`), figures/ |

The two papers behind the design are cited by title: "RUNE: Platform for automated design of integrated multi-domain systems. Application to high-speed CMOS photoreceiver front-ends" (F. Tissafi-Drissi, I. O'Connor, F. Gaffiot) and "MAGICAL 1.0: An Open-Source Fully-Automated AMS Layout Synthesis Framework Verified With a 40-nm 1GS/s Delta-Sigma ADC" (H. Chen et al.).
