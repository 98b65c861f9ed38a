.subckt pll vdd_dco vdd vss ref ck0 ck90 ck180 ck270 div coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ dco_en tdc_en force_hi force_lo div_hold div_trim0 div_trim1 div_trim2 div_trim3 div_trim4
+ d1_0 d1_1 d1_2 d1_3 d1_4 c2_0 c2_1 c2_2
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 t2

* BIAS
* On vdd_dco with the oscillator, so converter and divider currents do not move the tail.
xbias vdd_dco vss nb_dco nb_tdc nb_cml bias

* OSCILLATOR
xdco vdd_dco vss dco_en nb_dco coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ p n dco

* ENABLE OF THE TANK LOADS
xbuf_load_en dco_en vss vss vdd vdd load_en sky130_fd_sc_hd__buf_2

* FEEDBACK DIVIDER
* The divider is held while the oscillator is off as well, because the logic drives div_hold low with
* all its outputs through a transient's operating point.
xhold_div div_hold load_en vss vss vdd vdd divider_hold sky130_fd_sc_hd__or2b_1
xbuffer vdd vss p n load_en dco_clk dco_buffer
xdivider vdd vss dco_clk divider_hold div_trim0 div_trim1 div_trim2 div_trim3 div_trim4 div div32

* CONVERTER
xtdc vdd vss ref div force_hi force_lo tdc_en nb_tdc d1_0 d1_1 d1_2 d1_3 d1_4 c2_0 c2_1 c2_2
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 t2 tdc

* PHASE GENERATOR
xphase vdd vss p n nb_cml load_en i_p i_n q_p q_n cml_div2
xck0 vdd vss i_p i_n load_en ck0 cml2cmos
xck90 vdd vss q_p q_n load_en ck90 cml2cmos
xck180 vdd vss i_n i_p load_en ck180 cml2cmos
xck270 vdd vss q_n q_p load_en ck270 cml2cmos

* DECOUPLING
* About 40 pF a domain in MIM. Half of each sits behind a few ohms, near sqrt(L/C) of a 1 nH
* package lead, so the lead and the decoupling do not ring at 0.8 GHz.
xdec_dco vdd_dco vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdec_dco_damped vdd_dco dec_dco sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xres_dco dec_dco vss sky130_fd_pr__res_generic_po w=10 l=1 m=1
xdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdec_damped vdd dec sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xres dec vss sky130_fd_pr__res_generic_po w=10 l=1 m=1

* WIRE LOADS
cw_div div vss 10f
cw_dco_clk dco_clk vss 5f
cw_divider_hold divider_hold vss 2f
cw_ref ref vss 10f
cw_load_en load_en vss 20f
cw_nb_dco nb_dco vss 20f
cw_nb_tdc nb_tdc vss 20f
cw_nb_cml nb_cml vss 20f
cw_i_p i_p vss 4f
cw_i_n i_n vss 4f
cw_q_p q_p vss 4f
cw_q_n q_n vss 4f
.ends pll
