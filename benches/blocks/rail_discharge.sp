rail discharge block bench

* supply up in 1 us, lost in 1 us at 30 us through its own 1 ohm
vsupply supply_source 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 0)
rsupply supply_source supply 1
cdecouple supply 0 100p
vmeter_supply supply supply_cell 0

* rail from a pump model behind a diode, so it stops feeding the rail when the supply goes
* off near vdd - 0.5 V until 10 us, up to within 20 mV of 2 x vdd in 3 us (an unloaded pump, the closest
* vmid comes to vdd), and stopped at 30 us with the supply
vpump pump_source 0 pwl(0 0 1u {vdd+0.15} 10u {vdd+0.15} 13u {2*vdd+0.45} 30u {2*vdd+0.45} 31u 0)
rpump pump_source pump_feed 1k
dpump pump_feed rail feed_diode
.model feed_diode d(is=1e-14 n=1)
crail rail 0 165p
vmeter_rail rail rail_cell 0

* a forced electrode pulls the rail towards 4 V from 20 us to 24 us
vforce force_source 0 pwl(0 10 20u 10 20.01u 3.4 24u 3.4 24.01u 10)
rforce force_node force_source 200
dforce rail force_node feed_diode

* the mid-rail of the macro, electrodes at rest
xmidrail rail electrode electrode highest vmid vmid_follow vdd_follow supply 0 midrail
relectrode electrode 0 1k

xdischarge rail_cell vmid supply_cell 0 rail_discharge

* largest voltage over every node pair of the discharge devices
bstress stress 0 v=max(max(max(max(abs(v(xdischarge.lift)), abs(v(xdischarge.reference))),
+ max(abs(v(xdischarge.sense)), max(abs(v(rail)-v(supply)), abs(v(rail)-v(xdischarge.pull))))),
+ max(max(abs(v(rail)-v(xdischarge.tail)), abs(v(supply)-v(xdischarge.pull))),
+ max(abs(v(supply)-v(xdischarge.sense_top)), max(abs(v(supply)-v(xdischarge.tail)),
+ abs(v(vmid)-v(xdischarge.reference_top)))))), max(max(max(abs(v(vmid)-v(xdischarge.tail)),
+ abs(v(xdischarge.lift)-v(xdischarge.pull))), max(abs(v(xdischarge.lift)-v(xdischarge.sense)),
+ max(abs(v(xdischarge.lift)-v(xdischarge.tail)), abs(v(xdischarge.pull)-v(xdischarge.tail))))),
+ max(max(abs(v(xdischarge.reference)-v(xdischarge.reference_top)),
+ max(abs(v(xdischarge.reference)-v(xdischarge.sense)), abs(v(xdischarge.reference)-v(xdischarge.sense_top)))),
+ max(abs(v(xdischarge.reference_top)-v(xdischarge.tail)), max(abs(v(xdischarge.sense)-v(xdischarge.sense_top)),
+ abs(v(xdischarge.sense_top)-v(xdischarge.tail)))))))

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rail) v(supply) v(vmid) v(stress) i(vmeter_rail) i(vmeter_supply)
tran 2n 42u 0 5n
let gap = v(rail) - v(supply)
let dump = -i(vmeter_supply)

* idle with the pump off, in either direction at either pin
meas tran idle_supply avg i(vmeter_supply) from=6u to=10u
meas tran idle_rail avg i(vmeter_rail) from=6u to=10u
let idle_ua = (abs(idle_supply) + abs(idle_rail))*1e6

* dump current through start, running and the forced electrode
meas tran dump_start max dump from=10u to=13.5u
meas tran dump_running max dump from=13.5u to=30u
let dump_normal_ua = max(dump_start, dump_running)*1e6
meas tran dump_settled avg dump from=16u to=20u
let dump_running_ua = dump_settled*1e6
meas tran rail_running avg v(rail) from=16u to=20u
meas tran rail_forced min v(rail) from=20u to=24u

* loss of the supply
meas tran gap_max max gap from=30u to=42u
meas tran dump_peak max dump from=30u to=42u
let dump_peak_ma = dump_peak*1e3
meas tran gap_end find gap at=42u
meas tran down when gap=1 fall=last from=30u
let down_us = (down - 30u)*1e6
meas tran stress_normal max v(stress) from=0 to=30u
meas tran stress_loss max v(stress) from=30u to=42u

echo "idle_ua = $&idle_ua"
echo "dump_normal_ua = $&dump_normal_ua"
echo "dump_running_ua = $&dump_running_ua"
echo "rail_running_v = $&rail_running"
echo "rail_forced_v = $&rail_forced"
echo "gap_max_v = $&gap_max"
echo "dump_peak_ma = $&dump_peak_ma"
echo "gap_end_v = $&gap_end"
echo "down_us = $&down_us"
echo "stress_normal_v = $&stress_normal"
echo "stress_loss_v = $&stress_loss"
.endc
.end
