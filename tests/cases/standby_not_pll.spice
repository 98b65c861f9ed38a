.subckt pll_logic_stub vdd vss ref div
r1 vdd ref 1k
.ends pll_logic_stub
