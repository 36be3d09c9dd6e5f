.subckt phase_watchdog rest short_rest sink_en source_en ce_high missing iref vdd vss

* drive request, read at the pins
* the shifters open their inverted outputs during rest, so the request is read at the logic levels by a contest
* with a weak load, which it wins at lower levels than a shifter flips
Xask_sink quiet sink_en vss vss sg13_hv_nmos w=1u l=0.45u   $ wins from 0.6 V of logic level
Xask_source quiet source_en vss vss sg13_hv_nmos w=1u l=0.45u   $ wins from 0.6 V of logic level
Xask_ce_high quiet ce_high vss vss sg13_hv_nmos w=1u l=0.45u   $ wins from 0.6 V of logic level
Xquiet_load quiet vss vdd vdd sg13_hv_pmos w=0.3u l=10u   $ about 1 uA, only while a request is on
Xheld_p held quiet vdd vdd sg13_hv_pmos w=1u l=0.4u   $ logic, minimum
Xheld_n held quiet vss vss sg13_hv_nmos w=1u l=0.45u   $ logic, minimum
Xidle_p idle held vdd vdd sg13_hv_pmos w=1u l=0.4u   $ logic, minimum
Xidle_n idle held vss vss sg13_hv_nmos w=1u l=0.45u   $ logic, minimum

* reference, a tenth of iref
* the input of the dac holds iref 34 kohm above its mirror gate, so a tenth of its mirror under ten times that
* resistor carries a tenth of iref without drawing on the pin
Xcopy copy_drain iref copy_source vss sg13_hv_nmos w=4.8u l=4u   $ a tenth of the reference mirror of the dac
Xcopy_resistor copy_source vss vss rppd w=0.5u l=650u b=0   $ 340 kohm, ten times that of the dac
Xcopy_switch copy_top held copy_drain vss sg13_hv_nmos w=1u l=0.45u   $ no current while idle
Xdiode copy_top copy_top vdd vdd sg13_hv_pmos w=10u l=4u ng=10
Xdiode_off copy_top held vdd vdd sg13_hv_pmos w=1u l=0.4u   $ holds the mirror off while idle

* timer
Xcharge timer copy_top vdd vdd sg13_hv_pmos w=1u l=4u   $ 100 nA, a tenth of the diode
Xtimer timer vss cap_cmim w=74u l=74u   $ 8 pF
Xreset timer idle vss vss sg13_hv_nmos w=1u l=0.45u   $ empties the timer in ns

* threshold
* the timer keeps charging while a request stays, so the trip holds without a latch, and the three stages after
* the sense give a rest edge of a few ns
Xsense late timer vss vss sg13_hv_nmos w=1u l=1u   $ trips near its threshold against the weak load
Xsense_load late vss vdd vdd sg13_hv_pmos w=0.3u l=20u   $ about 1 uA, only while the timer is up
Xexpired_p expired late vdd vdd sg13_hv_pmos w=0.5u l=2u   $ long, its input moves over several us
Xexpired_n expired late vss vss sg13_hv_nmos w=0.5u l=2u   $ long, its input moves over several us

* rest of the drive shifters, on a missing vddl or an expired phase
Xrestb_p1 restb_link missing vdd vdd sg13_hv_pmos w=2u l=0.4u   $ logic
Xrestb_p2 restb expired restb_link vdd sg13_hv_pmos w=2u l=0.4u   $ logic
Xrestb_n1 restb missing vss vss sg13_hv_nmos w=1u l=0.45u   $ logic, minimum
Xrestb_n2 restb expired vss vss sg13_hv_nmos w=1u l=0.45u   $ logic, minimum
Xrest_p rest restb vdd vdd sg13_hv_pmos w=2u l=0.4u   $ drives the rest gates of three shifters
Xrest_n rest restb vss vss sg13_hv_nmos w=1u l=0.45u

* rest of the short shifters, about 120 ns after the drives on an expired phase
* shorts that closed with the drives let the we short stack see 4.1 V with we forced high at 3.6 V, because its
* follower engaged late while the sink was still turning off; the sequencer keeps the same order
Xdelay_resistor expired expired_late vss rppd w=0.5u l=400u b=0   $ 210 kohm
Xdelay_cap expired_late vss cap_cmim w=26u l=26u   $ 1 pF
Xshortb_p1 shortb_link missing vdd vdd sg13_hv_pmos w=2u l=0.4u   $ logic
Xshortb_p2 shortb expired_late shortb_link vdd sg13_hv_pmos w=2u l=0.4u   $ logic
Xshortb_n1 shortb missing vss vss sg13_hv_nmos w=1u l=0.45u   $ logic, minimum
Xshortb_n2 shortb expired_late vss vss sg13_hv_nmos w=1u l=0.45u   $ logic, minimum
Xshort_p short_rest shortb vdd vdd sg13_hv_pmos w=2u l=0.4u   $ drives the rest gates of two shifters
Xshort_n short_rest shortb vss vss sg13_hv_nmos w=1u l=0.45u

.ends phase_watchdog
