pa1_tail_margin, attempt 3: pa1's pair twice as wide
====================================================

Design: the cells of commit a0319b1 with pa1's pair at 4 times 40/0.15 (twice the width, at the same current) and pa2's pair at 36/0.15, so that the pair's gate-source voltage falls and the tails rise.

Run: ``signoff sim`` of the pa_linearity and chain testbenches with those cells, on the schematic; pa_linearity at the five corners, chain at ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pa1 tail margin (V)
     - 0.141
     - 0.058
     - 0.035
     - 0.245
     - 0.138

Result: 0.035 V at ss_cold, against 0.05 V. Missed, and the other rows paid for it: the chain's bandwidth fell to 561.6 MHz at ss_hot (against 550, from 642 MHz with the narrower pair), the pair's drain capacitance loading pa1's output, and the post-amplifier's linearity to 0.773 at ss_cold (against 0.8).

Analysis: the tail's drain voltage is the TIA's trip point (0.768 V at ss_cold, tia_ac) less the lvt pair's gate-source voltage. In weak inversion each doubling of the pair's width buys about n Vt ln 2, some 20 mV at 0 C; doubling gave 24 mV. The 0.05 V needs about 3.5 times the width, which the chain's 550 MHz does not allow. The margin needs a higher trip point in tia_pair or a pair of the other type, a change of the drawn core, so the row stays unmet at its best figure with the design of attempt 2.
