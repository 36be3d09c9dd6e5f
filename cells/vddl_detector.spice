.subckt vddl_detector missing vddl vdd vss

* one detector drives missing for every shifter of the macro
* absent is pulled up through a diode drop, which keeps the leak path near threshold while
* vddl is present; missing falls once vddl passes 0.6 to 0.8 V and returns below 0.4 to 0.65 V
Xsense absent vddl vss vss sg13_hv_nmos w=1u l=0.45u
Xdrop drop drop vdd vdd sg13_hv_pmos w=0.3u l=10u
Xleak absent vddl drop drop sg13_hv_pmos w=0.3u l=10u ; own well, against body effect
Xfeed absent present vdd vdd sg13_hv_pmos w=0.3u l=10u
Xhold vdd absent vdd vdd sg13_hv_pmos w=4u l=4u ; absent follows a vdd ramp
Xpresent_p present absent vdd vdd sg13_hv_pmos w=0.5u l=0.4u
Xpresent_n present absent vss vss sg13_hv_nmos w=0.5u l=0.45u
Xmissing_p missing present vdd vdd sg13_hv_pmos w=2u l=0.4u
Xmissing_n missing present vss vss sg13_hv_nmos w=1u l=0.45u

.ends vddl_detector
