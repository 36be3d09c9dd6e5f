phase watchdog block bench
* a pulse of two 20 us phases with a gap of 1 us must pass untouched, then a cathodic phase held from 50 us must
* put the enables into rest and keep them there until it is released at 250 us

* supplies
vsupply supply_source 0 {vdd}
rsupply supply_source supply 10
cdecouple supply 0 100p
vlogic logic_source 0 {vddl}
rlogic logic_source logic 10
cdecouple_logic logic 0 20p
vreference reference_supply 0 {vdd}
ireference reference_supply iref 10u

* sequencer outputs on the logic supply
vsink sink_step 0 pwl(0 0 5u 0 5.003u 1 25u 1 25.003u 0 50u 0 50.003u 1 250u 1 250.003u 0)
vsource source_step 0 pwl(0 0 26u 0 26.003u 1 46u 1 46.003u 0)
vshort short_step 0 pwl(0 1 4.9u 1 4.903u 0 46.1u 0 46.103u 1 49.9u 1 49.903u 0 250.1u 0 250.103u 1)
bsink sink_source 0 v=v(logic)*v(sink_step)
bsource source_source 0 v=v(logic)*v(source_step)
bshort short_source 0 v=v(logic)*v(short_step)
rsink sink_source sink_en 1k
rce_high sink_source ce_high 1k
rsource source_source source_en 1k
rwe_low short_source we_low 1k

* reference mirror of the dac, whose input the watchdog copies
xdac iref 0 0 0 0 supply supply supply supply dac_out supply 0 dac
vdac_load dac_out 0 1

* detector, four of the shifters that the watchdog rests, and the watchdog on its own supply meter
xdetector missing logic supply 0 vddl_detector
xsink sink_en sink_on sink_onb rest logic supply 0 level_shifter
xsource source_en source_on source_onb rest logic supply 0 level_shifter
xce_high ce_high ce_high_on ce_high_onb rest logic supply 0 level_shifter
xwe_low we_low we_low_on we_low_onb short_rest logic supply 0 level_shifter_high
vmeter supply supply_watchdog 0
xwatchdog rest short_rest sink_en source_en ce_high missing iref supply_watchdog 0 phase_watchdog

* next-stage loads
cy_sink sink_on 0 60f
cyb_sink sink_onb 0 60f
cy_source source_on 0 60f
cyb_source source_onb 0 60f
cy_ce_high ce_high_on 0 60f
cyb_ce_high ce_high_onb 0 60f
cy_we_low we_low_on 0 60f
cyb_we_low we_low_onb 0 60f
xrest_load 0 short_rest 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 ; rest gate of the other short shifter
cwire_rest rest 0 60f
cwire_short_rest short_rest 0 40f
xmissing_load 0 missing 0 0 sg13_hv_nmos w=20u l=0.45u ng=4 ; rest gates of the ten other shifters
cwire_missing missing 0 100f

* distance from the rest state: drives off, short on
brest distance 0 v=max(max(v(sink_on), v(ce_high_on)), v(we_low_onb))

.options method=gear reltol=1e-4
.control
save v(distance) v(rest) v(sink_en) v(supply) v(logic) v(xwatchdog.timer) i(vmeter)
tran 10n 260u 0 10n
let vdd_level = vecmax(v(supply))
let half = vdd_level/2
let rest_limit = 0.1*vdd_level
let logic_half = vecmax(v(logic))/2
meas tran idle_current avg i(vmeter) from=2u to=4.5u
meas tran rest_in_pulse max v(rest) from=2u to=49u
meas tran phase_start when v(sink_en)=logic_half rise=2
meas tran rested_at when v(distance)=rest_limit fall=1 td=50u
meas tran released_at when v(rest)=half fall=1 td=250u
let held_from = rested_at + 2u
meas tran rest_held max v(distance) from=$&held_from to=249u
meas tran idle_after avg i(vmeter) from=255u to=260u
let timeout_us = (rested_at - phase_start)*1e6
let release_us = (released_at - 250u)*1e6
let idle_na = abs(idle_current)*1e9
let idle_after_na = abs(idle_after)*1e9
let rest_in_pulse_v = rest_in_pulse
let rest_held_v = rest_held
echo "timeout_us = $&timeout_us"
echo "release_us = $&release_us"
echo "rest_in_pulse_v = $&rest_in_pulse_v"
echo "rest_held_v = $&rest_held_v"
echo "idle_na = $&idle_na"
echo "idle_after_na = $&idle_after_na"
.endc
.end
