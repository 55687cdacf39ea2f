* biquad 2, Q 1.31

.subckt biquad2 inp inn xp xn outp outn drivep driven sump sumn gp gn c0 c1 c2 c3 c4 c5 vocm ib vdd vss

* R1, R2, R3 per side, 20.0 kOhm at tt
xr1p inp xp vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr2p xp sump vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr3p xp outp vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr1n inn xn vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr2n xn sumn vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xr3n xn outn vss sky130_fd_pr__res_high_po w=1.41 l=85.6

* C1 to vocm, C2 across the amplifier
xc1p xp vocm c0 c1 c2 c3 c4 c5 vdd vss carray_14p79
xc2p outp sump c0 c1 c2 c3 c4 c5 vdd vss carray_0p96
xc1n xn vocm c0 c1 c2 c3 c4 c5 vdd vss carray_14p79
xc2n outn sumn c0 c1 c2 c3 c4 c5 vdd vss carray_0p96

* amplifier, with its inputs and its output stage brought out so that both loops can be opened
xota gn gp drivep driven outp outn vocm ib vdd vss ota

.ends biquad2
