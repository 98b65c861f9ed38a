.subckt coarse_bank vdd p n vss c0 c1 c2 c3 c4

* BIT k IS 2^k UNITS
* A unit is a 3 um MIM on either side with a switch between the bottom plates. A weak
* inverter of the bit drives each bottom plate: to vss while the switch is on, and to vdd
* while it is off. The off switch then sees a negative gate drive at the peaks of the
* plate swing, and no plate floats.

xcp0 p bp0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1   ; smallest unit whose corner spread stays near 16 %
xcn0 n bn0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1   ; matches xcp0
xms0 bp0 c0 bn0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp0 bp0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn0 bn0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp0
xup0 bp0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, weak so the off plate follows the tank
xun0 bn0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xup0

xcp1 p bp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2   ; 2 units
xcn1 n bn1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2   ; matches xcp1
xms1 bp1 c1 bn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp1 bp1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn1 bn1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp1
xup1 bp1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, weak so the off plate follows the tank
xun1 bn1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xup1

xcp2 p bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4   ; 4 units
xcn2 n bn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4   ; matches xcp2
xms2 bp2 c2 bn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp2 bp2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn2 bn2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp2
xup2 bp2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, weak so the off plate follows the tank
xun2 bn2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xup2

xcp3 p bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8   ; 8 units
xcn3 n bn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8   ; matches xcp3
xms3 bp3 c3 bn3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp3 bp3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn3 bn3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp3
xup3 bp3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, weak so the off plate follows the tank
xun3 bn3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xup3

xcp4 p bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16   ; 16 units
xcn4 n bn4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16   ; matches xcp4
xms4 bp4 c4 bn4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm on, trades unit Q against off-state junction capacitance
xmp4 bp4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only sets the dc level
xmn4 bn4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xmp4
xup4 bp4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, weak so the off plate follows the tank
xun4 bn4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xup4
.ends coarse_bank
