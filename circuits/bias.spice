.subckt bias vdd vss nb_dco nb_tdc nb_cml

* BETA MULTIPLIER
xm1 nx nx vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; long, so mismatch and dibl stay small
xm2 pb nx rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; k = 4
xr1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=16.8                                        ; sets 5 uA a branch, 100 uA at the outputs
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; long, for mirror accuracy
xm4 nx pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; matches xm3

* START-UP
* The pull-up on st is a long weak device, so it costs under 1 uA once running.
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42        ; weak pull-up
xs2 st nx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; releases the kick once nx is up
xs3 pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; pulls pb down to kick the mirrors on

* OUTPUT MIRRORS
xm5 nb_dco pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; 100 uA
xm6 nb_cml pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; 100 uA
xm7 nb_tdc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; 50 uA

* REFERENCE DEVICES
xrdco nb_dco nb_dco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; bias convention, 100 uA
xrcml nb_cml nb_cml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; bias convention, 100 uA
xrtdc nb_tdc nb_tdc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; bias convention, 50 uA

.ends bias
