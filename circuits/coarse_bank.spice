.subckt coarse_bank p n vss c0 c1 c2 c3 c4

* BIT k IS 2^k UNITS
* A unit is a 3 um MIM on either side with a switch between the bottom plates. The
* pull-downs hold the bottom plates at vss while the switch is on. While it is off the
* plates float and the switch junctions clamp them.

xcp0 p bp0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1   ; smallest unit whose corner spread stays near 16 %
xcn0 n bn0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1   ; matches xcp0
xms0 bp0 c0 bn0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp0 bp0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn0 bn0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp0

xcp1 p bp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2   ; smallest unit whose corner spread stays near 16 %
xcn1 n bn1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2   ; matches xcp1
xms1 bp1 c1 bn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp1 bp1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn1 bn1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp1

xcp2 p bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4   ; smallest unit whose corner spread stays near 16 %
xcn2 n bn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4   ; matches xcp2
xms2 bp2 c2 bn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp2 bp2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn2 bn2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp2

xcp3 p bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8   ; smallest unit whose corner spread stays near 16 %
xcn3 n bn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8   ; matches xcp3
xms3 bp3 c3 bn3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp3 bp3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn3 bn3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp3

xcp4 p bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16   ; smallest unit whose corner spread stays near 16 %
xcn4 n bn4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16   ; matches xcp4
xms4 bp4 c4 bn4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp4 bp4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn4 bn4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp4
.ends coarse_bank
