transimpedance_window, attempt 1: the post-amplifier as first built
===================================================================

Design: the cells of commit 6cdde61. pa1 with an lvt pair and poly loads on a current mirrored from ib_pa1, pa2 on a fixed 10:150 uA mirror from ib_pa2 with 3.4 kOhm poly loads. Neither stage's current follows its loads' resistance, so each stage's gain moves with the transistors as well as the passives.

Run: ``signoff sim`` of the chain testbench (benches/chain.sp, loop open, DC transimpedance from the photodiode to pap - pan) with those cells, at the five corners, on the schematic, at commit a0319b1's testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Z (kOhm)
     - 16.47
     - 18.54
     - 20.93
     - 13.01
     - 10.47

Result: 10.47 to 20.93 kOhm, 2.00 times, against 13.2 to 17.1 kOhm (1.3 times about 15 kOhm). Missed.
