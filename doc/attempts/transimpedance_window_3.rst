transimpedance_window, attempt 3: constant-gm biases with a standard-Vt pa2 pair
================================================================================

Design: the cells of commit a0319b1, as built: pa1 and pa2 on constant-gm biases and pa2's pair nfet_01v8 at w=24, l=0.15, whose output conductance is about 0.6 mS.

Run: ``signoff run signoff/shoal_rx.toml`` at commit a0319b1, chain testbench, tia_pair and pa1 extracted, pa2, dcr and d2s from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Z (kOhm)
     - 14.63
     - 16.50
     - 15.73
     - 12.06
     - 11.28

Result: 11.28 to 16.50 kOhm, 1.46 times. Missed. The post-amplifier's own gain varies by about 1.1 times; the rest is the TIA, whose closed-loop Z spans 1551 to 2078 Ohm (1.34 times, the model's Z0 fitted to the TIA with tia_pair extracted in make model-sweep at commit a1b2271; tia_pair has not changed since) because its res_high_po feedback resistor moves with the resistor corners in its body and its heads. A gain set by the post-amplifier's own resistors cannot remove the TIA's spread, so the row is out of reach without a trim (failure notes, section Z held within 1.3 times).
