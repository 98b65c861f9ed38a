* The kit has no inductor, so the coil is a pi model of ideal elements. It stays
* outside every drawn cell. Q = 10 at 3.2 GHz, taken as Im(Z)/Re(Z) across p and n.
.subckt coil p n vss
l1 p mid 1.78n            ; differential inductance, 1.39 pF across the tank at 3.2 GHz
r1 mid n 3.43             ; winding loss, sets Q = 10 with the substrate branches

* SHUNT BRANCHES
* The substrate resistance sits in series with the winding capacitance so that it
* draws no dc current from the tank common mode.
cp p sp 30f               ; winding capacitance a side
rp sp vss 500             ; substrate loss
cn n sn 30f
rn sn vss 500
.ends coil
