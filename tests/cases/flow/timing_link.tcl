set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
write_db $::env(RESULTS)/6_final.odb
