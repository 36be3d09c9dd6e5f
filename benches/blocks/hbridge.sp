hbridge block bench, one pulse and one electrode sweep at typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/midrail.spice
.include ../../cells/high_side_driver.spice
.include ../../cells/hbridge.spice
.include ../../cells/sink_mirror.spice
.include ../../cells/source_mirror.spice

.param supply=3.3 edge=3n force_we=0 force_ce=0 sweep=0
.param release=3u cathodic=3.1u gap=23.1u anodic=28.1u open=48.1u short=48.2u
.temp 27

* supply ramp, then the rail held near vdd with the pump off until its enable at 1 us
Vsupply vdd 0 PWL(0 0 200n {supply})
Vrail rail_source 0 PWL(0 0 200n {supply-0.7} 1u {supply-0.7} 2u {2*supply})
Rrail rail_source vpump 1k
Crail vpump 0 150p

* level shifter outputs, both polarities
Vshort_t short_t 0 PWL(0 1 {release} 1 {release+edge} 0 {short} 0 {short+edge} 1)
Vcelow_t celow_t 0 PWL(0 1 {release} 1 {release+edge} 0 {anodic} 0 {anodic+edge} 1 {open} 1 {open+edge} 0 {short} 0 {short+edge} 1)
Vcath_t cath_t 0 PWL(0 0 {cathodic} 0 {cathodic+edge} 1 {gap} 1 {gap+edge} 0)
Vanod_t anod_t 0 PWL(0 0 {anodic} 0 {anodic+edge} 1 {open} 1 {open+edge} 0)
Vpump_t pump_t 0 PWL(0 0 1u 0 {1u+edge} 1 {short} 1 {short+edge} 0)
Bwe_low we_low_drive 0 V={v(vdd)*v(short_t)}
Bwe_lowb we_lowb_drive 0 V={v(vdd)*(1-v(short_t))}
Bce_low ce_low_drive 0 V={v(vdd)*v(celow_t)}
Bce_lowb ce_lowb_drive 0 V={v(vdd)*(1-v(celow_t))}
Bsink_en sink_en_drive 0 V={v(vdd)*v(cath_t)}
Bsink_enb sink_enb_drive 0 V={v(vdd)*(1-v(cath_t))}
Bce_high ce_high_drive 0 V={v(vdd)*v(cath_t)}
Bce_highb ce_highb_drive 0 V={v(vdd)*(1-v(cath_t))}
Bsource_en source_en_drive 0 V={v(vdd)*v(anod_t)}
Bsource_enb source_enb_drive 0 V={v(vdd)*(1-v(anod_t))}
Bpump_en pump_en_drive 0 V={v(vdd)*v(pump_t)}
Rwe_low we_low_drive we_low 500
Rwe_lowb we_lowb_drive we_lowb 500
Rce_low ce_low_drive ce_low 500
Rce_lowb ce_lowb_drive ce_lowb 500
Rsink_en sink_en_drive sink_en 500
Rsink_enb sink_enb_drive sink_enb 500
Rce_high ce_high_drive ce_high 500
Rce_highb ce_highb_drive ce_highb 500
Rsource_en source_en_drive source_en 500
Rsource_enb source_enb_drive source_enb 500
Rpump_en pump_en_drive pump_en 500

* trim code 0, so the sign bit's bank of 8 is on
Rtrim0 t0 0 1k
Rtrim1 t1 0 1k
Rtrim2 t2 0 1k
Rtrim3 t3 0 1k
Rtrim0b vdd t0b 1k
Rtrim1b vdd t1b 1k
Rtrim2b vdd t2b 1k
Rtrim3b vdd t3b 1k

* dac at full scale
Idac vdd iin PWL(0 0 200n 30u)
Cdac iin 0 80f

* cells under test
Xmidrail vpump we ce hr vmid vmidf vddf vdd 0 midrail
Xdriver_ce ce_high ce_highb ce_hs ce_hs_b vpump vmid vdd 0 high_side_driver
Xdriver_source source_en source_enb hs hsb vpump vmid vdd 0 high_side_driver
Xbridge we ce sink src ce_hs sink_en sink_enb source_en source_enb ce_high ce_highb ce_low ce_lowb we_low we_lowb vpump hr vmid vmidf vddf vdd 0 hbridge
Xsink iin sink copy t0 t1 t2 t3 t0b t1b t2b t3b sink_en sink_enb pump_en vdd 0 sink_mirror
Xsource copy src hs hsb vpump vmid vdd 0 source_mirror

* estimated wire loads
Cwire_sink sink 0 60f
Cwire_src src 0 60f
Cwire_copy copy 0 60f
Cwire_hr hr 0 60f
Cwire_vmidf vmidf 0 40f
Cwire_vddf vddf 0 40f
Cwire_vmid vmid 0 100f
Cwire_vpump vpump 0 300f
Cwire_we we 0 150f
Cwire_ce ce 0 150f
Cwire_ce_hs ce_hs 0 80f
Cwire_ce_hs_b ce_hs_b 0 50f
Cwire_hs hs 0 60f
Cwire_hsb hsb 0 60f

* electrode load
* with sweep=1 a source in series ramps the pair voltage through the compliance limit in each phase
Rsolution ce interface 4k
Vramp interface layer PWL(0 0 5u 0 20u {2*supply*sweep} 22u 0 30u 0 45u {-2*supply*sweep} 47u 0)
Cdouble_layer layer we 500n
Rfaradaic layer we 10Meg

* forced electrode, 0 to 2 x vdd with 100 ns edges through 1 kohm, two periods in each state
* set force_we or force_ce to 1 for the stress run, together with supply=3.6 and the fast or slow libraries.
* the sweep pass always runs unforced
Vsquare square 0 PULSE(0 {2*supply} 0 100n 100n 400n 1u)
Vforce_window force_window 0 PWL(0 0 10u 0 10.1u 1 12u 1 12.1u 0 24.5u 0 24.6u 1 26.5u 1 26.6u 0
+ 38u 0 38.1u 1 40u 1 40.1u 0 49.5u 0 49.6u 1 51.5u 1 51.6u 0)
Bforce_we we 0 I={force_we*(1-sweep)*v(force_window)*(v(we)-v(square))/1k}
Bforce_ce ce 0 I={force_ce*(1-sweep)*v(force_window)*(v(ce)-v(square))/1k}

