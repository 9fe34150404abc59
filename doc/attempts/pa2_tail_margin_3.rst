pa2_tail_margin, attempt 3: a 30 um pair
========================================

Design: the cells of commit a0319b1 with pa2's pair at 30/0.15 (nf=10) and its degeneration at w=8, l=1.95 (about 150 Ohm).

Run: ``signoff sim`` with those cells, on the schematic: pa_linearity at ss_cold, ss_hot and ff_hot, and pa1's own testbench at ss_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - pa2 tail margin, ff_hot (V)
     - 0.059 (ss_hot 0.077, ss_cold 0.214)
   * - Post-amplifier linearity, ss_cold
     - 0.804
   * - Z at ss_cold, ss_hot, ff_hot (kOhm)
     - 16.10, 17.08, 11.74
   * - pa1 bandwidth, ss_hot, schematic (MHz)
     - 1268.7

Result: the tail margin is met with 9 mV to spare, but pa1's bandwidth, at about 7.7% under the schematic once extracted, would be near 1171 MHz against 1200. Between 24 and 36 um, each um of pair width lowers pa1's schematic bandwidth at ss_hot by about 25 MHz and raises the tail margin at ff_hot by 3 to 4 mV. Interpolated, not run: only a width near 28 um would meet both rows, the tail margin by about 1 mV. Not adopted. What remains untried is less current in pa2 at the same width, which lowers the pair's gate-source voltage and the tails' vdsat, with larger loads to keep the gain; it raises pap and pan or lowers the chain's bandwidth, against d2s's pair headroom (0.046 V at ss_cold) and the chain's 550 MHz.
