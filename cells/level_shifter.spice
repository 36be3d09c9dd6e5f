.subckt level_shifter a y yb vddl vdd vss

* input inverter on vddl
Xinvert_p ab a vddl vddl sg13_hv_pmos w=1u l=0.4u
Xinvert_n ab a vss vss sg13_hv_nmos w=0.5u l=0.45u

* cross-coupled latch
Xpull_yb yb a vss vss sg13_hv_nmos w=4u l=0.45u ; beats the load at 1.08 V, ss, -20 C
Xpull_y y ab vss vss sg13_hv_nmos w=4u l=0.45u
Xload_yb yb y vdd vdd sg13_hv_pmos w=0.6u l=1u ; weak enough to flip, 50 fF in 6 ns
Xload_y y yb vdd vdd sg13_hv_pmos w=0.6u l=1u

* vddl detector and rest
* missing rises once vddl is gone and pulls the latch to its rest state; the long pull-up
* draws 30 to 50 nA against the sense device while vddl is present
* on a fast vdd ramp the channel charge of the long pull-up drags missing below ground,
* so a gate capacitor to vdd keeps missing with the ramp
Xsense missing vddl vss vss sg13_hv_nmos w=0.5u l=0.45u
Xleak missing vddl vdd vdd sg13_hv_pmos w=0.3u l=250u ; 250 um channel for tens of nA
Xhold vdd missing vdd vdd sg13_hv_pmos w=4u l=4u ; 40 fF to vdd
Xrest y missing vss vss sg13_hv_nmos w=2u l=0.45u ; overrides Xload_y

.ends level_shifter