* device voltage monitors, the largest of vgs, vgd, vds and, for pmos, diffusion to well
Bstress_midrail_copy_we stress_midrail_copy_we 0 V={max(max(abs(v(vmid)-v(xmidrail.copy_we)),abs(v(vmid)-v(we))),abs(v(we)-v(xmidrail.copy_we)))}
Bstress_midrail_keep_we stress_midrail_keep_we 0 V={max(max(abs(v(we)-v(xmidrail.copy_we)),abs(v(we)-v(vmid))),abs(v(vmid)-v(xmidrail.copy_we)))}
Bstress_midrail_copy_ce stress_midrail_copy_ce 0 V={max(max(abs(v(vmid)-v(xmidrail.copy_ce)),abs(v(vmid)-v(ce))),abs(v(ce)-v(xmidrail.copy_ce)))}
Bstress_midrail_keep_ce stress_midrail_keep_ce 0 V={max(max(abs(v(ce)-v(xmidrail.copy_ce)),abs(v(ce)-v(vmid))),abs(v(vmid)-v(xmidrail.copy_ce)))}
Bstress_midrail_sel_we stress_midrail_sel_we 0 V={max(max(abs(v(vpump)-v(xmidrail.copy_we)),abs(v(vpump)-v(hr))),abs(v(hr)-v(xmidrail.copy_we)))}
Bstress_midrail_sel_ce stress_midrail_sel_ce 0 V={max(max(abs(v(vpump)-v(xmidrail.copy_ce)),abs(v(vpump)-v(hr))),abs(v(hr)-v(xmidrail.copy_ce)))}
Bstress_midrail_sel_pump stress_midrail_sel_pump 0 V={max(max(abs(v(vmid)-v(vpump)),abs(v(vmid)-v(hr))),abs(v(hr)-v(vpump)))}
Bstress_midrail_diode_upper stress_midrail_diode_upper 0 V={abs(v(vmid)-v(xmidrail.upper))}
Bstress_midrail_diode_lower stress_midrail_diode_lower 0 V={abs(v(vmidf)-v(vmid))}
Bstress_midrail_diode_vddf stress_midrail_diode_vddf 0 V={abs(v(vddf)-v(vdd))}
Bstress_driver_ce_latch_on_p stress_driver_ce_latch_on_p 0 V={max(max(abs(v(xdriver_ce.latch_off)-v(vpump)),abs(v(xdriver_ce.latch_off)-v(ce_hs_b))),abs(v(ce_hs_b)-v(vpump)))}
Bstress_driver_ce_latch_on_n stress_driver_ce_latch_on_n 0 V={max(max(abs(v(xdriver_ce.latch_off)-v(vmid)),abs(v(xdriver_ce.latch_off)-v(ce_hs_b))),abs(v(ce_hs_b)-v(vmid)))}
Bstress_driver_ce_latch_off_p stress_driver_ce_latch_off_p 0 V={max(max(abs(v(ce_hs_b)-v(vpump)),abs(v(ce_hs_b)-v(xdriver_ce.latch_off))),abs(v(xdriver_ce.latch_off)-v(vpump)))}
Bstress_driver_ce_latch_off_n stress_driver_ce_latch_off_n 0 V={max(max(abs(v(ce_hs_b)-v(vmid)),abs(v(ce_hs_b)-v(xdriver_ce.latch_off))),abs(v(xdriver_ce.latch_off)-v(vmid)))}
Bstress_driver_ce_off_pull stress_driver_ce_off_pull 0 V={max(max(abs(v(ce_hs_b)-v(vpump)),abs(v(ce_hs_b)-v(ce_hs))),abs(v(ce_hs)-v(vpump)))}
Bstress_driver_ce_on_pull stress_driver_ce_on_pull 0 V={max(max(abs(v(ce_hs_b)-v(vmid)),abs(v(ce_hs_b)-v(ce_hs))),abs(v(ce_hs)-v(vmid)))}
Bstress_driver_ce_hold stress_driver_ce_hold 0 V={max(max(abs(v(xdriver_ce.held)-v(vmid)),abs(v(xdriver_ce.held)-v(ce_hs))),abs(v(ce_hs)-v(vmid)))}
Bstress_driver_ce_held_p stress_driver_ce_held_p 0 V={max(max(max(max(abs(v(ce_hs)-v(ce_hs_b)),abs(v(ce_hs)-v(xdriver_ce.held))),abs(v(xdriver_ce.held)-v(ce_hs_b))),abs(v(xdriver_ce.held)-v(vpump))),abs(v(ce_hs_b)-v(vpump)))}
Bstress_driver_ce_held_n stress_driver_ce_held_n 0 V={max(max(abs(v(ce_hs)-v(vmid)),abs(v(ce_hs)-v(xdriver_ce.held))),abs(v(xdriver_ce.held)-v(vmid)))}
Bstress_driver_ce_held_reset stress_driver_ce_held_reset 0 V={max(max(abs(v(xdriver_ce.latch_off)-v(vmid)),abs(v(xdriver_ce.latch_off)-v(xdriver_ce.held))),abs(v(xdriver_ce.held)-v(vmid)))}
Bstress_driver_source_latch_on_p stress_driver_source_latch_on_p 0 V={max(max(abs(v(xdriver_source.latch_off)-v(vpump)),abs(v(xdriver_source.latch_off)-v(hsb))),abs(v(hsb)-v(vpump)))}
Bstress_driver_source_latch_on_n stress_driver_source_latch_on_n 0 V={max(max(abs(v(xdriver_source.latch_off)-v(vmid)),abs(v(xdriver_source.latch_off)-v(hsb))),abs(v(hsb)-v(vmid)))}
Bstress_driver_source_latch_off_p stress_driver_source_latch_off_p 0 V={max(max(abs(v(hsb)-v(vpump)),abs(v(hsb)-v(xdriver_source.latch_off))),abs(v(xdriver_source.latch_off)-v(vpump)))}
Bstress_driver_source_latch_off_n stress_driver_source_latch_off_n 0 V={max(max(abs(v(hsb)-v(vmid)),abs(v(hsb)-v(xdriver_source.latch_off))),abs(v(xdriver_source.latch_off)-v(vmid)))}
Bstress_driver_source_off_pull stress_driver_source_off_pull 0 V={max(max(abs(v(hsb)-v(vpump)),abs(v(hsb)-v(hs))),abs(v(hs)-v(vpump)))}
Bstress_driver_source_on_pull stress_driver_source_on_pull 0 V={max(max(abs(v(hsb)-v(vmid)),abs(v(hsb)-v(hs))),abs(v(hs)-v(vmid)))}
Bstress_driver_source_hold stress_driver_source_hold 0 V={max(max(abs(v(xdriver_source.held)-v(vmid)),abs(v(xdriver_source.held)-v(hs))),abs(v(hs)-v(vmid)))}
Bstress_driver_source_held_p stress_driver_source_held_p 0 V={max(max(max(max(abs(v(hs)-v(hsb)),abs(v(hs)-v(xdriver_source.held))),abs(v(xdriver_source.held)-v(hsb))),abs(v(xdriver_source.held)-v(vpump))),abs(v(hsb)-v(vpump)))}
Bstress_driver_source_held_n stress_driver_source_held_n 0 V={max(max(abs(v(hs)-v(vmid)),abs(v(hs)-v(xdriver_source.held))),abs(v(xdriver_source.held)-v(vmid)))}
Bstress_driver_source_held_reset stress_driver_source_held_reset 0 V={max(max(abs(v(xdriver_source.latch_off)-v(vmid)),abs(v(xdriver_source.latch_off)-v(xdriver_source.held))),abs(v(xdriver_source.held)-v(vmid)))}
Bstress_bridge_high_copy_we stress_bridge_high_copy_we 0 V={max(max(abs(v(vmid)-v(xbridge.high_we)),abs(v(vmid)-v(we))),abs(v(we)-v(xbridge.high_we)))}
Bstress_bridge_high_keep_we stress_bridge_high_keep_we 0 V={max(max(abs(v(we)-v(xbridge.high_we)),abs(v(we)-v(vmid))),abs(v(vmid)-v(xbridge.high_we)))}
Bstress_bridge_low_copy_we stress_bridge_low_copy_we 0 V={max(max(abs(v(vdd)-v(xbridge.low_we)),abs(v(vdd)-v(we))),abs(v(we)-v(xbridge.low_we)))}
Bstress_bridge_low_keep_we stress_bridge_low_keep_we 0 V={max(max(abs(v(we)-v(xbridge.low_we)),abs(v(we)-v(vdd))),abs(v(vdd)-v(xbridge.low_we)))}
Bstress_bridge_high_copy_ce stress_bridge_high_copy_ce 0 V={max(max(abs(v(vmid)-v(xbridge.high_ce)),abs(v(vmid)-v(ce))),abs(v(ce)-v(xbridge.high_ce)))}
Bstress_bridge_high_keep_ce stress_bridge_high_keep_ce 0 V={max(max(abs(v(ce)-v(xbridge.high_ce)),abs(v(ce)-v(vmid))),abs(v(vmid)-v(xbridge.high_ce)))}
Bstress_bridge_low_copy_ce stress_bridge_low_copy_ce 0 V={max(max(abs(v(vdd)-v(xbridge.low_ce)),abs(v(vdd)-v(ce))),abs(v(ce)-v(xbridge.low_ce)))}
Bstress_bridge_low_keep_ce stress_bridge_low_keep_ce 0 V={max(max(abs(v(ce)-v(xbridge.low_ce)),abs(v(ce)-v(vdd))),abs(v(vdd)-v(xbridge.low_ce)))}
Bstress_bridge_below_hi_we_p stress_bridge_below_hi_we_p 0 V={max(max(abs(v(xbridge.high_we)-v(hr)),abs(v(xbridge.high_we)-v(xbridge.below_hi_we))),abs(v(xbridge.below_hi_we)-v(hr)))}
Bstress_bridge_below_hi_we_n stress_bridge_below_hi_we_n 0 V={max(max(abs(v(xbridge.high_we)-v(vmid)),abs(v(xbridge.high_we)-v(xbridge.below_hi_we))),abs(v(xbridge.below_hi_we)-v(vmid)))}
Bstress_bridge_below_hi_ce_p stress_bridge_below_hi_ce_p 0 V={max(max(abs(v(xbridge.high_ce)-v(hr)),abs(v(xbridge.high_ce)-v(xbridge.below_hi_ce))),abs(v(xbridge.below_hi_ce)-v(hr)))}
Bstress_bridge_below_hi_ce_n stress_bridge_below_hi_ce_n 0 V={max(max(abs(v(xbridge.high_ce)-v(vmid)),abs(v(xbridge.high_ce)-v(xbridge.below_hi_ce))),abs(v(xbridge.below_hi_ce)-v(vmid)))}
Bstress_bridge_below_lo_we_p stress_bridge_below_lo_we_p 0 V={max(max(abs(v(xbridge.low_we)-v(vdd)),abs(v(xbridge.low_we)-v(xbridge.below_lo_we))),abs(v(xbridge.below_lo_we)-v(vdd)))}
Bstress_bridge_below_lo_we_n stress_bridge_below_lo_we_n 0 V={max(max(abs(v(xbridge.low_we)),abs(v(xbridge.low_we)-v(xbridge.below_lo_we))),abs(v(xbridge.below_lo_we)))}
Bstress_bridge_below_lo_ce_p stress_bridge_below_lo_ce_p 0 V={max(max(abs(v(xbridge.low_ce)-v(vdd)),abs(v(xbridge.low_ce)-v(xbridge.below_lo_ce))),abs(v(xbridge.below_lo_ce)-v(vdd)))}
Bstress_bridge_below_lo_ce_n stress_bridge_below_lo_ce_n 0 V={max(max(abs(v(xbridge.low_ce)),abs(v(xbridge.low_ce)-v(xbridge.below_lo_ce))),abs(v(xbridge.below_lo_ce)))}
Bstress_bridge_sink_stack stress_bridge_sink_stack 0 V={max(max(abs(v(xbridge.gate_sink)-v(sink)),abs(v(xbridge.gate_sink)-v(we))),abs(v(we)-v(sink)))}
Bstress_bridge_sink_on_p stress_bridge_sink_on_p 0 V={max(max(abs(v(xbridge.sink_off)-v(hr)),abs(v(xbridge.sink_off)-v(xbridge.sink_on))),abs(v(xbridge.sink_on)-v(hr)))}
Bstress_bridge_sink_on_n stress_bridge_sink_on_n 0 V={max(max(abs(v(xbridge.sink_off)-v(vmid)),abs(v(xbridge.sink_off)-v(xbridge.sink_on))),abs(v(xbridge.sink_on)-v(vmid)))}
Bstress_bridge_sink_off_p stress_bridge_sink_off_p 0 V={max(max(abs(v(xbridge.sink_on)-v(hr)),abs(v(xbridge.sink_on)-v(xbridge.sink_off))),abs(v(xbridge.sink_off)-v(hr)))}
Bstress_bridge_sink_off_n stress_bridge_sink_off_n 0 V={max(max(abs(v(xbridge.sink_on)-v(vmid)),abs(v(xbridge.sink_on)-v(xbridge.sink_off))),abs(v(xbridge.sink_off)-v(vmid)))}
Bstress_bridge_sink_rest_cmd stress_bridge_sink_rest_cmd 0 V={max(max(abs(v(xbridge.sink_off)-v(xbridge.gate_sink)),abs(v(xbridge.sink_off)-v(vdd))),abs(v(vdd)-v(xbridge.gate_sink)))}
Bstress_bridge_sink_rest_side stress_bridge_sink_rest_side 0 V={max(max(abs(v(xbridge.below_hi_we)-v(xbridge.gate_sink)),abs(v(xbridge.below_hi_we)-v(vdd))),abs(v(vdd)-v(xbridge.gate_sink)))}
Bstress_bridge_sink_rest_pump stress_bridge_sink_rest_pump 0 V={max(max(abs(v(xbridge.high_we)-v(vdd)),abs(v(xbridge.high_we)-v(xbridge.gate_sink))),abs(v(xbridge.gate_sink)-v(vdd)))}
Bstress_bridge_sink_follow_side stress_bridge_sink_follow_side 0 V={max(max(abs(v(xbridge.below_hi_we)-v(vddf)),abs(v(xbridge.below_hi_we)-v(xbridge.sink_link))),abs(v(xbridge.sink_link)-v(vddf)))}
Bstress_bridge_sink_follow_cmd stress_bridge_sink_follow_cmd 0 V={max(max(max(max(abs(v(xbridge.sink_off)-v(xbridge.sink_link)),abs(v(xbridge.sink_off)-v(xbridge.gate_sink))),abs(v(xbridge.gate_sink)-v(xbridge.sink_link))),abs(v(xbridge.gate_sink)-v(vddf))),abs(v(xbridge.sink_link)-v(vddf)))}
Bstress_bridge_sink_keep_cmd stress_bridge_sink_keep_cmd 0 V={max(max(abs(v(sink_en)-v(vdd)),abs(v(sink_en)-v(xbridge.sink_keep))),abs(v(xbridge.sink_keep)-v(vdd)))}
Bstress_bridge_sink_keep_side stress_bridge_sink_keep_side 0 V={max(max(abs(v(we)-v(sink)),abs(v(we)-v(xbridge.sink_keep))),abs(v(xbridge.sink_keep)-v(sink)))}
Bstress_bridge_sink_keep_on stress_bridge_sink_keep_on 0 V={max(max(abs(v(sink_en)-v(sink)),abs(v(sink_en)-v(xbridge.sink_keep))),abs(v(xbridge.sink_keep)-v(sink)))}
Bstress_bridge_short_switch stress_bridge_short_switch 0 V={max(max(abs(v(we_low)),abs(v(we_low)-v(xbridge.short_mid))),abs(v(xbridge.short_mid)))}
Bstress_bridge_short_stack stress_bridge_short_stack 0 V={max(max(abs(v(vdd)-v(xbridge.short_mid)),abs(v(vdd)-v(we))),abs(v(we)-v(xbridge.short_mid)))}
Bstress_bridge_short_keep_cmd stress_bridge_short_keep_cmd 0 V={max(max(abs(v(we_low)-v(vdd)),abs(v(we_low)-v(xbridge.short_keep))),abs(v(xbridge.short_keep)-v(vdd)))}
Bstress_bridge_short_keep_side stress_bridge_short_keep_side 0 V={max(max(abs(v(we)-v(xbridge.short_mid)),abs(v(we)-v(xbridge.short_keep))),abs(v(xbridge.short_keep)-v(xbridge.short_mid)))}
Bstress_bridge_short_keep_on stress_bridge_short_keep_on 0 V={max(max(abs(v(we_low)-v(xbridge.short_mid)),abs(v(we_low)-v(xbridge.short_keep))),abs(v(xbridge.short_keep)-v(xbridge.short_mid)))}
Bstress_bridge_celow_switch stress_bridge_celow_switch 0 V={max(max(abs(v(xbridge.celow_gate)),abs(v(xbridge.celow_gate)-v(xbridge.celow_mid))),abs(v(xbridge.celow_mid)))}
Bstress_bridge_celow_stack stress_bridge_celow_stack 0 V={max(max(abs(v(xbridge.gate_celow)-v(xbridge.celow_mid)),abs(v(xbridge.gate_celow)-v(ce))),abs(v(ce)-v(xbridge.celow_mid)))}
Bstress_bridge_celow_up stress_bridge_celow_up 0 V={max(max(abs(v(ce_lowb)-v(vdd)),abs(v(ce_lowb)-v(xbridge.celow_gate))),abs(v(xbridge.celow_gate)-v(vdd)))}
Bstress_bridge_celow_down stress_bridge_celow_down 0 V={max(max(abs(v(ce_lowb)),abs(v(ce_lowb)-v(xbridge.celow_gate))),abs(v(xbridge.celow_gate)))}
Bstress_bridge_celow_hold_cmd stress_bridge_celow_hold_cmd 0 V={max(max(abs(v(ce_lowb)-v(vdd)),abs(v(ce_lowb)-v(xbridge.celow_hold))),abs(v(xbridge.celow_hold)-v(vdd)))}
Bstress_bridge_celow_hold stress_bridge_celow_hold 0 V={max(max(max(max(abs(v(xbridge.celow_held)-v(xbridge.celow_hold)),abs(v(xbridge.celow_held)-v(xbridge.celow_gate))),abs(v(xbridge.celow_gate)-v(xbridge.celow_hold))),abs(v(xbridge.celow_gate)-v(vdd))),abs(v(xbridge.celow_hold)-v(vdd)))}
Bstress_bridge_celow_held_p stress_bridge_celow_held_p 0 V={max(max(abs(v(xbridge.celow_gate)-v(vdd)),abs(v(xbridge.celow_gate)-v(xbridge.celow_held))),abs(v(xbridge.celow_held)-v(vdd)))}
Bstress_bridge_celow_held_n stress_bridge_celow_held_n 0 V={max(max(abs(v(xbridge.celow_gate)),abs(v(xbridge.celow_gate)-v(xbridge.celow_held))),abs(v(xbridge.celow_held)))}
Bstress_bridge_celow_on_p stress_bridge_celow_on_p 0 V={max(max(abs(v(xbridge.celow_off)-v(hr)),abs(v(xbridge.celow_off)-v(xbridge.celow_on))),abs(v(xbridge.celow_on)-v(hr)))}
Bstress_bridge_celow_on_n stress_bridge_celow_on_n 0 V={max(max(abs(v(xbridge.celow_off)-v(vmid)),abs(v(xbridge.celow_off)-v(xbridge.celow_on))),abs(v(xbridge.celow_on)-v(vmid)))}
Bstress_bridge_celow_off_p stress_bridge_celow_off_p 0 V={max(max(abs(v(xbridge.celow_on)-v(hr)),abs(v(xbridge.celow_on)-v(xbridge.celow_off))),abs(v(xbridge.celow_off)-v(hr)))}
Bstress_bridge_celow_off_n stress_bridge_celow_off_n 0 V={max(max(abs(v(xbridge.celow_on)-v(vmid)),abs(v(xbridge.celow_on)-v(xbridge.celow_off))),abs(v(xbridge.celow_off)-v(vmid)))}
Bstress_bridge_celow_clear stress_bridge_celow_clear 0 V={max(max(abs(v(xbridge.below_hi_ce)-v(vmid)),abs(v(xbridge.below_hi_ce)-v(xbridge.celow_on))),abs(v(xbridge.celow_on)-v(vmid)))}
Bstress_bridge_celow_rest_cmd stress_bridge_celow_rest_cmd 0 V={max(max(abs(v(xbridge.celow_off)-v(xbridge.gate_celow)),abs(v(xbridge.celow_off)-v(vdd))),abs(v(vdd)-v(xbridge.gate_celow)))}
Bstress_bridge_celow_rest_side stress_bridge_celow_rest_side 0 V={max(max(abs(v(xbridge.below_hi_ce)-v(xbridge.gate_celow)),abs(v(xbridge.below_hi_ce)-v(vdd))),abs(v(vdd)-v(xbridge.gate_celow)))}
Bstress_bridge_celow_rest_pump stress_bridge_celow_rest_pump 0 V={max(max(abs(v(xbridge.high_ce)-v(vdd)),abs(v(xbridge.high_ce)-v(xbridge.gate_celow))),abs(v(xbridge.gate_celow)-v(vdd)))}
Bstress_bridge_celow_follow_side stress_bridge_celow_follow_side 0 V={max(max(abs(v(xbridge.below_hi_ce)-v(vddf)),abs(v(xbridge.below_hi_ce)-v(xbridge.celow_link))),abs(v(xbridge.celow_link)-v(vddf)))}
Bstress_bridge_celow_follow_cmd stress_bridge_celow_follow_cmd 0 V={max(max(max(max(abs(v(xbridge.celow_off)-v(xbridge.celow_link)),abs(v(xbridge.celow_off)-v(xbridge.gate_celow))),abs(v(xbridge.gate_celow)-v(xbridge.celow_link))),abs(v(xbridge.gate_celow)-v(vddf))),abs(v(xbridge.celow_link)-v(vddf)))}
Bstress_bridge_celow_keep_cmd stress_bridge_celow_keep_cmd 0 V={max(max(abs(v(xbridge.celow_gate)-v(vdd)),abs(v(xbridge.celow_gate)-v(xbridge.celow_keep))),abs(v(xbridge.celow_keep)-v(vdd)))}
Bstress_bridge_celow_keep_side stress_bridge_celow_keep_side 0 V={max(max(abs(v(ce)-v(xbridge.celow_mid)),abs(v(ce)-v(xbridge.celow_keep))),abs(v(xbridge.celow_keep)-v(xbridge.celow_mid)))}
Bstress_bridge_celow_keep_on stress_bridge_celow_keep_on 0 V={max(max(abs(v(xbridge.celow_gate)-v(xbridge.celow_mid)),abs(v(xbridge.celow_gate)-v(xbridge.celow_keep))),abs(v(xbridge.celow_keep)-v(xbridge.celow_mid)))}
Bstress_bridge_source_stack stress_bridge_source_stack 0 V={max(max(max(max(abs(v(xbridge.gate_source)-v(src)),abs(v(xbridge.gate_source)-v(we))),abs(v(we)-v(src))),abs(v(we)-v(xbridge.well_source))),abs(v(src)-v(xbridge.well_source)))}
Bstress_bridge_source_well_src stress_bridge_source_well_src 0 V={max(max(abs(v(we)-v(src)),abs(v(we)-v(xbridge.well_source))),abs(v(xbridge.well_source)-v(src)))}
Bstress_bridge_source_well_we stress_bridge_source_well_we 0 V={max(max(abs(v(src)-v(we)),abs(v(src)-v(xbridge.well_source))),abs(v(xbridge.well_source)-v(we)))}
Bstress_bridge_source_rest_cmd stress_bridge_source_rest_cmd 0 V={max(max(abs(v(source_en)-v(vmid)),abs(v(source_en)-v(xbridge.gate_source))),abs(v(xbridge.gate_source)-v(vmid)))}
Bstress_bridge_source_rest_side stress_bridge_source_rest_side 0 V={max(max(abs(v(xbridge.below_lo_we)-v(vmid)),abs(v(xbridge.below_lo_we)-v(xbridge.gate_source))),abs(v(xbridge.gate_source)-v(vmid)))}
Bstress_bridge_source_follow_cmd stress_bridge_source_follow_cmd 0 V={max(max(max(max(abs(v(source_enb)-v(vmidf)),abs(v(source_enb)-v(xbridge.source_link))),abs(v(xbridge.source_link)-v(vmidf))),abs(v(xbridge.source_link)-v(vmid))),abs(v(vmidf)-v(vmid)))}
Bstress_bridge_source_follow_side stress_bridge_source_follow_side 0 V={max(max(max(max(abs(v(xbridge.low_we)-v(xbridge.source_link)),abs(v(xbridge.low_we)-v(xbridge.gate_source))),abs(v(xbridge.gate_source)-v(xbridge.source_link))),abs(v(xbridge.gate_source)-v(vmid))),abs(v(xbridge.source_link)-v(vmid)))}
Bstress_bridge_source_keep_cmd stress_bridge_source_keep_cmd 0 V={max(max(abs(v(source_en)-v(vmid)),abs(v(source_en)-v(xbridge.source_keep_link))),abs(v(xbridge.source_keep_link)-v(vmid)))}
Bstress_bridge_source_keep_shield stress_bridge_source_keep_shield 0 V={max(max(abs(v(vddf)-v(xbridge.source_keep_link)),abs(v(vddf)-v(xbridge.source_keep))),abs(v(xbridge.source_keep)-v(xbridge.source_keep_link)))}
Bstress_bridge_source_keep_side stress_bridge_source_keep_side 0 V={max(max(abs(v(we)-v(xbridge.source_keep)),abs(v(we)-v(src))),abs(v(src)-v(xbridge.source_keep)))}
Bstress_bridge_cehigh_switch stress_bridge_cehigh_switch 0 V={max(max(abs(v(ce_hs)-v(vpump)),abs(v(ce_hs)-v(xbridge.cehigh_mid))),abs(v(xbridge.cehigh_mid)-v(vpump)))}
Bstress_bridge_cehigh_stack stress_bridge_cehigh_stack 0 V={max(max(max(max(abs(v(xbridge.gate_cehigh)-v(xbridge.cehigh_mid)),abs(v(xbridge.gate_cehigh)-v(ce))),abs(v(ce)-v(xbridge.cehigh_mid))),abs(v(ce)-v(xbridge.well_cehigh))),abs(v(xbridge.cehigh_mid)-v(xbridge.well_cehigh)))}
Bstress_bridge_cehigh_well_mid stress_bridge_cehigh_well_mid 0 V={max(max(abs(v(ce)-v(xbridge.cehigh_mid)),abs(v(ce)-v(xbridge.well_cehigh))),abs(v(xbridge.well_cehigh)-v(xbridge.cehigh_mid)))}
Bstress_bridge_cehigh_well_ce stress_bridge_cehigh_well_ce 0 V={max(max(abs(v(xbridge.cehigh_mid)-v(ce)),abs(v(xbridge.cehigh_mid)-v(xbridge.well_cehigh))),abs(v(xbridge.well_cehigh)-v(ce)))}
Bstress_bridge_edge_nor_p1 stress_bridge_edge_nor_p1 0 V={max(max(abs(v(sink_enb)-v(vdd)),abs(v(sink_enb)-v(xbridge.edge_nor_link))),abs(v(xbridge.edge_nor_link)-v(vdd)))}
Bstress_bridge_edge_nor_p2 stress_bridge_edge_nor_p2 0 V={max(max(max(max(abs(v(xbridge.edge_delayed)-v(xbridge.edge_nor_link)),abs(v(xbridge.edge_delayed)-v(xbridge.edge_on))),abs(v(xbridge.edge_on)-v(xbridge.edge_nor_link))),abs(v(xbridge.edge_on)-v(vdd))),abs(v(xbridge.edge_nor_link)-v(vdd)))}
Bstress_bridge_edge_nor_n1 stress_bridge_edge_nor_n1 0 V={max(max(abs(v(sink_enb)),abs(v(sink_enb)-v(xbridge.edge_on))),abs(v(xbridge.edge_on)))}
Bstress_bridge_edge_nor_n2 stress_bridge_edge_nor_n2 0 V={max(max(abs(v(xbridge.edge_delayed)),abs(v(xbridge.edge_delayed)-v(xbridge.edge_on))),abs(v(xbridge.edge_on)))}
Bstress_bridge_edge_inv_p stress_bridge_edge_inv_p 0 V={max(max(abs(v(xbridge.edge_on)-v(vdd)),abs(v(xbridge.edge_on)-v(xbridge.edge_off))),abs(v(xbridge.edge_off)-v(vdd)))}
Bstress_bridge_edge_inv_n stress_bridge_edge_inv_n 0 V={max(max(abs(v(xbridge.edge_on)),abs(v(xbridge.edge_on)-v(xbridge.edge_off))),abs(v(xbridge.edge_off)))}
Bstress_bridge_cehigh_rest_cmd stress_bridge_cehigh_rest_cmd 0 V={max(max(abs(v(xbridge.edge_on)-v(vmid)),abs(v(xbridge.edge_on)-v(xbridge.gate_cehigh))),abs(v(xbridge.gate_cehigh)-v(vmid)))}
Bstress_bridge_cehigh_rest_side stress_bridge_cehigh_rest_side 0 V={max(max(abs(v(xbridge.below_lo_ce)-v(vmid)),abs(v(xbridge.below_lo_ce)-v(xbridge.gate_cehigh))),abs(v(xbridge.gate_cehigh)-v(vmid)))}
Bstress_bridge_cehigh_follow_cmd stress_bridge_cehigh_follow_cmd 0 V={max(max(max(max(abs(v(xbridge.edge_off)-v(vmidf)),abs(v(xbridge.edge_off)-v(xbridge.cehigh_link))),abs(v(xbridge.cehigh_link)-v(vmidf))),abs(v(xbridge.cehigh_link)-v(vmid))),abs(v(vmidf)-v(vmid)))}
Bstress_bridge_cehigh_follow_side stress_bridge_cehigh_follow_side 0 V={max(max(max(max(abs(v(xbridge.low_ce)-v(xbridge.cehigh_link)),abs(v(xbridge.low_ce)-v(xbridge.gate_cehigh))),abs(v(xbridge.gate_cehigh)-v(xbridge.cehigh_link))),abs(v(xbridge.gate_cehigh)-v(vmid))),abs(v(xbridge.cehigh_link)-v(vmid)))}
Bstress_bridge_cehigh_keep_cmd stress_bridge_cehigh_keep_cmd 0 V={max(max(abs(v(ce_hs)-v(vmid)),abs(v(ce_hs)-v(xbridge.cehigh_keep))),abs(v(xbridge.cehigh_keep)-v(vmid)))}
Bstress_bridge_cehigh_keep_side stress_bridge_cehigh_keep_side 0 V={max(max(abs(v(ce)-v(xbridge.cehigh_keep)),abs(v(ce)-v(xbridge.cehigh_mid))),abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_keep)))}
Bstress_bridge_cehigh_keep_on stress_bridge_cehigh_keep_on 0 V={max(max(abs(v(ce_hs)-v(xbridge.cehigh_keep)),abs(v(ce_hs)-v(xbridge.cehigh_mid))),abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_keep)))}
Bstress_sink_in_mirror stress_sink_in_mirror 0 V={max(max(abs(v(xsink.mirror)),abs(v(xsink.mirror)-v(xsink.input_tap))),abs(v(xsink.input_tap)))}
Bstress_sink_in_cascode stress_sink_in_cascode 0 V={max(max(abs(v(iin)-v(xsink.input_tap)),abs(v(iin)-v(xsink.mirror))),abs(v(xsink.mirror)-v(xsink.input_tap)))}
Bstress_sink_out_mirror stress_sink_out_mirror 0 V={max(max(abs(v(xsink.mirror)),abs(v(xsink.mirror)-v(xsink.output_tap))),abs(v(xsink.output_tap)))}
Bstress_sink_out_cascode stress_sink_out_cascode 0 V={max(max(abs(v(xsink.cascode)-v(xsink.output_tap)),abs(v(xsink.cascode)-v(xsink.output_top))),abs(v(xsink.output_top)-v(xsink.output_tap)))}
Bstress_sink_out_shield stress_sink_out_shield 0 V={max(max(abs(v(vdd)-v(xsink.output_top)),abs(v(vdd)-v(sink))),abs(v(sink)-v(xsink.output_top)))}
Bstress_sink_trim0_mirror stress_sink_trim0_mirror 0 V={max(max(abs(v(xsink.mirror)),abs(v(xsink.mirror)-v(xsink.trim0_tap))),abs(v(xsink.trim0_tap)))}
Bstress_sink_trim0_cascode stress_sink_trim0_cascode 0 V={max(max(abs(v(xsink.cascode)-v(xsink.trim0_tap)),abs(v(xsink.cascode)-v(xsink.trim0_top))),abs(v(xsink.trim0_top)-v(xsink.trim0_tap)))}
Bstress_sink_trim0_switch stress_sink_trim0_switch 0 V={max(max(abs(v(t0)-v(xsink.trim0_top)),abs(v(t0)-v(xsink.output_top))),abs(v(xsink.output_top)-v(xsink.trim0_top)))}
Bstress_sink_trim1_mirror stress_sink_trim1_mirror 0 V={max(max(abs(v(xsink.mirror)),abs(v(xsink.mirror)-v(xsink.trim1_tap))),abs(v(xsink.trim1_tap)))}
Bstress_sink_trim1_cascode stress_sink_trim1_cascode 0 V={max(max(abs(v(xsink.cascode)-v(xsink.trim1_tap)),abs(v(xsink.cascode)-v(xsink.trim1_top))),abs(v(xsink.trim1_top)-v(xsink.trim1_tap)))}
Bstress_sink_trim1_switch stress_sink_trim1_switch 0 V={max(max(abs(v(t1)-v(xsink.trim1_top)),abs(v(t1)-v(xsink.output_top))),abs(v(xsink.output_top)-v(xsink.trim1_top)))}
Bstress_sink_trim2_mirror stress_sink_trim2_mirror 0 V={max(max(abs(v(xsink.mirror)),abs(v(xsink.mirror)-v(xsink.trim2_tap))),abs(v(xsink.trim2_tap)))}
Bstress_sink_trim2_cascode stress_sink_trim2_cascode 0 V={max(max(abs(v(xsink.cascode)-v(xsink.trim2_tap)),abs(v(xsink.cascode)-v(xsink.trim2_top))),abs(v(xsink.trim2_top)-v(xsink.trim2_tap)))}
Bstress_sink_trim2_switch stress_sink_trim2_switch 0 V={max(max(abs(v(t2)-v(xsink.trim2_top)),abs(v(t2)-v(xsink.output_top))),abs(v(xsink.output_top)-v(xsink.trim2_top)))}
Bstress_sink_trim3_mirror stress_sink_trim3_mirror 0 V={max(max(abs(v(xsink.mirror)),abs(v(xsink.mirror)-v(xsink.trim3_tap))),abs(v(xsink.trim3_tap)))}
Bstress_sink_trim3_cascode stress_sink_trim3_cascode 0 V={max(max(abs(v(xsink.cascode)-v(xsink.trim3_tap)),abs(v(xsink.cascode)-v(xsink.trim3_top))),abs(v(xsink.trim3_top)-v(xsink.trim3_tap)))}
Bstress_sink_trim3_switch stress_sink_trim3_switch 0 V={max(max(abs(v(t3b)-v(xsink.trim3_top)),abs(v(t3b)-v(xsink.output_top))),abs(v(xsink.output_top)-v(xsink.trim3_top)))}
Bstress_sink_sink_pass stress_sink_sink_pass 0 V={max(max(abs(v(sink_en)-v(iin)),abs(v(sink_en)-v(xsink.cascode))),abs(v(xsink.cascode)-v(iin)))}
Bstress_sink_sink_pull stress_sink_sink_pull 0 V={max(max(abs(v(sink_enb)),abs(v(sink_enb)-v(xsink.cascode))),abs(v(xsink.cascode)))}
Bstress_sink_copy_mirror stress_sink_copy_mirror 0 V={max(max(abs(v(xsink.mirror)),abs(v(xsink.mirror)-v(xsink.copy_tap))),abs(v(xsink.copy_tap)))}
Bstress_sink_copy_cascode stress_sink_copy_cascode 0 V={max(max(abs(v(iin)-v(xsink.copy_tap)),abs(v(iin)-v(xsink.copy_top))),abs(v(xsink.copy_top)-v(xsink.copy_tap)))}
Bstress_sink_copy_gap stress_sink_copy_gap 0 V={max(max(abs(v(sink_enb)-v(xsink.copy_top)),abs(v(sink_enb)-v(xsink.copy_switch))),abs(v(xsink.copy_switch)-v(xsink.copy_top)))}
Bstress_sink_copy_pump stress_sink_copy_pump 0 V={max(max(abs(v(pump_en)-v(xsink.copy_switch)),abs(v(pump_en)-v(copy))),abs(v(copy)-v(xsink.copy_switch)))}
Bstress_sink_keep_pump stress_sink_keep_pump 0 V={max(max(abs(v(pump_en)-v(vdd)),abs(v(pump_en)-v(copy))),abs(v(copy)-v(vdd)))}
Bstress_sink_keep_sink stress_sink_keep_sink 0 V={max(max(abs(v(sink_enb)-v(vdd)),abs(v(sink_enb)-v(copy))),abs(v(copy)-v(vdd)))}
Bstress_source_in_mirror stress_source_in_mirror 0 V={max(max(abs(v(xsource.mirror)-v(vpump)),abs(v(xsource.mirror)-v(xsource.input_tap))),abs(v(xsource.input_tap)-v(vpump)))}
Bstress_source_in_cascode stress_source_in_cascode 0 V={max(max(max(max(abs(v(xsource.bias)-v(xsource.input_tap)),abs(v(xsource.bias)-v(xsource.mirror))),abs(v(xsource.mirror)-v(xsource.input_tap))),abs(v(xsource.mirror)-v(vpump))),abs(v(xsource.input_tap)-v(vpump)))}
Bstress_source_shield stress_source_shield 0 V={abs(v(xsource.bias)-v(xsource.shield))}
Bstress_source_stack stress_source_stack 0 V={max(max(abs(v(vdd)-v(copy)),abs(v(vdd)-v(xsource.shield))),abs(v(xsource.shield)-v(copy)))}
Bstress_source_out_mirror stress_source_out_mirror 0 V={max(max(abs(v(xsource.mirror)-v(vpump)),abs(v(xsource.mirror)-v(xsource.output_tap))),abs(v(xsource.output_tap)-v(vpump)))}
Bstress_source_out_cascode stress_source_out_cascode 0 V={max(max(max(max(abs(v(xsource.cascode)-v(xsource.output_tap)),abs(v(xsource.cascode)-v(xsource.output_top))),abs(v(xsource.output_top)-v(xsource.output_tap))),abs(v(xsource.output_top)-v(vpump))),abs(v(xsource.output_tap)-v(vpump)))}
Bstress_source_out_shield stress_source_out_shield 0 V={max(max(max(max(abs(v(vdd)-v(xsource.output_top)),abs(v(vdd)-v(src))),abs(v(src)-v(xsource.output_top))),abs(v(src)-v(xsource.shield_well))),abs(v(xsource.output_top)-v(xsource.shield_well)))}
Bstress_source_shield_well_top stress_source_shield_well_top 0 V={max(max(abs(v(src)-v(xsource.shield_well)),abs(v(src)-v(xsource.output_top))),abs(v(xsource.output_top)-v(xsource.shield_well)))}
Bstress_source_shield_well_src stress_source_shield_well_src 0 V={max(max(abs(v(xsource.output_top)-v(xsource.shield_well)),abs(v(xsource.output_top)-v(src))),abs(v(src)-v(xsource.shield_well)))}
Bstress_source_output_on stress_source_output_on 0 V={max(max(max(max(abs(v(hs)-v(xsource.bias)),abs(v(hs)-v(xsource.cascode))),abs(v(xsource.cascode)-v(xsource.bias))),abs(v(xsource.cascode)-v(vpump))),abs(v(xsource.bias)-v(vpump)))}
Bstress_source_output_off stress_source_output_off 0 V={max(max(abs(v(hsb)-v(vpump)),abs(v(hsb)-v(xsource.cascode))),abs(v(xsource.cascode)-v(vpump)))}

