.subckt dco_core vdd vss p n en nb

* CROSS-COUPLED PAIRS
* Low-threshold pairs, because standard devices stack past the supply and leave the
* tail mirror nothing. The tail sits near 0.25 V at tt.
xmp1 p n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=22 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 110 um, lifts the common mode and so the trough of the swing
xmp2 n p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=22 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmp1
xmn1 p n tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 40 um, small vgs at 2 mA
xmn2 n p tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmn1

* TAIL
xmt tail gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=26 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 26 x 100 uA, keeps the swing's trough above the fixed capacitors' knee

* BIAS FILTER
* The filter capacitor stays charged from nb through standby, so a wake only has to
* share its charge with the tail gate. The bypass ties nbf to nb for about 25 ns after
* en rises, and the filter comes back with a time constant of about 4 ns, set by nb's
* own diode. Whatever is left when the bypass opens decays through the filter resistor
* in about 17 ns, and the tank moves by about 0.36 MHz for a millivolt on the tail gate,
* so the bypass must be strong and the capacitor small. The pole stays near 13 MHz to
* keep 18 dB off a 100 MHz ripple on nb. The halves of the bypass are sized so that the
* charges they release when it opens nearly cancel.
xrf nb nbf vss sky130_fd_pr__res_high_po_0p35 l=8                                     ; about 9 kOhm
xcf nbf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1                                   ; about 1 pF
xbyp en endb vss vss vdd vdd byp sky130_fd_sc_hd__and2_1                              ; bypass closed while en is high and the delay has not run out
xbypb byp vss vss vdd vdd bypb sky130_fd_sc_hd__inv_1
xmbn nb byp nbf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; low threshold, passes nb with 0.3 V of overdrive
xmbp nb bypb nbf vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; three times xmbn, so their charges nearly cancel at tt, ss and ff

* WAKE DELAY
xrd en end vss sky130_fd_pr__res_xhigh_po_0p35 l=26                                    ; about 190 kOhm
xcd vss end vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58    ; about 0.3 pF once inverted, about 25 ns to the inverter's trip point
xmd_p endb end vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; delayed inverse of en
xmd_n endb end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; half the pfet

* STANDBY
* The switch sits in the tail gate line rather than in series with the tail,
* because the tail has no headroom to spare.
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; local inverter for the pull-down
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        ; half the pfet, trip point near mid-supply
xmg_n nbf en gate vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; transmission gate, low enough in resistance to tie the gate ripple to the filter capacitor
xmg_p nbf enb gate vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; matches xmg_n, passes nb at any corner
xmoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; holds the tail off in standby

* FIXED TANK CAPACITANCE
* Thick-oxide PMOS in accumulation, with source, drain and well at vss. Above 0.7 V its
* capacitance moves under 2 % with bias and corner, where inversion-mode devices change by
* half at threshold and follow the supply. Below about 0.5 V (0.7 V at ss) it falls off,
* so the tail and the wide PMOS pair keep the swing's trough above most of that. The
* layout must tap the wells closely, because they return the charge.
* The PMOS pair's capacitance is about 30 % larger at 105 C than at -40 C, so the top of
* the range is lowest at ff and 105 C. The bottom is highest at ss with the kit's low
* resistors and caps, where the coarse bank's MIM capacitors are smallest.
xmfa1 vss p vss vss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=242 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; with the coil, leaves about equal margins at those two ends
xmfa2 vss n vss vss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=242 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xmfa1
.ends dco_core
