pll_logic co-simulation through d_cosim and Icarus
* The logic is compiled beside the deck as pll_logic_cosim, with its register reset values set by iverilog -P.

* STIMULUS
vclk clk_a 0 pulse(0 1.8 5n 40p 40p 4.96n 10n)
vrst rst_a 0 pwl(0 0 21.98n 0 22.02n 1.8)
vlow low_a 0 0

* BRIDGES
aclk [clk_a rst_a low_a] [clk rst_n low] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* LOGIC
* standby, d1, c2, p2 and t2 are held at zero, so the logic wakes once its bias wait after reset has passed.
alogic [clk rst_n low low low low low low low low low low low low low low low low low low low]
+ [c4 c3 c2 c1 c0 f63 f62 f61 f60 f59 f58 f57 f56 f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 dco_en tdc_en force_hi force_lo div_hold lock t4 t3 t2 t1 t0] logic
.model logic d_cosim simulation="ivlng" sim_args=["pll_logic_cosim"] delay=10p

* OUTPUTS
aout [c4 c3 c2 c1 c0 f63 f62 f61 f60 f59 f58 f57 f56 f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 dco_en tdc_en div_hold lock t4 t3 t2 t1 t0]
+ [ca4 ca3 ca2 ca1 ca0 fa63 fa62 fa61 fa60 fa59 fa58 fa57 fa56 fa55 fa54 fa53 fa52 fa51 fa50 fa49 fa48 fa47 fa46 fa45 fa44 fa43 fa42 fa41 fa40 fa39 fa38 fa37 fa36 fa35 fa34 fa33 fa32 fa31 fa30 fa29 fa28 fa27 fa26 fa25 fa24 fa23 fa22 fa21 fa20 fa19 fa18 fa17 fa16 fa15 fa14 fa13 fa12 fa11 fa10 fa9 fa8 fa7 fa6 fa5 fa4 fa3 fa2 fa1 fa0 dco_en_a tdc_en_a div_hold_a lock_a ta4 ta3 ta2 ta1 ta0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 20p 700n
let units = 0
let units = units + v(fa0) / 1.8
let units = units + v(fa1) / 1.8
let units = units + v(fa2) / 1.8
let units = units + v(fa3) / 1.8
let units = units + v(fa4) / 1.8
let units = units + v(fa5) / 1.8
let units = units + v(fa6) / 1.8
let units = units + v(fa7) / 1.8
let units = units + v(fa8) / 1.8
let units = units + v(fa9) / 1.8
let units = units + v(fa10) / 1.8
let units = units + v(fa11) / 1.8
let units = units + v(fa12) / 1.8
let units = units + v(fa13) / 1.8
let units = units + v(fa14) / 1.8
let units = units + v(fa15) / 1.8
let units = units + v(fa16) / 1.8
let units = units + v(fa17) / 1.8
let units = units + v(fa18) / 1.8
let units = units + v(fa19) / 1.8
let units = units + v(fa20) / 1.8
let units = units + v(fa21) / 1.8
let units = units + v(fa22) / 1.8
let units = units + v(fa23) / 1.8
let units = units + v(fa24) / 1.8
let units = units + v(fa25) / 1.8
let units = units + v(fa26) / 1.8
let units = units + v(fa27) / 1.8
let units = units + v(fa28) / 1.8
let units = units + v(fa29) / 1.8
let units = units + v(fa30) / 1.8
let units = units + v(fa31) / 1.8
let units = units + v(fa32) / 1.8
let units = units + v(fa33) / 1.8
let units = units + v(fa34) / 1.8
let units = units + v(fa35) / 1.8
let units = units + v(fa36) / 1.8
let units = units + v(fa37) / 1.8
let units = units + v(fa38) / 1.8
let units = units + v(fa39) / 1.8
let units = units + v(fa40) / 1.8
let units = units + v(fa41) / 1.8
let units = units + v(fa42) / 1.8
let units = units + v(fa43) / 1.8
let units = units + v(fa44) / 1.8
let units = units + v(fa45) / 1.8
let units = units + v(fa46) / 1.8
let units = units + v(fa47) / 1.8
let units = units + v(fa48) / 1.8
let units = units + v(fa49) / 1.8
let units = units + v(fa50) / 1.8
let units = units + v(fa51) / 1.8
let units = units + v(fa52) / 1.8
let units = units + v(fa53) / 1.8
let units = units + v(fa54) / 1.8
let units = units + v(fa55) / 1.8
let units = units + v(fa56) / 1.8
let units = units + v(fa57) / 1.8
let units = units + v(fa58) / 1.8
let units = units + v(fa59) / 1.8
let units = units + v(fa60) / 1.8
let units = units + v(fa61) / 1.8
let units = units + v(fa62) / 1.8
let units = units + v(fa63) / 1.8
let band = v(ca4) * 16 / 1.8 + v(ca3) * 8 / 1.8 + v(ca2) * 4 / 1.8 + v(ca1) * 2 / 1.8 + v(ca0) / 1.8
let trim = v(ta4) * 16 / 1.8 + v(ta3) * 8 / 1.8 + v(ta2) * 4 / 1.8 + v(ta1) * 2 / 1.8 + v(ta0) / 1.8
wrdata pll_logic_cosim.txt units band v(fa0) v(fa40) v(dco_en_a) v(tdc_en_a) v(div_hold_a) v(lock_a) trim
.endc
.end
