pa2_tail_margin, attempt 1: a 24 um standard-Vt pair on a constant-gm bias
==========================================================================

Design: the cells of commit a0319b1, as built. pa2 on a constant-gm bias (about 1.2 mA a side at tt, 1.58 mA at ff_hot), tails at w=400, l=0.35, a standard-Vt pair at 24/0.15 with 115 Ohm of degeneration and 480 Ohm loads.

Run: ``signoff run signoff/shoal_blocks.toml`` at commit a0319b1, pa_linearity testbench, every cell from its schematic. The figure is the least drain voltage over vdsat of either tail at either end of the largest swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pa2 tail margin (V)
     - 0.285
     - 0.057
     - 0.199
     - 0.459
     - 0.037

Result: 0.037 V at ff_hot, against 0.05 V. Missed. pa1's constant-gm bias carries the most current where its loads are lowest, so pa1's outputs, pa2's inputs, sit lowest at ff_hot.
