.subckt level_shifter_high a y yb vddl vdd vss

* input inverter on vddl
Xinvp ab a vddl vddl sg13_hv_pmos w=1u l=0.4u
Xinvn ab a vss vss sg13_hv_nmos w=0.5u l=0.45u

* cross-coupled latch
Xpull_yb yb a vss vss sg13_hv_nmos w=4u l=0.45u
Xpull_y y ab vss vss sg13_hv_nmos w=4u l=0.45u
Xload_yb yb y vdd vdd sg13_hv_pmos w=0.6u l=1u
Xload_y y yb vdd vdd sg13_hv_pmos w=0.6u l=1u

* vddl detector
* the pull-up is a 250 um channel, so it draws only tens of nA against the sense device
* while vddl is present and still lifts missing once vddl is gone
* the gate capacitor keeps missing with vdd on a fast vdd ramp, where the channel charge
* of the long pull-up would otherwise drag it below ground
Xsense missing vddl vss vss sg13_hv_nmos w=0.5u l=0.45u
Xleak missing vddl vdd vdd sg13_hv_pmos w=0.3u l=250u
Xhold vdd missing vdd vdd sg13_hv_pmos w=4u l=4u
Xrest yb missing vss vss sg13_hv_nmos w=2u l=0.45u

.ends level_shifter_high
