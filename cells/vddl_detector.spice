.subckt vddl_detector missing vddl vdd vss

* one detector drives missing for every shifter of the macro
* the sense pair gated by vddl fights a long pmos load, the same contest that flips a shifter but with the load
* relatively stronger, so missing rises 90 to 160 mV before the shifters stop flipping at every corner and falls
* again below 1.05 V
Xsense absent vddl sense_mid vss sg13_hv_nmos w=0.3u l=0.45u   $ threshold tracks the shifters' pull-down
Xsense_low sense_mid vddl vss vss sg13_hv_nmos w=0.3u l=0.45u   $ halves the sense current, so the load can stay small
Xload absent vss vdd vdd sg13_hv_pmos w=0.3u l=16u   $ 1.2 to 2.8 uA, trips at 0.80 to 1.01 V of vddl
Xfeed absent present vdd vdd sg13_hv_pmos w=0.3u l=60u   $ about 35 mV of hysteresis
Xhold vdd absent vdd vdd sg13_hv_pmos w=4u l=4u   $ absent follows a vdd ramp
Xpresent_p present absent vdd vdd sg13_hv_pmos w=0.5u l=0.4u
Xpresent_n present absent vss vss sg13_hv_nmos w=0.5u l=0.45u
Xmissing_p missing present vdd vdd sg13_hv_pmos w=2u l=0.4u   $ drives the rest gates of fifteen shifters
Xmissing_n missing present vss vss sg13_hv_nmos w=1u l=0.45u

.ends vddl_detector
