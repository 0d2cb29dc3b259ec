* divider
* p1 and p0 launched on div rising edge k set the period from edge k to edge k+1. div rises
* about 1.25 ns after the input clock edge that ends the count at tt, at 3.2 to 4.3 GHz.
* The modulus return from cell 3 crosses cml2cmos twice and is retimed there on out1.

.subckt divider vdd33 vdd vss clkp clkn p0 p1 ref restart div ib_div1 ib_div2 ib_c2c

** modulus inputs
Xbufp0 p0buf p0 vdd vss sg13g2_buf_2                        $ unit-size input, drives one switch gate
Xbufp1 p1buf p1 vdd vss sg13g2_buf_2                        $ unit-size input, drives one switch gate
Xtie high vdd vss sg13g2_tiehi                              $ p3 and p2 tied high, resets held off

** restart
* restart is sampled on the rising reference edge, so the chain starts on the first rising edge
* after restart falls. While stopped, cells 1 and 2 rest with qa high and modout low, the
* converter's held latch low, cell 3 cleared and cell 4 with out set; from that state the first
* div edge comes exactly one modulus after the first clock edge of the start, and div rests high.
* Cell 1 lets go one buffer later than the others, which start only when cell 1 moves.
Xretime stopq ref restart high vdd vss sg13g2_dfrbpq_1     $ Q CLK D RESET_B, on the buffered reference
Xstop stop stopq vdd vss sg13g2_buf_2                       $ cell 2 and converter switch gates, about 30 fF
Xstop1 stop1 stop vdd vss sg13g2_buf_2                      $ cell 1 switch gate, one buffer later
Xrun run stopq vdd vss sg13g2_inv_1                         $ clears cell 3, sets out of cell 4, four reset pins

** cml cells
Xcell1 vdd33 vss clkp clkn mod2p mod2n p0buf out1p out1n mod1p mod1n ib_div1 stop1 div23_cml
Xcell2 vdd33 vss out1p out1n mod3p mod3n p1buf out2p out2n mod2p mod2n ib_div2 stop div23_cml

** conversion
Xconv vdd33 vdd vss out2p out2n out1p out1n clk3 mod3 mod3p mod3n ib_c2c stop cml2cmos

** cmos cells
Xcell3 vdd vss clk3 mod4 high out3 mod3 run high div23_cmos
Xcell4 vdd vss out3 high high out4 mod4 high run div23_cmos

** output
* div is the last cell's modout, which rises early in the end-of-cycle chain and so leaves the
* modulus bits more than 2 ns to settle.
Xbufdiv div mod4 vdd vss sg13g2_buf_4                       $ drives two detector clock pins, a logic buffer and wire, about 25 fF

** wire load
Xw_p0buf p0buf vss cparasitic c=5f
Xw_p1buf p1buf vss cparasitic c=5f
Xw_high high vss cparasitic c=2f
Xw_out1p out1p vss cparasitic c=5f
Xw_out1n out1n vss cparasitic c=5f
Xw_mod1p mod1p vss cparasitic c=2f
Xw_mod1n mod1n vss cparasitic c=2f
Xw_mod2p mod2p vss cparasitic c=5f
Xw_mod2n mod2n vss cparasitic c=5f
Xw_out2p out2p vss cparasitic c=5f
Xw_out2n out2n vss cparasitic c=5f
Xw_mod3p mod3p vss cparasitic c=5f
Xw_mod3n mod3n vss cparasitic c=5f
Xw_clk3 clk3 vss cparasitic c=5f
Xw_mod3 mod3 vss cparasitic c=5f
Xw_out3 out3 vss cparasitic c=5f
Xw_mod4 mod4 vss cparasitic c=5f
Xw_out4 out4 vss cparasitic c=2f
Xw_div div vss cparasitic c=10f
Xw_ref ref vss cparasitic c=3f
Xw_restart restart vss cparasitic c=3f
Xw_stopq stopq vss cparasitic c=3f
Xw_stop stop vss cparasitic c=5f
Xw_stop1 stop1 vss cparasitic c=3f
Xw_run run vss cparasitic c=3f
.ends divider
