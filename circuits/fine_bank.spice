.subckt fine_bank vdd vss p n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63

* UNITS
* A high f[k] pulls the shared source and drain low, which inverts both channels
* and adds capacitance, so the frequency falls.

xinv0 f0 vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
xmp0 s0 p s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; about 295 kHz a unit at 3.2 GHz, so a coarse unit is about 0.52 of the fine range
xmn0 s0 n s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp0

xinv1 f1 vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
xmp1 s1 p s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn1 s1 n s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp1

xinv2 f2 vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
xmp2 s2 p s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn2 s2 n s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp2

xinv3 f3 vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
xmp3 s3 p s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn3 s3 n s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp3

xinv4 f4 vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
xmp4 s4 p s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn4 s4 n s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp4

xinv5 f5 vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1
xmp5 s5 p s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn5 s5 n s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp5

xinv6 f6 vss vss vdd vdd s6 sky130_fd_sc_hd__inv_1
xmp6 s6 p s6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn6 s6 n s6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp6

xinv7 f7 vss vss vdd vdd s7 sky130_fd_sc_hd__inv_1
xmp7 s7 p s7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn7 s7 n s7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp7

xinv8 f8 vss vss vdd vdd s8 sky130_fd_sc_hd__inv_1
xmp8 s8 p s8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn8 s8 n s8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp8

xinv9 f9 vss vss vdd vdd s9 sky130_fd_sc_hd__inv_1
xmp9 s9 p s9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn9 s9 n s9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp9

xinv10 f10 vss vss vdd vdd s10 sky130_fd_sc_hd__inv_1
xmp10 s10 p s10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn10 s10 n s10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp10

xinv11 f11 vss vss vdd vdd s11 sky130_fd_sc_hd__inv_1
xmp11 s11 p s11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn11 s11 n s11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp11

xinv12 f12 vss vss vdd vdd s12 sky130_fd_sc_hd__inv_1
xmp12 s12 p s12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn12 s12 n s12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp12

xinv13 f13 vss vss vdd vdd s13 sky130_fd_sc_hd__inv_1
xmp13 s13 p s13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn13 s13 n s13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp13

xinv14 f14 vss vss vdd vdd s14 sky130_fd_sc_hd__inv_1
xmp14 s14 p s14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn14 s14 n s14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp14

xinv15 f15 vss vss vdd vdd s15 sky130_fd_sc_hd__inv_1
xmp15 s15 p s15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn15 s15 n s15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp15

xinv16 f16 vss vss vdd vdd s16 sky130_fd_sc_hd__inv_1
xmp16 s16 p s16 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn16 s16 n s16 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp16

xinv17 f17 vss vss vdd vdd s17 sky130_fd_sc_hd__inv_1
xmp17 s17 p s17 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn17 s17 n s17 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp17

xinv18 f18 vss vss vdd vdd s18 sky130_fd_sc_hd__inv_1
xmp18 s18 p s18 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn18 s18 n s18 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp18

xinv19 f19 vss vss vdd vdd s19 sky130_fd_sc_hd__inv_1
xmp19 s19 p s19 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn19 s19 n s19 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp19

xinv20 f20 vss vss vdd vdd s20 sky130_fd_sc_hd__inv_1
xmp20 s20 p s20 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn20 s20 n s20 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp20

xinv21 f21 vss vss vdd vdd s21 sky130_fd_sc_hd__inv_1
xmp21 s21 p s21 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn21 s21 n s21 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp21

xinv22 f22 vss vss vdd vdd s22 sky130_fd_sc_hd__inv_1
xmp22 s22 p s22 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn22 s22 n s22 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp22

xinv23 f23 vss vss vdd vdd s23 sky130_fd_sc_hd__inv_1
xmp23 s23 p s23 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn23 s23 n s23 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp23

xinv24 f24 vss vss vdd vdd s24 sky130_fd_sc_hd__inv_1
xmp24 s24 p s24 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn24 s24 n s24 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp24

xinv25 f25 vss vss vdd vdd s25 sky130_fd_sc_hd__inv_1
xmp25 s25 p s25 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn25 s25 n s25 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp25

xinv26 f26 vss vss vdd vdd s26 sky130_fd_sc_hd__inv_1
xmp26 s26 p s26 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn26 s26 n s26 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp26

xinv27 f27 vss vss vdd vdd s27 sky130_fd_sc_hd__inv_1
xmp27 s27 p s27 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn27 s27 n s27 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp27

xinv28 f28 vss vss vdd vdd s28 sky130_fd_sc_hd__inv_1
xmp28 s28 p s28 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn28 s28 n s28 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp28

xinv29 f29 vss vss vdd vdd s29 sky130_fd_sc_hd__inv_1
xmp29 s29 p s29 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn29 s29 n s29 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp29

xinv30 f30 vss vss vdd vdd s30 sky130_fd_sc_hd__inv_1
xmp30 s30 p s30 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn30 s30 n s30 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp30

xinv31 f31 vss vss vdd vdd s31 sky130_fd_sc_hd__inv_1
xmp31 s31 p s31 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn31 s31 n s31 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp31

xinv32 f32 vss vss vdd vdd s32 sky130_fd_sc_hd__inv_1
xmp32 s32 p s32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn32 s32 n s32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp32

