.subckt shoal_rx in clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd vss
xcore in in clk ib_pa1 ib_pa2 ib_dcr ib_d2s vdd vss rx_core
.ends
