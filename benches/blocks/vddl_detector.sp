vddl detector trip and release
* the logic supply falls slowly from its highest level to 0.6 V and rises back, with every input held high;
* missing must release below the lowest logic supply of 1.08 V

* supplies
vsupply supply_source 0 {vdd}
rsupply supply_source supply 10
vlogic logic_source 0 pwl(0 1.32 10u 1.32 110u 0.6 130u 0.6 230u 1.32 240u 1.32)
rlogic logic_source logic 10
cdecouple_logic logic 0 20p

* enables from a register on the logic supply, held high
rin logic a 500

* one detector and the two kinds of shifter
xdetector missing logic supply 0 vddl_detector
xlow a y_low yb_low missing logic supply 0 level_shifter
xhigh a y_high yb_high missing logic supply 0 level_shifter_high

* next-stage loads
cy_low y_low 0 50f
cyb_low yb_low 0 50f
cy_high y_high 0 50f
cyb_high yb_high 0 50f
xrest_load 0 missing 0 0 sg13_hv_nmos w=22u l=0.45u ng=4 ; rest gates of the other shifters
cwire_missing missing 0 100f

.options method=gear reltol=1e-4
.control
save v(logic) v(supply) v(missing)
tran 10n 240u 0 50n
let half = 0.5*vecmax(v(supply))
meas tran asserted_at when v(missing)=half rise=1 td=10u
meas tran released_at when v(missing)=half fall=1 td=130u
meas tran assert_v find v(logic) at=asserted_at
meas tran release_v find v(logic) at=released_at
let hysteresis_mv = (release_v - assert_v)*1e3
echo "assert_v = $&assert_v"
echo "release_v = $&release_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
