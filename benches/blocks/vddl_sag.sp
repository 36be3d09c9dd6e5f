vddl sag during a phase
* the logic supply sags from its level to 0.8 V at 10 us and stays there, with every input held high as a frozen
* sequencer would leave it; every shifter output must reach its rest state, through the detector or, where the
* detector does not assert, through the phase watchdog

* supplies
vsupply supply_source 0 {vdd}
rsupply supply_source supply 10
vlogic logic_source 0 pwl(0 {vddl} 10u {vddl} 15u 0.8)
rlogic logic_source logic 10
cdecouple_logic logic 0 20p

* enables from a register on the logic supply, set at 2 us and held high
vstep step 0 pwl(0 0 2u 0 2.003u 1)
binput input_source 0 v=v(logic)*v(step)
rin input_source a 500

* reference of the watchdog
vreference reference_supply 0 {vdd}
ireference reference_supply iref 10u
xdac iref 0 0 0 0 supply supply supply supply dac_out supply 0 dac
vdac_load dac_out 0 1

* one detector, the watchdog and the two kinds of shifter
xdetector missing logic supply 0 vddl_detector
xwatchdog rest_enable rest_short a a a missing iref supply 0 phase_watchdog
xlow a y_low yb_low rest_enable logic supply 0 level_shifter
xhigh a y_high yb_high rest_short logic supply 0 level_shifter_high

* next-stage loads
cy_low y_low 0 50f
cyb_low yb_low 0 50f
cy_high y_high 0 50f
cyb_high yb_high 0 50f
xrest_load 0 missing 0 0 sg13_hv_nmos w=22u l=0.45u ng=4 ; rest gates of the other shifters
cwire_missing missing 0 100f
xenable_load 0 rest_enable 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 ; rest gates of the other two drive shifters
xshort_load 0 rest_short 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 ; rest gate of the other short shifter
cwire_enable rest_enable 0 60f
cwire_short rest_short 0 40f

* distance from the rest state: low cells rest at y = 0, high cells at yb = 0
brest rest 0 v=max(v(y_low), v(yb_high))

.options method=gear reltol=1e-4
.control
save v(logic) v(supply) v(rest) v(missing) v(y_low) v(yb_high)
tran 5n 200u 0 10n
let vdd_level = vecmax(v(supply))
let rest_limit = 0.1*vdd_level
meas tran active_before max v(rest) from=5u to=10u
meas tran rest_at when v(rest)=rest_limit fall=1 td=10u
meas tran rest_after max v(rest) from=30u to=40u
meas tran rest_by_either when v(rest)=rest_limit fall=1 td=3u
meas tran rest_final max v(rest) from=180u to=200u
let rest_after_sag_us = (rest_at - 10u)*1e6
let active_before_v = active_before
let rest_held_v = rest_after
echo "active_before_v = $&active_before_v"
echo "rest_after_sag_us = $&rest_after_sag_us"
echo "rest_held_v = $&rest_held_v"
let rest_after_phase_us = (rest_by_either - 2u)*1e6
let rest_final_v = rest_final
echo "rest_after_phase_us = $&rest_after_phase_us"
echo "rest_final_v = $&rest_final_v"
.endc
.end
