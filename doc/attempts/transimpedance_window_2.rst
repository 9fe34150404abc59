transimpedance_window, attempt 2: constant-gm biases with an lvt pa2 pair
=========================================================================

Design: the cells of commit a0319b1 (pa1 and pa2 each on a constant-gm bias, a beta multiplier whose resistor is the same res_high_po as the stage's loads, so that each stage's gain is a resistor ratio), with pa2's input pair xm1 and xm2 as nfet_01v8_lvt at w=24, l=0.15 instead of nfet_01v8.

Run: ``signoff sim`` of the chain testbench (benches/chain.sp) with those cells, at the five corners, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Z (kOhm)
     - 15.36
     - 17.64
     - 17.21
     - 12.07
     - 10.31

Result: 10.31 to 17.64 kOhm, 1.71 times. Missed. The lvt pair's output conductance at l=0.15 and 1.2 mA shunts pa2's 480 Ohm loads and takes 20 to 26% of pa2's gain, most at ff (failure notes, section Output conductance of short lvt devices).
