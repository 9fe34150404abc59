pa1_tail_margin, attempt 2: constant-gm bias, short tails and a weak-inversion lvt pair
======================================================================================

Design: the cells of commit a0319b1. pa1 on a constant-gm bias that gives the least current at the cold corners, tails at w=160, l=0.35 (vdsat near 0.05 V), a cross-quad nfet_01v8_lvt pair of 4 times 20/0.15 in weak inversion at about 220 uA a side.

Run: ``signoff run signoff/shoal_blocks.toml`` at commit a0319b1, pa_linearity testbench, every cell from its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pa1 tail margin (V)
     - 0.112
     - 0.025
     - 0.011
     - 0.217
     - 0.103

Result: 0.011 V at ss_cold, at the end of the swing that lowers the TIA's output, against 0.05 V. Missed.
