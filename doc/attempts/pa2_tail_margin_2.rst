pa2_tail_margin, attempt 2: a 36 um pair with more degeneration
===============================================================

Design: the cells of commit a0319b1 with pa2's pair at 36/0.15 (nf=12) and its degeneration at w=8, l=2.4 (about 180 Ohm, from 115), so that the pair's gate-source voltage falls at the same current while the gain and the largest swing's linearity stay where they were.

Run: ``signoff sim`` with those cells, on the schematic: pa_linearity at ss_cold, ss_hot and ff_hot, the chain testbench at the five corners, and pa1's own testbench (benches/pa1_ac.sp, which loads pa1 with pa2) at ss_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - pa2 tail margin, ff_hot (V)
     - 0.077 (ss_hot 0.091, ss_cold 0.225)
   * - Post-amplifier linearity, ss_cold
     - 0.808
   * - Z, five corners (kOhm)
     - 11.85 to 17.12
   * - Chain bandwidth, ss_hot (MHz)
     - 641.8
   * - pa1 bandwidth, ss_hot, schematic (MHz)
     - 1144.4, against 1439.3 with the 24 um pair

Result: the tail margin is met, but pa1's bandwidth row (1200 MHz or more on the extracted cell, which runs about 7.7% under the schematic) is missed by about 140 MHz: the wider pair's gate and Miller capacitance load pa1's outputs. Not adopted.