xinv33 f33 vss vss vdd vdd s33 sky130_fd_sc_hd__inv_1
xmp33 s33 p s33 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn33 s33 n s33 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp33

xinv34 f34 vss vss vdd vdd s34 sky130_fd_sc_hd__inv_1
xmp34 s34 p s34 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn34 s34 n s34 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp34

xinv35 f35 vss vss vdd vdd s35 sky130_fd_sc_hd__inv_1
xmp35 s35 p s35 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn35 s35 n s35 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp35

xinv36 f36 vss vss vdd vdd s36 sky130_fd_sc_hd__inv_1
xmp36 s36 p s36 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn36 s36 n s36 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp36

xinv37 f37 vss vss vdd vdd s37 sky130_fd_sc_hd__inv_1
xmp37 s37 p s37 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn37 s37 n s37 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp37

xinv38 f38 vss vss vdd vdd s38 sky130_fd_sc_hd__inv_1
xmp38 s38 p s38 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn38 s38 n s38 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp38

xinv39 f39 vss vss vdd vdd s39 sky130_fd_sc_hd__inv_1
xmp39 s39 p s39 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn39 s39 n s39 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp39

xinv40 f40 vss vss vdd vdd s40 sky130_fd_sc_hd__inv_1
xmp40 s40 p s40 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn40 s40 n s40 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp40

xinv41 f41 vss vss vdd vdd s41 sky130_fd_sc_hd__inv_1
xmp41 s41 p s41 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn41 s41 n s41 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp41

xinv42 f42 vss vss vdd vdd s42 sky130_fd_sc_hd__inv_1
xmp42 s42 p s42 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn42 s42 n s42 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp42

xinv43 f43 vss vss vdd vdd s43 sky130_fd_sc_hd__inv_1
xmp43 s43 p s43 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn43 s43 n s43 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp43

xinv44 f44 vss vss vdd vdd s44 sky130_fd_sc_hd__inv_1
xmp44 s44 p s44 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn44 s44 n s44 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp44

xinv45 f45 vss vss vdd vdd s45 sky130_fd_sc_hd__inv_1
xmp45 s45 p s45 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn45 s45 n s45 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp45

xinv46 f46 vss vss vdd vdd s46 sky130_fd_sc_hd__inv_1
xmp46 s46 p s46 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn46 s46 n s46 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp46

xinv47 f47 vss vss vdd vdd s47 sky130_fd_sc_hd__inv_1
xmp47 s47 p s47 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn47 s47 n s47 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp47

xinv48 f48 vss vss vdd vdd s48 sky130_fd_sc_hd__inv_1
xmp48 s48 p s48 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn48 s48 n s48 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp48

xinv49 f49 vss vss vdd vdd s49 sky130_fd_sc_hd__inv_1
xmp49 s49 p s49 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn49 s49 n s49 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp49

xinv50 f50 vss vss vdd vdd s50 sky130_fd_sc_hd__inv_1
xmp50 s50 p s50 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn50 s50 n s50 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp50

xinv51 f51 vss vss vdd vdd s51 sky130_fd_sc_hd__inv_1
xmp51 s51 p s51 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn51 s51 n s51 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp51

xinv52 f52 vss vss vdd vdd s52 sky130_fd_sc_hd__inv_1
xmp52 s52 p s52 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn52 s52 n s52 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp52

xinv53 f53 vss vss vdd vdd s53 sky130_fd_sc_hd__inv_1
xmp53 s53 p s53 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn53 s53 n s53 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp53

xinv54 f54 vss vss vdd vdd s54 sky130_fd_sc_hd__inv_1
xmp54 s54 p s54 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn54 s54 n s54 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp54

xinv55 f55 vss vss vdd vdd s55 sky130_fd_sc_hd__inv_1
xmp55 s55 p s55 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn55 s55 n s55 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp55

xinv56 f56 vss vss vdd vdd s56 sky130_fd_sc_hd__inv_1
xmp56 s56 p s56 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn56 s56 n s56 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp56

xinv57 f57 vss vss vdd vdd s57 sky130_fd_sc_hd__inv_1
xmp57 s57 p s57 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn57 s57 n s57 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp57

xinv58 f58 vss vss vdd vdd s58 sky130_fd_sc_hd__inv_1
xmp58 s58 p s58 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn58 s58 n s58 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp58

xinv59 f59 vss vss vdd vdd s59 sky130_fd_sc_hd__inv_1
xmp59 s59 p s59 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn59 s59 n s59 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp59

xinv60 f60 vss vss vdd vdd s60 sky130_fd_sc_hd__inv_1
xmp60 s60 p s60 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn60 s60 n s60 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp60

xinv61 f61 vss vss vdd vdd s61 sky130_fd_sc_hd__inv_1
xmp61 s61 p s61 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn61 s61 n s61 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp61

xinv62 f62 vss vss vdd vdd s62 sky130_fd_sc_hd__inv_1
xmp62 s62 p s62 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn62 s62 n s62 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp62

xinv63 f63 vss vss vdd vdd s63 sky130_fd_sc_hd__inv_1
xmp63 s63 p s63 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; same unit as xmp0
xmn63 s63 n s63 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xmp63
.ends fine_bank
