# shoal-receiver

shoal-receiver is an optical clock receiver IP in SKY130. It turns the current of an on-chip photodiode into a 250 MHz CMOS clock whose duty cycle holds at 50% across corners, mismatch and a fourfold range of optical power (12.5 to 50 uW, 10.6 to 42.5 uA average at 0.85 A/W). It runs from 1.62 to 1.98 V over 0 to 100 C.

An inverter TIA converts the photocurrent to a voltage against an identical dark replica. A two-stage post-amplifier amplifies the difference, and a DC-restore loop integrates the post-amplifier's output on a MIM capacitor and drives an NMOS sink at the TIA input that removes the average photocurrent. The decision threshold therefore sits at the middle of the optical swing at any power, and the offsets of the TIA, the replica and the post-amplifier lie inside the loop. A differential-to-single-ended stage (d2s) drives the kit inverter sky130_fd_sc_hd__inv_4, and its last stage cancels that inverter's rise-fall skew.

```
            +---------------------------- dcr ---------------------------+
            |  sink <- integrator (MIM) <- OTA <- RC average <- pap,pan   |
            v                                                             |
 light -> in --[TIA]-- tia --+                                            |
                              +--[pa1]--[pa2]-- pap,pan --+---------------+
        (dark) [replica]- ref+                            +--[d2s]-- slice --[inv_4]-- clk
```

## Results

The figures below come from one run of `signoff run signoff/shoal_rx.toml` at commit 5ce0312, over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) at 10.6 and 42.5 uA. In that run tia_pair and pa1 are simulated from their extracted layouts (capacitance only), and pa2, dcr, d2s and the kit inverter from their schematics. signoff prints "met on the schematic" for every row while any cell of its testbench is a schematic, so its own tables do not say this. Offset is over 30 fixed-seed mismatch samples at every corner, and the mismatch rows over 30 samples at ss_hot and ff_hot, 10.6 uA.

| Figure | Specification | At tt | Worst over corners | Cells extracted |
|---|---|---|---|---|
| Transimpedance | 58 dBOhm or more | 65.3 dBOhm | 63.8 dBOhm (ff_hot) | tia_pair, pa1 |
| TIA bandwidth | 400 MHz or more | 1627 MHz | 1155 MHz (ss_hot) | tia_pair, pa1 |
| TIA peaking | 1 dB or less | 0.31 dB | 0.38 dB (ss_cold) | tia_pair, pa1 |
| Duty, 500 to 700 ns | 46 to 54% | 49.62 to 50.01% | 48.78% (ss_cold, 42.5 uA) | tia_pair, pa1 |
| Duty, 30 mismatch samples | 46 to 54% | | 48.13 to 51.70% (ff_hot) | tia_pair, pa1 |
| Clock frequency | 249 to 251 MHz | 250.0 MHz | 250.0 MHz | tia_pair, pa1 |
| Start-up (settled duty) | 500 ns or less (design target 400) | 222 ns | 306 ns (ff_hot, 10.6 uA) | tia_pair, pa1 |
| Start-up, 30 mismatch samples | 500 ns or less | | 370 ns (ff_hot) | tia_pair, pa1 |
| Residual offset, 3 sigma | 0.6 uA or less | 0.21 uA | 0.34 uA (ff_hot) | tia_pair, pa1 |
| Loop phase margin | 60 deg or more | 73.4 deg | 72.6 deg (ss_cold) | tia_pair, pa1 |
| Loop unity gain | 2 to 6 MHz | 3.53 to 4.81 MHz | 2.46 to 5.62 MHz | tia_pair, pa1 |
| Input-referred noise (ss_hot) | 0.4 uA rms or less | | 0.169 uA | tia_pair, pa1 |
| Supply power (tt) | 11 mW or less | 4.39 mW | | tia_pair, pa1 |
| Model bandwidth error | 10% or less | 2.18% | 2.57% (ss_hot, 10.6 uA) | model, fitted to block runs with tia_pair and pa1 extracted |
| Model duty, 12.5 to 50 uW | 46 to 54% | 50.00% | 49.80% (ss_cold) | model, fitted to block runs with tia_pair and pa1 extracted |

The offset stretch row (0.3 uA) is missed at ff_hot (0.343 uA) and the post-amplifier's linearity row of the project's own (0.8) at the slow corners (0.58 at ss_cold); both come from the spread of Z over corners (design review, V3). The block rows of signoff/shoal_blocks.toml are simulated with every cell from its schematic. The runs at the crossings that the five corners leave out (ff at 1.98 V and 100 C, and the transistors against the opposite passives) are in doc/crossings.rst, made once by `make crossings`: every receiver row is met there, and two block rows of the project's own are missed (signoff/pending).

