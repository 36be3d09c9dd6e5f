.subckt level_shifter_high a y yb missing vddl vdd vss

* input inverter on vddl
Xinvert_p ab a vddl vddl sg13_hv_pmos w=1u l=0.4u
Xinvert_n ab a vss vss sg13_hv_nmos w=0.5u l=0.45u

* cross-coupled latch
* yb floats from the fall of a until y is low, and the fall of y through the gate of Xload_y
* can pull it 0.4 V below ground, so yb carries its own capacitance to vdd
Xpull_yb yb a vss vss sg13_hv_nmos w=4u l=0.45u ; beats the load at 1.08 V, ss, -20 C
Xpull_y y ab pull_y_link vss sg13_hv_nmos w=4u l=0.45u
Xload_yb yb y vdd vdd sg13_hv_pmos w=0.3u l=0.5u ; weak enough to flip, small gate for little coupling
Xload_y y yb vdd vdd sg13_hv_pmos w=0.3u l=0.5u
Xhold_yb vdd yb vdd vdd sg13_hv_pmos w=2u l=2u ; about 20 fF, keeps yb within its rails

* rest while vddl is missing or a phase has outlasted its timeout
Xrest yb missing vss vss sg13_hv_nmos w=2u l=0.45u ; overrides Xload_yb
* an input held low during rest would keep y low and fight the rest device, so the rest also opens the
* pull-down of y
Xrest_invert_p restb missing vdd vdd sg13_hv_pmos w=0.3u l=4u ; weak, so the link falls over about 4 ns at release
Xrest_invert_n restb missing vss vss sg13_hv_nmos w=0.5u l=0.45u ; logic, minimum
Xpull_y_enable pull_y_link restb vss vss sg13_hv_nmos w=8u l=0.45u ; twice the pull-down, so the flip barely slows
Xlink_rest pull_y_link restb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ; no floating node during rest

.ends level_shifter_high
