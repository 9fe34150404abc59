pa1_tail_margin, attempt 1: wide tails on a mirrored current
============================================================

Design: the cells of commit 6cdde61. pa1's tails are nfet_01v8 at w=160, l=1 (8 times the first cut's width, for a vdsat near 0.05 V), on a current mirrored from ib_pa1; the pair is nfet_01v8_lvt at 8/0.35.

Run: ``signoff sim`` of the pa_linearity testbench (benches/pa_linearity.sp, the largest swing of 69.5 uA peak to peak swept at DC) with those cells, at the five corners, on the schematic. The figure is the least drain voltage over vdsat of either tail at either end of the swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pa1 tail margin (V)
     - 0.071
     - 0.001
     - -0.017
     - 0.158
     - 0.069

Result: -0.017 V at ss_cold, against 0.05 V. Missed. Width lowered vdsat but not the tail's drain voltage, which is the TIA's trip point less the pair's gate-source voltage.
