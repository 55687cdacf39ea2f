* biquad 1, Q 0.54

.subckt biquad1 inp inn xp xn outp outn drivep driven sump sumn gp gn c0 c1 c2 c3 c4 c5 vocm ib vdd vss

* R1, R2, R3 per side, 20.0 kOhm at tt
xr1p inp xp vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr2p xp sump vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr3p xp outp vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr1n inn xn vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr2n xn sumn vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr3n xn outn vss sky130_fd_pr__res_high_po w=1.41 l=85.6

* C1 to vocm, C2 across the amplifier
xc1p xp vocm c0 c1 c2 c3 c4 c5 vdd vss carray_6p12
xc2p outp sump c0 c1 c2 c3 c4 c5 vdd vss carray_2p33
xc1n xn vocm c0 c1 c2 c3 c4 c5 vdd vss carray_6p12
xc2n outn sumn c0 c1 c2 c3 c4 c5 vdd vss carray_2p33

* amplifier, with its inputs and its output stage brought out so that both loops can be opened
xota gn gp drivep driven outp outn vocm ib vdd vss ota

* wire load estimates
cwxp xp vss 15f
cwxn xn vss 15f
cwsp sump vss 10f
cwsn sumn vss 10f
cwop outp vss 20f
cwon outn vss 20f

.ends biquad1
