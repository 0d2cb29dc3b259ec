* div23_cmos

.subckt div23_cmos vdd vss clk modin p out modout clearn setn

** prescaler
* Latch B stores low's complement and drives out from Q_N, so its reset sets out high.
Xnor nextlow out swallow vdd vss sg13g2_nor2_1              $ unit drive, one latch input
Xlatcha low lowb nextlow clk clearn vdd vss sg13g2_dllr_1   $ transparent on clock low, Q_N feeds latch B
Xlatchb lowbq out lowb clk setn vdd vss sg13g2_dlhr_1       $ drives the next cell's clock, about 15 fF

** end of cycle
Xandmod nextmod modin out vdd vss sg13g2_and2_1             $ unit drive, one latch input
Xlatchm modout nextmod clk clearn vdd vss sg13g2_dllrq_1     $ transparent on clock low
Xandp nextswallow modout p vdd vss sg13g2_and2_1            $ unit drive, one latch input
Xlatchs swallow nextswallow clk vdd vss sg13g2_dlhq_1       $ unit drive, feeds one nor input

** wire load
Xw_nextlow nextlow vss cparasitic c=1f
Xw_low low vss cparasitic c=1f
Xw_lowb lowb vss cparasitic c=1f
Xw_lowbq lowbq vss cparasitic c=1f
Xw_out out vss cparasitic c=3f
Xw_nextmod nextmod vss cparasitic c=1f
Xw_modout modout vss cparasitic c=3f
Xw_nextswallow nextswallow vss cparasitic c=1f
Xw_swallow swallow vss cparasitic c=1f
Xw_clearn clearn vss cparasitic c=2f
Xw_setn setn vss cparasitic c=2f
Xw_clk clk vss cparasitic c=3f
.ends div23_cmos
