pump block bench


* supplies
vsupply supply_source 0 pwl(0 0 1u {vdd})
rsupply supply_source supply 1
cdecouple supply 0 100p
vmeter supply supply_pump 0
vlogic logic_source 0 pwl(0 0 2u 0 2.5u {vddl})
rlogic logic_source logic 1

* controls from vddl logic through the level shifters of the macro
* en rises at 50 us, after the flying caps have precharged, and falls at 75 us
* the clock runs from 3 us
venable enable_source 0 pwl(0 0 50u 0 50.003u {vddl} 75u {vddl} 75.003u 0)
renable enable_source enable_in 1k
vclock clock_source 0 pulse(0 {vddl} 3u 3n 3n 97n 200n)
rclock clock_source clock_in 100
xshift_clock clock_in clk clkb missing logic supply 0 level_shifter
xshift_enable enable_in en enb missing logic supply 0 level_shifter
xdetector missing logic supply 0 vddl_detector

xpump clk en vpump supply_pump 0 pump

* estimated wire loads, mostly the bottom plates of the flying caps over substrate
cbottom_a xpump.bottom_a 0 0.75p
cbottom_b xpump.bottom_b 0 0.75p
cwire vpump 0 0.5p
cwire_clock clk 0 40f
cwire_enable en 0 30f
xcopy_load 0 en 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 ; copy branch switch of the sink mirror
xkeep_load supply en supply supply sg13_hv_pmos w=1u l=1u

* rail load
* 196 uA while enabled, 16 uA of divider and bias load while disabled
iload vpump 0 pwl(0 16u 50u 16u 50.01u 196u 75u 196u 75.01u 16u)

* forced collapse towards vdd through 1 kohm from 65 us to 67 us
vforce force 0 pwl(0 0 65u 0 65.01u 1 67u 1 67.01u 0)
bforce vpump supply i=v(force)*(v(vpump)-v(supply))/1k

* largest device voltage over the node pairs of every pump device
* the gate devices and the bias sit between vss and vdd, so vdd stands for them
bstress stress 0 v=max(max(max(max(abs(v(xpump.top_a)-v(supply)), max(abs(v(xpump.top_b)-v(supply)),
+ abs(v(xpump.top_a)-v(xpump.top_b)))), max(abs(v(xpump.top_a)-v(xpump.rail)),
+ max(abs(v(xpump.top_b)-v(xpump.rail)), abs(v(xpump.rail)-v(supply))))),
+ max(max(abs(v(xpump.rail)-v(xpump.limit_source)), max(abs(v(xpump.rail)-v(xpump.limit_gate)),
+ abs(v(xpump.limit_gate)-v(xpump.limit_source)))), max(abs(v(xpump.limit_source)-v(vpump)),
+ max(abs(v(xpump.limit_low)-v(xpump.limit_source)), abs(v(xpump.limit_low)-v(vpump)))))),
+ max(max(max(abs(v(xpump.limit_gate)-v(xpump.limit_low)), max(abs(v(xpump.rail)-v(xpump.limit_low)),
+ abs(v(xpump.limit_low)-v(supply)))), max(abs(v(xpump.limit_low)-v(xpump.limit_mid)),
+ max(abs(v(xpump.limit_mid)-v(supply)), abs(v(vpump)-v(supply))))),
+ max(max(abs(v(xpump.bottom_a)-v(supply)), max(abs(v(xpump.bottom_a)),
+ abs(v(xpump.bottom_b)-v(supply)))), max(max(abs(v(xpump.bottom_b)),
+ abs(v(xpump.bottom_a)-v(xpump.phase_a))), max(abs(v(xpump.bottom_b)-v(xpump.phase_b)),
+ abs(v(supply)))))))

* largest voltage of a shifter output to either rail
bshift shift 0 v=max(max(max(abs(v(clk)-v(supply)), abs(v(clk))), max(abs(v(clkb)-v(supply)), abs(v(clkb)))),
+ max(max(abs(v(en)-v(supply)), abs(v(en))), max(abs(v(enb)-v(supply)), abs(v(enb)))))

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vpump) v(supply) v(en) v(stress) v(shift) v(force) i(vmeter) @n.xpump.xlimit_cascode.nsg13_hv_pmos[ids]
+ v(xpump.bottom_a) v(xpump.top_a)
tran 1n 80u 0 5n
let vdd_level = vecmax(v(supply))
let target = 1.8*vdd_level

* rail while disabled
meas tran vpump_off avg v(vpump) from=45u to=50u
let vpump_off_drop = vdd_level - vpump_off

* rise from enable to 90% of twice vdd
let enable_half = vdd_level/2
meas tran rise trig v(en) val=enable_half rise=1 targ v(vpump) val=target rise=1
let rise_us = rise*1e6

* steady state over 25 clock periods
meas tran vpump_mean avg v(vpump) from=60u to=65u
meas tran vpump_max max v(vpump) from=60u to=65u
meas tran vpump_min min v(vpump) from=60u to=65u
let ripple_mv = (vpump_max - vpump_min)*1e3
let supply_power = v(supply)*i(vmeter)
meas tran power_in avg supply_power from=60u to=65u
let load_current = 196e-6
let efficiency_pct = 100*vpump_mean*load_current/power_in
meas tran supply_peak max i(vmeter) from=60u to=65u
let supply_peak_ma = supply_peak*1e3

* fastest plate edges in steady state
let bottom_slew = abs(deriv(v(xpump.bottom_a)))*1e-9
let top_slew = abs(deriv(v(xpump.top_a)))*1e-9
meas tran bottom_slew_max max bottom_slew from=60u to=65u
meas tran top_slew_max max top_slew from=60u to=65u

* collapse and recovery
meas tran vpump_collapsed min v(vpump) from=65u to=67.1u
meas tran recovery trig v(force) val=0.5 fall=1 targ v(vpump) val=target rise=1 td=67u
let recovery_us = recovery*1e6

* transfer limit, the mean current into vpump while it is held down
let transfer_current = abs(@n.xpump.xlimit_cascode.nsg13_hv_pmos[ids])
meas tran limit_mean avg transfer_current from=65.2u to=67u
let limit_ua = limit_mean*1e6
let charge_pc = limit_mean*100e-9*1e12

* largest device voltage by state
meas tran stress_enable max v(stress) from=50u to=55u
meas tran stress_steady max v(stress) from=55u to=65u
meas tran stress_collapse max v(stress) from=65u to=75u
meas tran stress_disable max v(stress) from=75u to=80u
meas tran shift_max max v(shift) from=3u to=80u

echo "vpump_off_v = $&vpump_off"
echo "vpump_off_drop_v = $&vpump_off_drop"
echo "rise_us = $&rise_us"
echo "vpump_v = $&vpump_mean"
echo "ripple_mv = $&ripple_mv"
echo "efficiency_pct = $&efficiency_pct"
echo "supply_peak_ma = $&supply_peak_ma"
echo "bottom_slew_v_per_ns = $&bottom_slew_max"
echo "top_slew_v_per_ns = $&top_slew_max"
echo "vpump_collapsed_v = $&vpump_collapsed"
echo "recovery_us = $&recovery_us"
echo "limit_ua = $&limit_ua"
echo "charge_pc = $&charge_pc"
echo "stress_enable_v = $&stress_enable"
echo "stress_steady_v = $&stress_steady"
echo "stress_collapse_v = $&stress_collapse"
echo "stress_disable_v = $&stress_disable"
echo "shifter_output_v = $&shift_max"
.endc
.end
