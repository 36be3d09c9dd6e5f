.subckt core we ce iin vpump vmid ce_gate source_gate source_gateb
+ sink_on sink_onb source_on source_onb ce_high_on ce_high_onb ce_low_on ce_low_onb we_low_on we_low_onb
+ pump_on t0 t1 t2 t3 t0b t1b t2b t3b vdd vss
xbridge we ce sink src ce_gate sink_on sink_onb source_on source_onb ce_high_on ce_high_onb
+ ce_low_on ce_low_onb we_low_on we_low_onb vpump highest vmid vmid_follow vdd_follow vdd vss hbridge
xsink iin sink copy t0 t1 t2 t3 t0b t1b t2b t3b sink_on sink_onb pump_on vdd vss sink_mirror
xsource copy src source_gate source_gateb vpump vmid vdd vss source_mirror
xmidrail vpump we ce highest vmid vmid_follow vdd_follow vdd vss midrail

.ends core
