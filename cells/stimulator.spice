.subckt stimulator vdd vss vddl iref clk pump_en sink_en source_en ce_high ce_low we_low
+ code3 code2 code1 code0 trim3 trim2 trim1 trim0 vpump we ce

* input level shifters and their rest while vddl is missing
xdetector vddl_missing vddl vdd vss vddl_detector
xshift_clock clk clock clockb vddl_missing vddl vdd vss level_shifter
xshift_pump pump_en pump_on pump_onb vddl_missing vddl vdd vss level_shifter
xshift_sink sink_en sink_on sink_onb enable_rest vddl vdd vss level_shifter
xshift_source source_en source_on source_onb enable_rest vddl vdd vss level_shifter
xshift_ce_high ce_high ce_high_on ce_high_onb enable_rest vddl vdd vss level_shifter
xshift_ce_low ce_low ce_low_on ce_low_onb short_rest vddl vdd vss level_shifter_high
xshift_we_low we_low we_low_on we_low_onb short_rest vddl vdd vss level_shifter_high
xshift_code0 code0 c0 c0b vddl_missing vddl vdd vss level_shifter
xshift_code1 code1 c1 c1b vddl_missing vddl vdd vss level_shifter
xshift_code2 code2 c2 c2b vddl_missing vddl vdd vss level_shifter
xshift_code3 code3 c3 c3b vddl_missing vddl vdd vss level_shifter
xshift_trim0 trim0 t0 t0b vddl_missing vddl vdd vss level_shifter
xshift_trim1 trim1 t1 t1b vddl_missing vddl vdd vss level_shifter
xshift_trim2 trim2 t2 t2b vddl_missing vddl vdd vss level_shifter
xshift_trim3 trim3 t3 t3b vddl_missing vddl vdd vss level_shifter

* the drive enables also rest while a drive request outlasts any phase
xwatchdog enable_rest short_rest sink_en source_en ce_high vddl_missing iref vdd vss phase_watchdog

* rail
xpump clock pump_on pump_out pump_supply vss pump
rpump_supply vdd pump_supply 0.5
rrail pump_out vpump 0.5
xdischarge vpump vmid vdd vss rail_discharge

* amplitude
xdac iref c0 c1 c2 c3 c0b c1b c2b c3b dac_out vdd vss dac

* high-side drivers
xdrive_ce ce_high_on ce_high_onb ce_gate ce_gateb vpump vmid vdd vss high_side_driver
xdrive_source source_on source_onb source_gate source_gateb vpump vmid vdd vss high_side_driver

* drawn core
xcore we ce dac_out vpump vmid ce_gate source_gate source_gateb
+ sink_on sink_onb source_on source_onb ce_high_on ce_high_onb ce_low_on ce_low_onb we_low_on we_low_onb
+ pump_on t0 t1 t2 t3 t0b t1b t2b t3b vdd vss core

* estimated wire loads
cwire_clock clock vss 40f
cwire_vddl_missing vddl_missing vss 100f
cwire_enable_rest enable_rest vss 60f
cwire_short_rest short_rest vss 40f
cwire_pump_on pump_on vss 30f
cwire_sink sink_on vss 60f
cwire_sinkb sink_onb vss 60f
cwire_source source_on vss 60f
cwire_sourceb source_onb vss 60f
cwire_ce_high ce_high_on vss 60f
cwire_ce_highb ce_high_onb vss 60f
cwire_ce_low ce_low_on vss 60f
cwire_ce_lowb ce_low_onb vss 60f
cwire_we_low we_low_on vss 60f
cwire_we_lowb we_low_onb vss 60f
cwire_dac dac_out vss 80f
cwire_c0 c0 vss 30f
cwire_c1 c1 vss 30f
cwire_c2 c2 vss 30f
cwire_c3 c3 vss 30f
cwire_c0b c0b vss 30f
cwire_c1b c1b vss 30f
cwire_c2b c2b vss 30f
cwire_c3b c3b vss 30f
cwire_t0 t0 vss 60f
cwire_t1 t1 vss 60f
cwire_t2 t2 vss 60f
cwire_t3 t3 vss 60f
cwire_t0b t0b vss 60f
cwire_t1b t1b vss 60f
cwire_t2b t2b vss 60f
cwire_t3b t3b vss 60f
cwire_ce_gate ce_gate vss 80f
cwire_source_gate source_gate vss 60f
cwire_source_gateb source_gateb vss 60f
cwire_vmid vmid vss 100f
cwire_vpump vpump vss 300f
cwire_we we vss 150f
cwire_ce ce vss 150f

* flying capacitor bottom plates over substrate (metal5 area and fringe of 316 um squares), reached by
* name because the pump has no pins for them
cwire_bottom_a xpump.bottom_a vss 0.75p
cwire_bottom_b xpump.bottom_b vss 0.75p

* local wiring inside the rail discharge and the phase watchdog, about 40 um of metal1 a node
* these nodes sit between off devices while their blocks idle, and without any capacitance the first Newton
* iterate of a supply edge could throw them volts past a rail
cwire_discharge_tail xdischarge.tail vss 5f
cwire_discharge_sense_top xdischarge.sense_top vss 5f
cwire_discharge_reference_top xdischarge.reference_top vss 5f
cwire_discharge_sense xdischarge.sense vss 5f
cwire_discharge_reference xdischarge.reference vss 5f
cwire_discharge_lift xdischarge.lift vss 5f
cwire_discharge_pull xdischarge.pull vss 5f
cwire_watchdog_quiet xwatchdog.quiet vss 5f
cwire_watchdog_held xwatchdog.held vss 5f
cwire_watchdog_idle xwatchdog.idle vss 5f
cwire_watchdog_copy_drain xwatchdog.copy_drain vss 5f
cwire_watchdog_copy_source xwatchdog.copy_source vss 5f
cwire_watchdog_copy_top xwatchdog.copy_top vss 5f
cwire_watchdog_late xwatchdog.late vss 5f
cwire_watchdog_expired xwatchdog.expired vss 5f
cwire_watchdog_restb_link xwatchdog.restb_link vss 5f
cwire_watchdog_restb xwatchdog.restb vss 5f
cwire_watchdog_shortb_link xwatchdog.shortb_link vss 5f
cwire_watchdog_shortb xwatchdog.shortb vss 5f
.ends stimulator
