level shifter block bench

* supplies
* vdd ramps with vddl held at 0, vddl arrives at 20 us and is removed at 45 us
vsupply supply_source 0 pwl(0 0 10u {vdd})
rsupply supply_source supply 10
vlogic logic_source 0 pwl(0 0 20u 0 22u {vddl} 45u {vddl} 46u 0)
rlogic logic_source logic 10

* inputs from vddl logic
vstep step 0 pulse(1 0 25u 3n 3n 5u 10u)
bin_true input_true_source 0 v=v(logic)*v(step)
bin_false input_false_source 0 v=v(logic)*(1-v(step))
rin_true input_true_source a_true 500
rin_false input_false_source a_false 500

* shifters, each on its own supply meter
vmeter_low supply supply_low 0
vmeter_low_inv supply supply_low_inv 0
vmeter_high supply supply_high 0
vmeter_high_inv supply supply_high_inv 0
vlmeter_low logic logic_low 0
vlmeter_low_inv logic logic_low_inv 0
vlmeter_high logic logic_high 0
vlmeter_high_inv logic logic_high_inv 0
vmeter_detector supply supply_detector 0
vlmeter_detector logic logic_detector 0
* one vddl detector drives missing, as in the macro
xdetector missing logic_detector supply_detector 0 vddl_detector
xlow a_true y_low yb_low missing logic_low supply_low 0 level_shifter
xlow_inv a_false y_low_inv yb_low_inv missing logic_low_inv supply_low_inv 0 level_shifter
xhigh a_true y_high yb_high missing logic_high supply_high 0 level_shifter_high
xhigh_inv a_false y_high_inv yb_high_inv missing logic_high_inv supply_high_inv 0 level_shifter_high

* next-stage loads
cy_low y_low 0 50f
cyb_low yb_low 0 50f
cy_low_inv y_low_inv 0 50f
cyb_low_inv yb_low_inv 0 50f
cy_high y_high 0 50f
cyb_high yb_high 0 50f
cy_high_inv y_high_inv 0 50f
cyb_high_inv yb_high_inv 0 50f
xrest_load 0 missing 0 0 sg13_hv_nmos w=22u l=0.45u ng=4 ; rest gates of the other eleven shifters
cwire_missing missing 0 100f

* distance from the rest state
* low cells rest at y = 0 and yb = vdd, high cells at y = vdd and yb = 0
brest rest 0 v=max(max(max(v(y_low), v(supply)-v(yb_low)), max(v(y_low_inv), v(supply)-v(yb_low_inv))),
+ max(max(v(supply)-v(y_high), v(yb_high)), max(v(supply)-v(y_high_inv), v(yb_high_inv))))

.options method=gear reltol=1e-4
.control
save v(a_true) v(logic) v(supply) v(rest) v(y_low) v(yb_low) v(y_high) v(yb_high) v(y_low_inv) v(y_high_inv)
+ i(vmeter_low) i(vmeter_low_inv) i(vmeter_high) i(vmeter_high_inv)
+ i(vlmeter_low) i(vlmeter_low_inv) i(vlmeter_high) i(vlmeter_high_inv) i(vmeter_detector) i(vlmeter_detector)
tran 2n 55u 0 5n
let vdd_level = vecmax(v(supply))
let vddl_half = vecmax(v(logic))/2
let vdd_half = vdd_level/2

* switching delay, input fall at 25 us and rise at 30 us
meas tran fall_y trig v(a_true) val=vddl_half fall=1 td=24u targ v(y_low) val=vdd_half fall=1 td=24u
meas tran fall_yb trig v(a_true) val=vddl_half fall=1 td=24u targ v(yb_low) val=vdd_half rise=1 td=24u
meas tran rise_y trig v(a_true) val=vddl_half rise=1 td=29u targ v(y_low) val=vdd_half rise=1 td=29u
meas tran rise_yb trig v(a_true) val=vddl_half rise=1 td=29u targ v(yb_low) val=vdd_half fall=1 td=29u
meas tran fall_y_high trig v(a_true) val=vddl_half fall=1 td=24u targ v(y_high) val=vdd_half fall=1 td=24u
meas tran fall_yb_high trig v(a_true) val=vddl_half fall=1 td=24u targ v(yb_high) val=vdd_half rise=1 td=24u
meas tran rise_y_high trig v(a_true) val=vddl_half rise=1 td=29u targ v(y_high) val=vdd_half rise=1 td=29u
meas tran rise_yb_high trig v(a_true) val=vddl_half rise=1 td=29u targ v(yb_high) val=vdd_half fall=1 td=29u
let delays = vector(8)
let delays[0] = fall_y
let delays[1] = fall_yb
let delays[2] = rise_y
let delays[3] = rise_yb
let delays[4] = fall_y_high
let delays[5] = fall_yb_high
let delays[6] = rise_y_high
let delays[7] = rise_yb_high
let delay_ns = vecmax(delays)*1e9

* static current from vdd and vddl, input low then high
let supply_current = i(vmeter_low) + i(vlmeter_low)
let supply_current_inv = i(vmeter_low_inv) + i(vlmeter_low_inv)
let supply_current_high = i(vmeter_high) + i(vlmeter_high)
let supply_current_high_inv = i(vmeter_high_inv) + i(vlmeter_high_inv)
meas tran static_a avg supply_current from=27u to=29u
meas tran static_b avg supply_current from=32u to=34u
meas tran static_c avg supply_current_inv from=27u to=29u
meas tran static_d avg supply_current_inv from=32u to=34u
meas tran static_e avg supply_current_high from=27u to=29u
meas tran static_f avg supply_current_high from=32u to=34u
meas tran static_g avg supply_current_high_inv from=27u to=29u
meas tran static_h avg supply_current_high_inv from=32u to=34u
let statics = vector(8)
let statics[0] = static_a
let statics[1] = static_b
let statics[2] = static_c
let statics[3] = static_d
let statics[4] = static_e
let statics[5] = static_f
let statics[6] = static_g
let statics[7] = static_h
let static_na = vecmax(abs(statics))*1e9
let detector_current = i(vmeter_detector) + i(vlmeter_detector)
meas tran static_detector avg detector_current from=27u to=29u
let static_total_na = (abs(static_a) + abs(static_c) + abs(static_e) + abs(static_g) + abs(static_detector))*1e9

* rest state while vddl is absent
* judged once vdd passes 1 V, below which no device downstream conducts
meas tran vdd_valid when v(supply)=1.0 rise=1
meas tran rest_ramp max v(rest) from=$&vdd_valid to=20u
meas tran rest_removed max v(rest) from=48u to=55u
let rest_limit = 0.1*vdd_level
meas tran removal trig v(logic) val=0.3 fall=1 targ v(rest) val=rest_limit fall=1 td=44u
let removal_ns = removal*1e9

echo "delay_ns = $&delay_ns"
echo "static_na = $&static_na"
echo "static_total_na = $&static_total_na"
echo "rest_ramp_v = $&rest_ramp"
echo "rest_removed_v = $&rest_removed"
echo "removal_ns = $&removal_ns"
.endc
.end
