.subckt pll vdd vss ref ck0 ck90 ck180 ck270 div coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ dco_en tdc_en force_hi force_lo div_hold d1_0 d1_1 d1_2 d1_3 d1_4 c2_0 c2_1 c2_2 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8

* BIAS
xbias vdd vss nb_dco nb_tdc nb_cml bias

* OSCILLATOR
xdco vdd vss dco_en nb_dco coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 p n dco

* FEEDBACK DIVIDER
xbuffer vdd vss p n dco_clk dco_buffer
xdivider vdd vss dco_clk div_hold div div32

* CONVERTER
xtdc vdd vss ref div force_hi force_lo nb_tdc d1_0 d1_1 d1_2 d1_3 d1_4 c2_0 c2_1 c2_2 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 tdc

* PHASE GENERATOR
xphase vdd vss p n nb_cml i_p i_n q_p q_n cml_div2
xck0 vdd vss i_p i_n ck0 cml2cmos
xck90 vdd vss q_p q_n ck90 cml2cmos
xck180 vdd vss i_n i_p ck180 cml2cmos
xck270 vdd vss q_n q_p ck270 cml2cmos

* WIRE LOADS
* tdc_en has no load inside yet: the converter is switched with its bias in a later step.
cw_tdc_en tdc_en vss 2f
cw_div div vss 10f
cw_dco_clk dco_clk vss 5f
cw_ref ref vss 10f
cw_nb_dco nb_dco vss 20f
cw_nb_tdc nb_tdc vss 20f
cw_nb_cml nb_cml vss 20f
cw_i_p i_p vss 4f
cw_i_n i_n vss 4f
cw_q_p q_p vss 4f
cw_q_n q_n vss 4f
.ends pll
