.subckt dco vdd vss en nb c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 p n

* TANK
xcoil p n vss coil
xcore vdd vss p n ens nb dco_core
xcoarse vdd p n vss cs0 cs1 cs2 cs3 cs4 coarse_bank
xfine vdd vss p n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 fine_bank

* CONTROL DRIVERS
xbuf_en en vss vss vdd vdd ens sky130_fd_sc_hd__buf_2
xbuf_c0 c0 vss vss vdd vdd cs0 sky130_fd_sc_hd__buf_2
xbuf_c1 c1 vss vss vdd vdd cs1 sky130_fd_sc_hd__buf_2
xbuf_c2 c2 vss vss vdd vdd cs2 sky130_fd_sc_hd__buf_2
xbuf_c3 c3 vss vss vdd vdd cs3 sky130_fd_sc_hd__buf_2
xbuf_c4 c4 vss vss vdd vdd cs4 sky130_fd_sc_hd__buf_2

* WIRE LOADS
cw_p p vss 12f            ; tank routing to the coil and the banks
cw_n n vss 12f
cw_ens ens vss 5f
cw_nb nb vss 10f
cw_cs0 cs0 vss 3f
cw_cs1 cs1 vss 4f
cw_cs2 cs2 vss 6f
cw_cs3 cs3 vss 10f
cw_cs4 cs4 vss 18f
.ends dco