.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5
.tran 1n 52u 0 1n

.control
save v(we) v(ce) v(interface) v(vdd) v(vpump) v(vmid) v(hr) v(sink) v(src) v(hs) v(ce_hs) v(xbridge.gate_celow)
+ v(stress_midrail_copy_we) v(stress_midrail_keep_we) v(stress_midrail_copy_ce) v(stress_midrail_keep_ce)
+ v(stress_midrail_sel_we) v(stress_midrail_sel_ce) v(stress_midrail_sel_pump) v(stress_midrail_diode_upper)
+ v(stress_midrail_diode_lower) v(stress_midrail_diode_vddf) v(stress_driver_ce_latch_on_p)
+ v(stress_driver_ce_latch_on_n) v(stress_driver_ce_latch_off_p) v(stress_driver_ce_latch_off_n)
+ v(stress_driver_ce_off_pull) v(stress_driver_ce_on_pull) v(stress_driver_ce_hold) v(stress_driver_ce_held_p)
+ v(stress_driver_ce_held_n) v(stress_driver_ce_held_reset) v(stress_driver_source_latch_on_p)
+ v(stress_driver_source_latch_on_n) v(stress_driver_source_latch_off_p) v(stress_driver_source_latch_off_n)
+ v(stress_driver_source_off_pull) v(stress_driver_source_on_pull) v(stress_driver_source_hold)
+ v(stress_driver_source_held_p) v(stress_driver_source_held_n) v(stress_driver_source_held_reset)
+ v(stress_bridge_high_copy_we) v(stress_bridge_high_keep_we) v(stress_bridge_low_copy_we)
+ v(stress_bridge_low_keep_we) v(stress_bridge_high_copy_ce) v(stress_bridge_high_keep_ce)
+ v(stress_bridge_low_copy_ce) v(stress_bridge_low_keep_ce) v(stress_bridge_below_hi_we_p)
+ v(stress_bridge_below_hi_we_n) v(stress_bridge_below_hi_ce_p) v(stress_bridge_below_hi_ce_n)
+ v(stress_bridge_below_lo_we_p) v(stress_bridge_below_lo_we_n) v(stress_bridge_below_lo_ce_p)
+ v(stress_bridge_below_lo_ce_n) v(stress_bridge_sink_stack) v(stress_bridge_sink_on_p)
+ v(stress_bridge_sink_on_n) v(stress_bridge_sink_off_p) v(stress_bridge_sink_off_n)
+ v(stress_bridge_sink_rest_cmd) v(stress_bridge_sink_rest_side) v(stress_bridge_sink_rest_pump)
+ v(stress_bridge_sink_follow_side) v(stress_bridge_sink_follow_cmd) v(stress_bridge_sink_keep_cmd)
+ v(stress_bridge_sink_keep_side) v(stress_bridge_sink_keep_on) v(stress_bridge_short_switch)
+ v(stress_bridge_short_stack) v(stress_bridge_short_keep_cmd) v(stress_bridge_short_keep_side)
+ v(stress_bridge_short_keep_on) v(stress_bridge_celow_switch) v(stress_bridge_celow_stack)
+ v(stress_bridge_celow_up) v(stress_bridge_celow_down) v(stress_bridge_celow_hold_cmd)
+ v(stress_bridge_celow_hold) v(stress_bridge_celow_held_p) v(stress_bridge_celow_held_n)
+ v(stress_bridge_celow_on_p) v(stress_bridge_celow_on_n) v(stress_bridge_celow_off_p)
+ v(stress_bridge_celow_off_n) v(stress_bridge_celow_clear) v(stress_bridge_celow_rest_cmd)
+ v(stress_bridge_celow_rest_side) v(stress_bridge_celow_rest_pump) v(stress_bridge_celow_follow_side)
+ v(stress_bridge_celow_follow_cmd) v(stress_bridge_celow_keep_cmd) v(stress_bridge_celow_keep_side)
+ v(stress_bridge_celow_keep_on) v(stress_bridge_source_stack) v(stress_bridge_source_well_src)
+ v(stress_bridge_source_well_we) v(stress_bridge_source_rest_cmd) v(stress_bridge_source_rest_side)
+ v(stress_bridge_source_follow_cmd) v(stress_bridge_source_follow_side) v(stress_bridge_source_keep_cmd)
+ v(stress_bridge_source_keep_shield) v(stress_bridge_source_keep_side) v(stress_bridge_cehigh_switch)
+ v(stress_bridge_cehigh_stack) v(stress_bridge_cehigh_well_mid) v(stress_bridge_cehigh_well_ce)
+ v(stress_bridge_edge_nor_p1) v(stress_bridge_edge_nor_p2) v(stress_bridge_edge_nor_n1)
+ v(stress_bridge_edge_nor_n2) v(stress_bridge_edge_inv_p) v(stress_bridge_edge_inv_n)
+ v(stress_bridge_cehigh_rest_cmd) v(stress_bridge_cehigh_rest_side) v(stress_bridge_cehigh_follow_cmd)
+ v(stress_bridge_cehigh_follow_side) v(stress_bridge_cehigh_keep_cmd) v(stress_bridge_cehigh_keep_side)
+ v(stress_bridge_cehigh_keep_on) v(stress_sink_in_mirror) v(stress_sink_in_cascode) v(stress_sink_out_mirror)
+ v(stress_sink_out_cascode) v(stress_sink_out_shield) v(stress_sink_trim0_mirror) v(stress_sink_trim0_cascode)
+ v(stress_sink_trim0_switch) v(stress_sink_trim1_mirror) v(stress_sink_trim1_cascode)
+ v(stress_sink_trim1_switch) v(stress_sink_trim2_mirror) v(stress_sink_trim2_cascode)
+ v(stress_sink_trim2_switch) v(stress_sink_trim3_mirror) v(stress_sink_trim3_cascode)
+ v(stress_sink_trim3_switch) v(stress_sink_sink_pass) v(stress_sink_sink_pull) v(stress_sink_copy_mirror)
+ v(stress_sink_copy_cascode) v(stress_sink_copy_gap) v(stress_sink_copy_pump) v(stress_sink_keep_pump)
+ v(stress_sink_keep_sink) v(stress_source_in_mirror) v(stress_source_in_cascode) v(stress_source_shield)
+ v(stress_source_stack) v(stress_source_out_mirror) v(stress_source_out_cascode) v(stress_source_out_shield)
+ v(stress_source_shield_well_top) v(stress_source_shield_well_src) v(stress_source_output_on)
+ v(stress_source_output_off)

