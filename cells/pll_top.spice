* synthesiser top level, every analog block as transistors
.subckt pll_top vdd vdd33 vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 icp4 preset p0 p1 div early inwin outp outn
+ restart vpre0 vpre1 fd0 fd1 fd2 fd3 fd4 fd5

** bias and supply
xbias vdd33 vss vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias
xldo vdd33 vss vref vosc ldo

** oscillator
xcoil tankp tankn vosc coil
xcore vosc vss tankp tankn ib_vco vco_core
xbank vdd vss tankp tankn vctrl band0 band1 band2 band3 band4 band5 vb1 vb2 vb3 vco_bank
xvbuf vdd33 vss tankp tankn ib_buf divp divn bufp bufn vco_buf

** divider
xdiv vdd33 vdd vss divp divn p0 p1 ref restart div ib_div1 ib_div2 ib_c2c divider

** reference path and detector
xdtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 refd dtc
xpfd vdd vss refd div up upb dn dnb early inwin restart fd0 fd1 fd2 fd3 fd4 fd5 pfd

** pump and filter
xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre0 vpre1 vpre_low vpre vpre_high ib_cp vctrl c1 cp
xlpf vctrl c1 vss lpf

** output
xout vdd33 vss bufp bufn ib_out outp outn outbuf

** top-level wires
xw_vctrl vctrl vss cparasitic c=30f
xw_refd refd vss cparasitic c=5f
xw_tankp tankp vss cparasitic c=8f
xw_tankn tankn vss cparasitic c=8f
xw_divp divp vss cparasitic c=10f
xw_divn divn vss cparasitic c=10f
xw_bufp bufp vss cparasitic c=15f
xw_bufn bufn vss cparasitic c=15f
xw_vosc vosc vss cparasitic c=20f
.ends pll_top