The drawn cells, from layout/draw.py (doc/figures/tia_pair.png and pa1.png), judged by `signoff run` of signoff/tia_pair.toml and signoff/pa1.toml at commit 909d703 (DRC with KLayout and Magic, LVS with Netgen, one row each on the extracted cell; neither cell has changed since):

| Cell | Area | Its own row, extracted |
|---|---|---|
| tia_pair | 662.3 um2 | bandwidth 900 MHz or more: 1265 MHz at ss_hot (worst), 1753 MHz at tt against 1904 MHz on the schematic |
| pa1 | 1536.1 um2 | bandwidth 1200 MHz or more: 1321 MHz at tt (worst) against 1519 MHz on the schematic |

The model rows come from the model testbench at the five corners in `make model-sweep` at commit a1b2271. It runs block testbenches at the corner (tia_pair and pa1 extracted), fits the Verilog-A model (model/shoal_rx.va) to them, and compares the model's TIA bandwidth with the extracted receiver's and its duty over optical power with the limits. `make model-sweep` then runs the fitted model over optical power and extinction for duty and jitter (doc/model_sweep.rst). Every jitter figure there is an estimate from .noise, because ngspice's devices are silent in transient.

Three planted faults are caught by `signoff run`: the dcr OTA's inputs swapped (tests/faults/ota_inputs_swapped.patch, caught by loop_pm, which reads -98 to -107 deg), the dcr OTA's output mirror device drawn twice as wide as its diode (tests/faults/ota_mirror_ratio.patch, caught by model_duty through the OTA offset that the model reads from dcr_offset), and a missing poly contact that leaves one TIA inverter finger's gate open (tests/faults/tia_finger_contact.patch, caught by LVS of tia_pair). The receiver has no logic, so no logic fault exists.

The datasheet (doc/datasheet.rst) gives every row with its worst value, margin and source. signoff/pending lists what is still open, with its reason.

## Use

On a fresh machine with the tools below, one command runs the receiver at the typical corner and prints duty, frequency and power for both photocurrents, and one runs every test. Both do their own set-up (a Python virtual environment in build/venv).

```
make receiver
make test
```

`make test` draws the layouts into build/gds (`make layout`), compiles the model (`make model`), runs pytest and then `signoff run` on each configuration in signoff/. CI runs .ci/run, which installs the system packages first and then calls `make test`. `make sizing` prints the TIA design point. `make -j4 crossings` runs the crossings outside CI (about 20 minutes on 8 cores) and rewrites doc/crossings.rst. `make model-sweep` runs the model's sweep outside CI (about 12 minutes) and rewrites doc/model_sweep.rst and doc/model_sweep.csv, and `make figures` draws the datasheet's plots from a run of signoff/shoal_rx.toml (MODEL_SWEEP=doc/model_sweep.csv adds the model's curve).

## Tools

The project needs signoff, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. It also needs ngspice 45, the SKY130 PDK under $PDK_ROOT (sky130A), and Python 3.11 or later with numpy and pytest (requirements.txt). signoff's layout checks use Magic, Netgen and KLayout, and layout/draw.py uses the klayout Python module (requirements.txt). The model needs OpenVAF, and the plots need matplotlib and Pillow (requirements.txt).

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: tia_pair, pa1, pa2, dcr, d2s, and the levels rx_core and shoal_rx |
| benches/ | ngspice testbenches of the receiver (tia_ac, duty, offset, loop, noise, light_loss, light_step) and of the blocks; crossings_rx.toml and crossings_blocks.toml, the configurations of `make crossings` |
| signoff/ | shoal_rx.toml (the specification's rows, with the locked limits, and the receiver's own rows), shoal_blocks.toml (the design's own block rows), tia_pair.toml and pa1.toml (the drawn cells), pending |
| shoal/ | sizing.py (TIA sizing, RUNE paper, section 3.1), measure.py (testbench figures), crossings.py (the crossings table), fit.py and model_bench.py (the model's fit and testbench), model_sweep.py, plots.py (the datasheet's plots) |
| model/ | shoal_rx.va, the Verilog-A model |
| layout/ | draw.py (the klayout.db script that draws tia_pair and pa1), figures.py (their PNGs) |
| tests/ | pytest cases; cases/ holds hand-solved sizing cases, faults/ the planted faults as patches |
| doc/ | datasheet.rst, design_review.rst, failures.rst, crossings.rst (generated by `make crossings`), model_sweep.rst and .csv (generated by `make model-sweep`), figures/ |

The two papers behind the design are cited by title: "RUNE: Platform for automated design of integrated multi-domain systems. Application to high-speed CMOS photoreceiver front-ends" (F. Tissafi-Drissi, I. O'Connor, F. Gaffiot) and "MAGICAL 1.0: An Open-Source Fully-Automated AMS Layout Synthesis Framework Verified With a 40-nm 1GS/s Delta-Sigma ADC" (H. Chen et al.).