* one pulse, then the same pulse with the pair voltage swept
let pass = 0
while pass < 2
  if pass = 1
    alterparam sweep=1
    reset
  end
  run
  let iload = (v(ce)-v(interface))/4k

  * pulse figures
  if pass = 0
    set prefix = pulse
    meas tran charge_cathodic integ iload from=3.1u to=23.1u
    meas tran charge_anodic integ iload from=28.1u to=48.1u
    meas tran current_cathodic avg iload from=13u to=23u
    meas tran current_anodic avg iload from=38u to=48u
    let net = charge_cathodic + charge_anodic
    let charge_mismatch_percent = 100*net/charge_cathodic
    print charge_mismatch_percent

    let drop_ce_high = v(vpump)-v(ce)
    meas tran drop_ce_high_150u avg drop_ce_high from=13u to=23u
    meas tran drop_ce_low_150u avg v(ce) from=38u to=48u
    let sink_middle = v(sink)-v(vdd)
    meas tran sink_middle_minus_vdd avg sink_middle from=13u to=23u
    let source_middle = v(src)-v(vmid)
    meas tran source_middle_minus_vmid avg source_middle from=38u to=48u

    let slew = deriv(v(ce))/1e6
    meas tran ce_slew_cathodic_vus max slew from=3.1u to=4u
    meas tran ce_slew_anodic_vus min slew from=28.1u to=29u

    let vmid_error = v(vmid)-v(hr)/2
    meas tran vmid_error_max max vmid_error from=0.5u to=52u
    meas tran vmid_error_min min vmid_error from=0.5u to=52u

    let ce_switch_gate = v(vpump)-v(ce_hs)
    let source_switch_gate = v(vpump)-v(hs)
    meas tran ce_driver_powerup_vsg max ce_switch_gate from=0.3u to=3u
    meas tran source_driver_powerup_vsg max source_switch_gate from=0.3u to=3u
    meas tran vpump_pump_off avg v(vpump) from=0.8u to=1u
    meas tran vmid_pump_off avg v(vmid) from=0.8u to=1u
    meas tran ce_low_stacked_gate_pump_off avg v(xbridge.gate_celow) from=0.8u to=1u
  end

  * compliance from 200 ns means of the pair voltage and current, against the current at 1 V across the pair
  if pass = 1
    set prefix = sweep
    let vmid_error = v(vmid)-v(hr)/2
    meas tran sweep_vmid_error_max max vmid_error from=3.1u to=48.1u
    meas tran sweep_vmid_error_min min vmid_error from=3.1u to=48.1u
    linearize v(ce) v(we) v(interface)
    let step = time[1]-time[0]
    let pair_sum = integ(v(ce)-v(we))
    let current_sum = integ((v(ce)-v(interface))/4k)
    compose ramp_starts values 3.5u 28.5u
    let span = floor(0.2u/step+0.5)
    let windows = 82
    let phase = 0
    foreach name cathodic anodic
      let direction = 1-2*phase
      let first = floor((ramp_starts[phase]-time[0])/step+0.5)
      let previous_pair = 0
      let previous_current = 0
      let reference = 0
      let limit = 0
      let found = 0
      let k = 0
      while k < windows
        let low = first + k*span
        let high = low + span
        let mean_pair = direction*(pair_sum[high]-pair_sum[low])/(span*step)
        let mean_current = direction*(current_sum[high]-current_sum[low])/(span*step)
        if reference = 0
          if k > 0
            if mean_pair ge 1
              let reference = previous_current + (1-previous_pair)*(mean_current-previous_current)/(mean_pair-previous_pair)
            end
          end
        else
          if found = 0
            if mean_current < 0.98*reference
              let limit = previous_pair
              let found = 1
            end
          end
        end
        let previous_pair = mean_pair
        let previous_current = mean_current
        let k = k + 1
      end
      if found = 1
        echo compliance_$name = $&limit
      else
        echo compliance_$name not reached, reference $&reference A
      end
      let phase = phase + 1
    end
    setplot previous
  end

  * largest device voltage in each state and for 300 ns after each phase edge
  compose starts values 0.3u 2.2u 3.0u 3.1u 3.4u 23.1u 23.4u 28.1u 28.4u 48.1u 48.2u 48.5u
  compose stops values 1.0u 3.0u 3.3u 3.4u 23.1u 23.4u 28.1u 28.4u 48.1u 48.4u 48.5u 52u
  let index = 0
  let overall = 0
  let bridge_overall = 0
  set overall_device = none
  set overall_window = none
  set bridge_device = none
  set bridge_window = none
  foreach window idle_pump_off idle release_edge cathodic_edge cathodic gap_edge gap anodic_edge anodic open_edge short_edge short
    let mask = (time ge starts[index]) and (time le stops[index])
    let top = 0
    set top_device = none
    foreach monitor stress_midrail_copy_we stress_midrail_keep_we stress_midrail_copy_ce stress_midrail_keep_ce stress_midrail_sel_we stress_midrail_sel_ce stress_midrail_sel_pump stress_midrail_diode_upper stress_midrail_diode_lower stress_midrail_diode_vddf stress_driver_ce_latch_on_p stress_driver_ce_latch_on_n stress_driver_ce_latch_off_p stress_driver_ce_latch_off_n stress_driver_ce_off_pull stress_driver_ce_on_pull stress_driver_ce_hold stress_driver_ce_held_p stress_driver_ce_held_n stress_driver_ce_held_reset stress_driver_source_latch_on_p stress_driver_source_latch_on_n stress_driver_source_latch_off_p stress_driver_source_latch_off_n stress_driver_source_off_pull stress_driver_source_on_pull stress_driver_source_hold stress_driver_source_held_p stress_driver_source_held_n stress_driver_source_held_reset stress_bridge_high_copy_we stress_bridge_high_keep_we stress_bridge_low_copy_we stress_bridge_low_keep_we stress_bridge_high_copy_ce stress_bridge_high_keep_ce stress_bridge_low_copy_ce stress_bridge_low_keep_ce stress_bridge_below_hi_we_p stress_bridge_below_hi_we_n stress_bridge_below_hi_ce_p stress_bridge_below_hi_ce_n stress_bridge_below_lo_we_p stress_bridge_below_lo_we_n stress_bridge_below_lo_ce_p stress_bridge_below_lo_ce_n stress_bridge_sink_stack stress_bridge_sink_on_p stress_bridge_sink_on_n stress_bridge_sink_off_p stress_bridge_sink_off_n stress_bridge_sink_rest_cmd stress_bridge_sink_rest_side stress_bridge_sink_rest_pump stress_bridge_sink_follow_side stress_bridge_sink_follow_cmd stress_bridge_sink_keep_cmd stress_bridge_sink_keep_side stress_bridge_sink_keep_on stress_bridge_short_switch stress_bridge_short_stack stress_bridge_short_keep_cmd stress_bridge_short_keep_side stress_bridge_short_keep_on stress_bridge_celow_switch stress_bridge_celow_stack stress_bridge_celow_up stress_bridge_celow_down stress_bridge_celow_hold_cmd stress_bridge_celow_hold stress_bridge_celow_held_p stress_bridge_celow_held_n stress_bridge_celow_on_p stress_bridge_celow_on_n stress_bridge_celow_off_p stress_bridge_celow_off_n stress_bridge_celow_clear stress_bridge_celow_rest_cmd stress_bridge_celow_rest_side stress_bridge_celow_rest_pump stress_bridge_celow_follow_side stress_bridge_celow_follow_cmd stress_bridge_celow_keep_cmd stress_bridge_celow_keep_side stress_bridge_celow_keep_on stress_bridge_source_stack stress_bridge_source_well_src stress_bridge_source_well_we stress_bridge_source_rest_cmd stress_bridge_source_rest_side stress_bridge_source_follow_cmd stress_bridge_source_follow_side stress_bridge_source_keep_cmd stress_bridge_source_keep_shield stress_bridge_source_keep_side stress_bridge_cehigh_switch stress_bridge_cehigh_stack stress_bridge_cehigh_well_mid stress_bridge_cehigh_well_ce stress_bridge_edge_nor_p1 stress_bridge_edge_nor_p2 stress_bridge_edge_nor_n1 stress_bridge_edge_nor_n2 stress_bridge_edge_inv_p stress_bridge_edge_inv_n stress_bridge_cehigh_rest_cmd stress_bridge_cehigh_rest_side stress_bridge_cehigh_follow_cmd stress_bridge_cehigh_follow_side stress_bridge_cehigh_keep_cmd stress_bridge_cehigh_keep_side stress_bridge_cehigh_keep_on stress_sink_in_mirror stress_sink_in_cascode stress_sink_out_mirror stress_sink_out_cascode stress_sink_out_shield stress_sink_trim0_mirror stress_sink_trim0_cascode stress_sink_trim0_switch stress_sink_trim1_mirror stress_sink_trim1_cascode stress_sink_trim1_switch stress_sink_trim2_mirror stress_sink_trim2_cascode stress_sink_trim2_switch stress_sink_trim3_mirror stress_sink_trim3_cascode stress_sink_trim3_switch stress_sink_sink_pass stress_sink_sink_pull stress_sink_copy_mirror stress_sink_copy_cascode stress_sink_copy_gap stress_sink_copy_pump stress_sink_keep_pump stress_sink_keep_sink stress_source_in_mirror stress_source_in_cascode stress_source_shield stress_source_stack stress_source_out_mirror stress_source_out_cascode stress_source_out_shield stress_source_shield_well_top stress_source_shield_well_src stress_source_output_on stress_source_output_off
      let value = vecmax(v($monitor)*mask)
      if value > top
        let top = value
        set top_device = $monitor
      end
    end
    let bridge_top = 0
    set bridge_top_device = none
    foreach monitor stress_bridge_high_copy_we stress_bridge_high_keep_we stress_bridge_low_copy_we stress_bridge_low_keep_we stress_bridge_high_copy_ce stress_bridge_high_keep_ce stress_bridge_low_copy_ce stress_bridge_low_keep_ce stress_bridge_below_hi_we_p stress_bridge_below_hi_we_n stress_bridge_below_hi_ce_p stress_bridge_below_hi_ce_n stress_bridge_below_lo_we_p stress_bridge_below_lo_we_n stress_bridge_below_lo_ce_p stress_bridge_below_lo_ce_n stress_bridge_sink_stack stress_bridge_sink_on_p stress_bridge_sink_on_n stress_bridge_sink_off_p stress_bridge_sink_off_n stress_bridge_sink_rest_cmd stress_bridge_sink_rest_side stress_bridge_sink_rest_pump stress_bridge_sink_follow_side stress_bridge_sink_follow_cmd stress_bridge_sink_keep_cmd stress_bridge_sink_keep_side stress_bridge_sink_keep_on stress_bridge_short_switch stress_bridge_short_stack stress_bridge_short_keep_cmd stress_bridge_short_keep_side stress_bridge_short_keep_on stress_bridge_celow_switch stress_bridge_celow_stack stress_bridge_celow_up stress_bridge_celow_down stress_bridge_celow_hold_cmd stress_bridge_celow_hold stress_bridge_celow_held_p stress_bridge_celow_held_n stress_bridge_celow_on_p stress_bridge_celow_on_n stress_bridge_celow_off_p stress_bridge_celow_off_n stress_bridge_celow_clear stress_bridge_celow_rest_cmd stress_bridge_celow_rest_side stress_bridge_celow_rest_pump stress_bridge_celow_follow_side stress_bridge_celow_follow_cmd stress_bridge_celow_keep_cmd stress_bridge_celow_keep_side stress_bridge_celow_keep_on stress_bridge_source_stack stress_bridge_source_well_src stress_bridge_source_well_we stress_bridge_source_rest_cmd stress_bridge_source_rest_side stress_bridge_source_follow_cmd stress_bridge_source_follow_side stress_bridge_source_keep_cmd stress_bridge_source_keep_shield stress_bridge_source_keep_side stress_bridge_cehigh_switch stress_bridge_cehigh_stack stress_bridge_cehigh_well_mid stress_bridge_cehigh_well_ce stress_bridge_edge_nor_p1 stress_bridge_edge_nor_p2 stress_bridge_edge_nor_n1 stress_bridge_edge_nor_n2 stress_bridge_edge_inv_p stress_bridge_edge_inv_n stress_bridge_cehigh_rest_cmd stress_bridge_cehigh_rest_side stress_bridge_cehigh_follow_cmd stress_bridge_cehigh_follow_side stress_bridge_cehigh_keep_cmd stress_bridge_cehigh_keep_side stress_bridge_cehigh_keep_on
      let value = vecmax(v($monitor)*mask)
      if value > bridge_top
        let bridge_top = value
        set bridge_top_device = $monitor
      end
    end
    echo $prefix stress_$window = $&top at $top_device, hbridge $&bridge_top at $bridge_top_device
    if top > overall
      let overall = top
      set overall_device = $top_device
      set overall_window = $window
    end
    if bridge_top > bridge_overall
      let bridge_overall = bridge_top
      set bridge_device = $bridge_top_device
      set bridge_window = $window
    end
    let index = index + 1
  end
  echo $prefix stress_largest = $&overall at $overall_device in $overall_window
  echo $prefix stress_bridge_largest = $&bridge_overall at $bridge_device in $bridge_window
  let pass = pass + 1
end
.endc
.end
