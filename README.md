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

Every figure below comes from the schematic (no layout is drawn yet) and from one run of `signoff run signoff/shoal_rx.toml`, over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) at 10.6 and 42.5 uA. Offset is over 30 fixed-seed mismatch samples at every corner.

| Figure | Specification | At tt | Worst over corners |
|---|---|---|---|
| Transimpedance | 58 dBOhm or more | 65.3 dBOhm | 63.8 dBOhm (ff_hot) |
| TIA bandwidth | 400 MHz or more | 1770 MHz | 1257 MHz (ss_hot) |
| TIA peaking | 1 dB or less | 0.08 dB | 0.16 dB (ss_cold) |
| Duty, 500 to 700 ns | 46 to 54% | 49.99 to 50.68% | 52.35% (ss_hot, 42.5 uA) |
| Clock frequency | 249 to 251 MHz | 250.0 MHz | 249.95 MHz (ss_hot) |
| Start-up (settled duty) | 500 ns or less | 437 ns | 485 ns (ss_hot, 42.5 uA) |
| Residual offset, 3 sigma | 0.6 uA or less | 0.27 uA | 0.48 uA (ff_hot) |
| Loop phase margin | 60 deg or more | 73.6 deg | 73.0 deg (ss_cold) |
| Loop unity gain | 2 to 6 MHz | 3.55 to 4.84 MHz | 2.41 to 5.56 MHz |
| Input-referred noise (ss_hot) | 0.4 uA rms or less | | 0.166 uA |
| Supply power (tt) | 11 mW or less | 4.24 mW | |

The Verilog-A model, the layouts of tia_pair and pa1, the planted faults and the datasheet are not built yet. signoff/pending lists them, with every other open item and its reason.

## Use

On a fresh machine with the tools below, one command runs the receiver at the typical corner and prints duty, frequency and power for both photocurrents, and one runs every test. Both do their own set-up (a Python virtual environment in build/venv).

```
make receiver
make test
```

`make test` runs pytest and then `signoff run` on each configuration in signoff/. CI runs .ci/run, which installs the system packages first and then calls `make test`. `make sizing` prints the TIA design point.

## Tools

The project needs signoff, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. It also needs ngspice 45, the SKY130 PDK under $PDK_ROOT (sky130A), and Python 3.11 or later with numpy and pytest (requirements.txt). Magic, Netgen, KLayout and OpenVAF will be needed by the layout and the model.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: tia_pair, pa1, pa2, dcr, d2s, and the levels rx_core and shoal_rx |
| benches/ | ngspice testbenches of the receiver (tia_ac, duty, offset, loop, noise) and of the blocks |
| signoff/ | shoal_rx.toml (the specification's rows, with the locked limits), shoal_blocks.toml (the design's own block rows), pending |
| shoal/ | sizing.py (TIA sizing, RUNE paper, section 3.1), measure.py (testbench figures) |
| tests/ | pytest cases; cases/ holds hand-solved sizing cases |
| doc/ | design_review.rst, failures.rst |

The two papers behind the design are cited by title: "RUNE: Platform for automated design of integrated multi-domain systems. Application to high-speed CMOS photoreceiver front-ends" (F. Tissafi-Drissi, I. O'Connor, F. Gaffiot) and "MAGICAL 1.0: An Open-Source Fully-Automated AMS Layout Synthesis Framework Verified With a 40-nm 1GS/s Delta-Sigma ADC" (H. Chen et al.).
