* div23_cmos

.subckt div23_cmos vdd vss clk modin p out modout

** prescaler
Xnor nextlow out swallow vdd vss sg13g2_nor2_1              $ unit drive, one latch input
Xlatcha low nextlow clk high vdd vss sg13g2_dllrq_1          $ transparent on clock low
Xlatchb out low clk vdd vss sg13g2_dlhq_1                    $ drives the next cell's clock, about 15 fF

** end of cycle
Xandmod nextmod modin out vdd vss sg13g2_and2_1             $ unit drive, one latch input
Xlatchm modout nextmod clk high vdd vss sg13g2_dllrq_1       $ transparent on clock low
Xandp nextswallow modout p vdd vss sg13g2_and2_1            $ unit drive, one latch input
Xlatchs swallow nextswallow clk vdd vss sg13g2_dlhq_1       $ unit drive, feeds one nor input

Xtie high vdd vss sg13g2_tiehi                              $ holds the latch resets inactive

** wire load
Xw_nextlow nextlow vss cparasitic c=1f
Xw_low low vss cparasitic c=1f
Xw_out out vss cparasitic c=3f
Xw_nextmod nextmod vss cparasitic c=1f
Xw_modout modout vss cparasitic c=3f
Xw_nextswallow nextswallow vss cparasitic c=1f
Xw_swallow swallow vss cparasitic c=1f
Xw_high high vss cparasitic c=1f
Xw_clk clk vss cparasitic c=3f
.ends div23_cmos
