hbridge block bench, one pulse at typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/midrail.spice
.include ../../cells/high_side_driver.spice
.include ../../cells/hbridge.spice

.param supply=3.3 edge=3n force_we=0 force_ce=0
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

* cells under test
Xmidrail vpump we ce hr vmid vmidf vddf vdd 0 midrail
Xdriver_ce ce_high ce_highb ce_hs ce_hs_b vpump vmid vdd 0 high_side_driver
Xdriver_source source_en source_enb hs hsb vpump vmid vdd 0 high_side_driver
Xbridge we ce sink src ce_hs sink_en sink_enb source_en source_enb ce_high ce_highb ce_low ce_lowb we_low we_lowb vpump hr vmid vmidf vddf vdd 0 hbridge
Cce_hs_b ce_hs_b 0 50f

* mirror stand-ins
* the source follows the source driver through its output switch, and both fall off within 0.15 V of their rail
.func sig(x) {1/(1+exp(-x))}
.func soft(x) {0.02*ln(1+exp(x/0.02))}
Bsink sink 0 I={150u*sig((v(sink_en)-v(vdd)/2)/0.1)*(1-exp(-soft(v(sink))/0.15))}
Bsource vpump src I={150u*sig((v(vpump)-v(hs)-1.8)/0.1)*(1-exp(-soft(v(vpump)-v(src))/0.15))}
Csink sink 0 0.3p
Csource src 0 0.3p
Chs hs 0 0.2p
Chsb hsb 0 50f

* electrode load
Rsolution ce interface 4k
Cdouble_layer interface we 500n
Rfaradaic interface we 10Meg
Cwe we 0 1p
Cce ce 0 1p

* forced electrode, 0 to 2 x vdd with 100 ns edges through 1 kohm, two periods in each state
* set force_we or force_ce to 1 for the stress run, together with supply=3.6 and the fast or slow libraries
Vsquare square 0 PULSE(0 {2*supply} 0 100n 100n 400n 1u)
Vforce_window force_window 0 PWL(0 0 10u 0 10.1u 1 12u 1 12.1u 0 24.5u 0 24.6u 1 26.5u 1 26.6u 0
+ 38u 0 38.1u 1 40u 1 40.1u 0 49.5u 0 49.6u 1 51.5u 1 51.6u 0)
Bforce_we we 0 I={force_we*v(force_window)*(v(we)-v(square))/1k}
Bforce_ce ce 0 I={force_ce*v(force_window)*(v(ce)-v(square))/1k}

* device voltage monitors, the largest of vgs, vgd, vds and, for pmos, diffusion to well
Bstress_midrail_copy_we stress_midrail_copy_we 0 V={max(max(abs(v(vmid)-v(xmidrail.copy_we)),max(abs(v(vmid)-v(we)),abs(v(we)-v(xmidrail.copy_we)))),max(abs(v(xmidrail.copy_we)-v(we)),abs(v(xmidrail.copy_we)-v(xmidrail.copy_we))))}
Bstress_midrail_keep_we stress_midrail_keep_we 0 V={max(max(abs(v(we)-v(xmidrail.copy_we)),max(abs(v(we)-v(vmid)),abs(v(vmid)-v(xmidrail.copy_we)))),max(abs(v(xmidrail.copy_we)-v(vmid)),abs(v(xmidrail.copy_we)-v(xmidrail.copy_we))))}
Bstress_midrail_copy_ce stress_midrail_copy_ce 0 V={max(max(abs(v(vmid)-v(xmidrail.copy_ce)),max(abs(v(vmid)-v(ce)),abs(v(ce)-v(xmidrail.copy_ce)))),max(abs(v(xmidrail.copy_ce)-v(ce)),abs(v(xmidrail.copy_ce)-v(xmidrail.copy_ce))))}
Bstress_midrail_keep_ce stress_midrail_keep_ce 0 V={max(max(abs(v(ce)-v(xmidrail.copy_ce)),max(abs(v(ce)-v(vmid)),abs(v(vmid)-v(xmidrail.copy_ce)))),max(abs(v(xmidrail.copy_ce)-v(vmid)),abs(v(xmidrail.copy_ce)-v(xmidrail.copy_ce))))}
Bstress_midrail_sel_we stress_midrail_sel_we 0 V={max(max(abs(v(vpump)-v(xmidrail.copy_we)),max(abs(v(vpump)-v(hr)),abs(v(hr)-v(xmidrail.copy_we)))),max(abs(v(hr)-v(hr)),abs(v(hr)-v(xmidrail.copy_we))))}
Bstress_midrail_sel_ce stress_midrail_sel_ce 0 V={max(max(abs(v(vpump)-v(xmidrail.copy_ce)),max(abs(v(vpump)-v(hr)),abs(v(hr)-v(xmidrail.copy_ce)))),max(abs(v(hr)-v(hr)),abs(v(hr)-v(xmidrail.copy_ce))))}
Bstress_midrail_sel_pump stress_midrail_sel_pump 0 V={max(max(abs(v(vmid)-v(vpump)),max(abs(v(vmid)-v(hr)),abs(v(hr)-v(vpump)))),max(abs(v(hr)-v(hr)),abs(v(hr)-v(vpump))))}
Bstress_midrail_diode_upper stress_midrail_diode_upper 0 V={max(max(abs(v(vmid)-v(xmidrail.upper)),max(abs(v(vmid)-v(vmid)),abs(v(vmid)-v(xmidrail.upper)))),max(abs(v(xmidrail.upper)-v(vmid)),abs(v(xmidrail.upper)-v(xmidrail.upper))))}
Bstress_midrail_diode_lower stress_midrail_diode_lower 0 V={max(max(abs(v(vmidf)-v(vmid)),max(abs(v(vmidf)-v(vmidf)),abs(v(vmidf)-v(vmid)))),max(abs(v(vmid)-v(vmidf)),abs(v(vmid)-v(vmid))))}
Bstress_midrail_diode_vddf stress_midrail_diode_vddf 0 V={max(abs(v(vddf)-v(vdd)),max(abs(v(vddf)-v(vddf)),abs(v(vddf)-v(vdd))))}
Bstress_driver_ce_latch_on_p stress_driver_ce_latch_on_p 0 V={max(max(abs(v(xdriver_ce.latch_off)-v(vpump)),max(abs(v(xdriver_ce.latch_off)-v(ce_hs_b)),abs(v(ce_hs_b)-v(vpump)))),max(abs(v(vpump)-v(ce_hs_b)),abs(v(vpump)-v(vpump))))}
Bstress_driver_ce_latch_on_n stress_driver_ce_latch_on_n 0 V={max(abs(v(xdriver_ce.latch_off)-v(vmid)),max(abs(v(xdriver_ce.latch_off)-v(ce_hs_b)),abs(v(ce_hs_b)-v(vmid))))}
Bstress_driver_ce_latch_off_p stress_driver_ce_latch_off_p 0 V={max(max(abs(v(ce_hs_b)-v(vpump)),max(abs(v(ce_hs_b)-v(xdriver_ce.latch_off)),abs(v(xdriver_ce.latch_off)-v(vpump)))),max(abs(v(vpump)-v(xdriver_ce.latch_off)),abs(v(vpump)-v(vpump))))}
Bstress_driver_ce_latch_off_n stress_driver_ce_latch_off_n 0 V={max(abs(v(ce_hs_b)-v(vmid)),max(abs(v(ce_hs_b)-v(xdriver_ce.latch_off)),abs(v(xdriver_ce.latch_off)-v(vmid))))}
Bstress_driver_ce_off_pull stress_driver_ce_off_pull 0 V={max(max(abs(v(ce_hs_b)-v(vpump)),max(abs(v(ce_hs_b)-v(ce_hs)),abs(v(ce_hs)-v(vpump)))),max(abs(v(vpump)-v(ce_hs)),abs(v(vpump)-v(vpump))))}
Bstress_driver_ce_on_pull stress_driver_ce_on_pull 0 V={max(abs(v(ce_hs_b)-v(vmid)),max(abs(v(ce_hs_b)-v(ce_hs)),abs(v(ce_hs)-v(vmid))))}
Bstress_driver_ce_hold stress_driver_ce_hold 0 V={max(abs(v(xdriver_ce.held)-v(vmid)),max(abs(v(xdriver_ce.held)-v(ce_hs)),abs(v(ce_hs)-v(vmid))))}
Bstress_driver_ce_held_p stress_driver_ce_held_p 0 V={max(max(abs(v(ce_hs)-v(ce_hs_b)),max(abs(v(ce_hs)-v(xdriver_ce.held)),abs(v(xdriver_ce.held)-v(ce_hs_b)))),max(abs(v(vpump)-v(xdriver_ce.held)),abs(v(vpump)-v(ce_hs_b))))}
Bstress_driver_ce_held_n stress_driver_ce_held_n 0 V={max(abs(v(ce_hs)-v(vmid)),max(abs(v(ce_hs)-v(xdriver_ce.held)),abs(v(xdriver_ce.held)-v(vmid))))}
Bstress_driver_ce_held_reset stress_driver_ce_held_reset 0 V={max(abs(v(xdriver_ce.latch_off)-v(vmid)),max(abs(v(xdriver_ce.latch_off)-v(xdriver_ce.held)),abs(v(xdriver_ce.held)-v(vmid))))}
Bstress_driver_source_latch_on_p stress_driver_source_latch_on_p 0 V={max(max(abs(v(xdriver_source.latch_off)-v(vpump)),max(abs(v(xdriver_source.latch_off)-v(hsb)),abs(v(hsb)-v(vpump)))),max(abs(v(vpump)-v(hsb)),abs(v(vpump)-v(vpump))))}
Bstress_driver_source_latch_on_n stress_driver_source_latch_on_n 0 V={max(abs(v(xdriver_source.latch_off)-v(vmid)),max(abs(v(xdriver_source.latch_off)-v(hsb)),abs(v(hsb)-v(vmid))))}
Bstress_driver_source_latch_off_p stress_driver_source_latch_off_p 0 V={max(max(abs(v(hsb)-v(vpump)),max(abs(v(hsb)-v(xdriver_source.latch_off)),abs(v(xdriver_source.latch_off)-v(vpump)))),max(abs(v(vpump)-v(xdriver_source.latch_off)),abs(v(vpump)-v(vpump))))}
Bstress_driver_source_latch_off_n stress_driver_source_latch_off_n 0 V={max(abs(v(hsb)-v(vmid)),max(abs(v(hsb)-v(xdriver_source.latch_off)),abs(v(xdriver_source.latch_off)-v(vmid))))}
Bstress_driver_source_off_pull stress_driver_source_off_pull 0 V={max(max(abs(v(hsb)-v(vpump)),max(abs(v(hsb)-v(hs)),abs(v(hs)-v(vpump)))),max(abs(v(vpump)-v(hs)),abs(v(vpump)-v(vpump))))}
Bstress_driver_source_on_pull stress_driver_source_on_pull 0 V={max(abs(v(hsb)-v(vmid)),max(abs(v(hsb)-v(hs)),abs(v(hs)-v(vmid))))}
Bstress_driver_source_hold stress_driver_source_hold 0 V={max(abs(v(xdriver_source.held)-v(vmid)),max(abs(v(xdriver_source.held)-v(hs)),abs(v(hs)-v(vmid))))}
Bstress_driver_source_held_p stress_driver_source_held_p 0 V={max(max(abs(v(hs)-v(hsb)),max(abs(v(hs)-v(xdriver_source.held)),abs(v(xdriver_source.held)-v(hsb)))),max(abs(v(vpump)-v(xdriver_source.held)),abs(v(vpump)-v(hsb))))}
Bstress_driver_source_held_n stress_driver_source_held_n 0 V={max(abs(v(hs)-v(vmid)),max(abs(v(hs)-v(xdriver_source.held)),abs(v(xdriver_source.held)-v(vmid))))}
Bstress_driver_source_held_reset stress_driver_source_held_reset 0 V={max(abs(v(xdriver_source.latch_off)-v(vmid)),max(abs(v(xdriver_source.latch_off)-v(xdriver_source.held)),abs(v(xdriver_source.held)-v(vmid))))}
Bstress_bridge_high_copy_we stress_bridge_high_copy_we 0 V={max(max(abs(v(vmid)-v(xbridge.high_we)),max(abs(v(vmid)-v(we)),abs(v(we)-v(xbridge.high_we)))),max(abs(v(xbridge.high_we)-v(we)),abs(v(xbridge.high_we)-v(xbridge.high_we))))}
Bstress_bridge_high_keep_we stress_bridge_high_keep_we 0 V={max(max(abs(v(we)-v(xbridge.high_we)),max(abs(v(we)-v(vmid)),abs(v(vmid)-v(xbridge.high_we)))),max(abs(v(xbridge.high_we)-v(vmid)),abs(v(xbridge.high_we)-v(xbridge.high_we))))}
Bstress_bridge_low_copy_we stress_bridge_low_copy_we 0 V={max(abs(v(vdd)-v(xbridge.low_we)),max(abs(v(vdd)-v(we)),abs(v(we)-v(xbridge.low_we))))}
Bstress_bridge_low_keep_we stress_bridge_low_keep_we 0 V={max(abs(v(we)-v(xbridge.low_we)),max(abs(v(we)-v(vdd)),abs(v(vdd)-v(xbridge.low_we))))}
Bstress_bridge_high_copy_ce stress_bridge_high_copy_ce 0 V={max(max(abs(v(vmid)-v(xbridge.high_ce)),max(abs(v(vmid)-v(ce)),abs(v(ce)-v(xbridge.high_ce)))),max(abs(v(xbridge.high_ce)-v(ce)),abs(v(xbridge.high_ce)-v(xbridge.high_ce))))}
Bstress_bridge_high_keep_ce stress_bridge_high_keep_ce 0 V={max(max(abs(v(ce)-v(xbridge.high_ce)),max(abs(v(ce)-v(vmid)),abs(v(vmid)-v(xbridge.high_ce)))),max(abs(v(xbridge.high_ce)-v(vmid)),abs(v(xbridge.high_ce)-v(xbridge.high_ce))))}
Bstress_bridge_low_copy_ce stress_bridge_low_copy_ce 0 V={max(abs(v(vdd)-v(xbridge.low_ce)),max(abs(v(vdd)-v(ce)),abs(v(ce)-v(xbridge.low_ce))))}
Bstress_bridge_low_keep_ce stress_bridge_low_keep_ce 0 V={max(abs(v(ce)-v(xbridge.low_ce)),max(abs(v(ce)-v(vdd)),abs(v(vdd)-v(xbridge.low_ce))))}
Bstress_bridge_below_hi_we_p stress_bridge_below_hi_we_p 0 V={max(max(abs(v(xbridge.high_we)-v(hr)),max(abs(v(xbridge.high_we)-v(xbridge.below_hi_we)),abs(v(xbridge.below_hi_we)-v(hr)))),max(abs(v(hr)-v(xbridge.below_hi_we)),abs(v(hr)-v(hr))))}
Bstress_bridge_below_hi_we_n stress_bridge_below_hi_we_n 0 V={max(abs(v(xbridge.high_we)-v(vmid)),max(abs(v(xbridge.high_we)-v(xbridge.below_hi_we)),abs(v(xbridge.below_hi_we)-v(vmid))))}
Bstress_bridge_below_hi_ce_p stress_bridge_below_hi_ce_p 0 V={max(max(abs(v(xbridge.high_ce)-v(hr)),max(abs(v(xbridge.high_ce)-v(xbridge.below_hi_ce)),abs(v(xbridge.below_hi_ce)-v(hr)))),max(abs(v(hr)-v(xbridge.below_hi_ce)),abs(v(hr)-v(hr))))}
Bstress_bridge_below_hi_ce_n stress_bridge_below_hi_ce_n 0 V={max(abs(v(xbridge.high_ce)-v(vmid)),max(abs(v(xbridge.high_ce)-v(xbridge.below_hi_ce)),abs(v(xbridge.below_hi_ce)-v(vmid))))}
Bstress_bridge_below_lo_we_p stress_bridge_below_lo_we_p 0 V={max(max(abs(v(xbridge.low_we)-v(vdd)),max(abs(v(xbridge.low_we)-v(xbridge.below_lo_we)),abs(v(xbridge.below_lo_we)-v(vdd)))),max(abs(v(vdd)-v(xbridge.below_lo_we)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_below_lo_we_n stress_bridge_below_lo_we_n 0 V={max(abs(v(xbridge.low_we)-0),max(abs(v(xbridge.low_we)-v(xbridge.below_lo_we)),abs(v(xbridge.below_lo_we)-0)))}
Bstress_bridge_below_lo_ce_p stress_bridge_below_lo_ce_p 0 V={max(max(abs(v(xbridge.low_ce)-v(vdd)),max(abs(v(xbridge.low_ce)-v(xbridge.below_lo_ce)),abs(v(xbridge.below_lo_ce)-v(vdd)))),max(abs(v(vdd)-v(xbridge.below_lo_ce)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_below_lo_ce_n stress_bridge_below_lo_ce_n 0 V={max(abs(v(xbridge.low_ce)-0),max(abs(v(xbridge.low_ce)-v(xbridge.below_lo_ce)),abs(v(xbridge.below_lo_ce)-0)))}
Bstress_bridge_sink_stack stress_bridge_sink_stack 0 V={max(abs(v(xbridge.gate_sink)-v(sink)),max(abs(v(xbridge.gate_sink)-v(we)),abs(v(we)-v(sink))))}
Bstress_bridge_sink_on_p stress_bridge_sink_on_p 0 V={max(max(abs(v(xbridge.sink_off)-v(hr)),max(abs(v(xbridge.sink_off)-v(xbridge.sink_on)),abs(v(xbridge.sink_on)-v(hr)))),max(abs(v(hr)-v(xbridge.sink_on)),abs(v(hr)-v(hr))))}
Bstress_bridge_sink_on_n stress_bridge_sink_on_n 0 V={max(abs(v(xbridge.sink_off)-v(vmid)),max(abs(v(xbridge.sink_off)-v(xbridge.sink_on)),abs(v(xbridge.sink_on)-v(vmid))))}
Bstress_bridge_sink_off_p stress_bridge_sink_off_p 0 V={max(max(abs(v(xbridge.sink_on)-v(hr)),max(abs(v(xbridge.sink_on)-v(xbridge.sink_off)),abs(v(xbridge.sink_off)-v(hr)))),max(abs(v(hr)-v(xbridge.sink_off)),abs(v(hr)-v(hr))))}
Bstress_bridge_sink_off_n stress_bridge_sink_off_n 0 V={max(abs(v(xbridge.sink_on)-v(vmid)),max(abs(v(xbridge.sink_on)-v(xbridge.sink_off)),abs(v(xbridge.sink_off)-v(vmid))))}
Bstress_bridge_sink_rest_cmd stress_bridge_sink_rest_cmd 0 V={max(abs(v(xbridge.sink_off)-v(xbridge.gate_sink)),max(abs(v(xbridge.sink_off)-v(vdd)),abs(v(vdd)-v(xbridge.gate_sink))))}
Bstress_bridge_sink_rest_side stress_bridge_sink_rest_side 0 V={max(abs(v(xbridge.below_hi_we)-v(xbridge.gate_sink)),max(abs(v(xbridge.below_hi_we)-v(vdd)),abs(v(vdd)-v(xbridge.gate_sink))))}
Bstress_bridge_sink_rest_pump stress_bridge_sink_rest_pump 0 V={max(max(abs(v(xbridge.high_we)-v(vdd)),max(abs(v(xbridge.high_we)-v(xbridge.gate_sink)),abs(v(xbridge.gate_sink)-v(vdd)))),max(abs(v(xbridge.gate_sink)-v(xbridge.gate_sink)),abs(v(xbridge.gate_sink)-v(vdd))))}
Bstress_bridge_sink_follow_side stress_bridge_sink_follow_side 0 V={max(max(abs(v(xbridge.below_hi_we)-v(vddf)),max(abs(v(xbridge.below_hi_we)-v(xbridge.sink_link)),abs(v(xbridge.sink_link)-v(vddf)))),max(abs(v(vddf)-v(xbridge.sink_link)),abs(v(vddf)-v(vddf))))}
Bstress_bridge_sink_follow_cmd stress_bridge_sink_follow_cmd 0 V={max(max(abs(v(xbridge.sink_off)-v(xbridge.sink_link)),max(abs(v(xbridge.sink_off)-v(xbridge.gate_sink)),abs(v(xbridge.gate_sink)-v(xbridge.sink_link)))),max(abs(v(vddf)-v(xbridge.gate_sink)),abs(v(vddf)-v(xbridge.sink_link))))}
Bstress_bridge_sink_keep_cmd stress_bridge_sink_keep_cmd 0 V={max(max(abs(v(sink_en)-v(vdd)),max(abs(v(sink_en)-v(xbridge.sink_keep)),abs(v(xbridge.sink_keep)-v(vdd)))),max(abs(v(vdd)-v(xbridge.sink_keep)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_sink_keep_side stress_bridge_sink_keep_side 0 V={max(abs(v(we)-v(sink)),max(abs(v(we)-v(xbridge.sink_keep)),abs(v(xbridge.sink_keep)-v(sink))))}
Bstress_bridge_sink_keep_on stress_bridge_sink_keep_on 0 V={max(abs(v(sink_en)-v(sink)),max(abs(v(sink_en)-v(xbridge.sink_keep)),abs(v(xbridge.sink_keep)-v(sink))))}
Bstress_bridge_short_switch stress_bridge_short_switch 0 V={max(abs(v(we_low)-0),max(abs(v(we_low)-v(xbridge.short_mid)),abs(v(xbridge.short_mid)-0)))}
Bstress_bridge_short_stack stress_bridge_short_stack 0 V={max(abs(v(vdd)-v(xbridge.short_mid)),max(abs(v(vdd)-v(we)),abs(v(we)-v(xbridge.short_mid))))}
Bstress_bridge_short_keep_cmd stress_bridge_short_keep_cmd 0 V={max(max(abs(v(we_low)-v(vdd)),max(abs(v(we_low)-v(xbridge.short_keep)),abs(v(xbridge.short_keep)-v(vdd)))),max(abs(v(vdd)-v(xbridge.short_keep)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_short_keep_side stress_bridge_short_keep_side 0 V={max(abs(v(we)-v(xbridge.short_mid)),max(abs(v(we)-v(xbridge.short_keep)),abs(v(xbridge.short_keep)-v(xbridge.short_mid))))}
Bstress_bridge_short_keep_on stress_bridge_short_keep_on 0 V={max(abs(v(we_low)-v(xbridge.short_mid)),max(abs(v(we_low)-v(xbridge.short_keep)),abs(v(xbridge.short_keep)-v(xbridge.short_mid))))}
Bstress_bridge_celow_switch stress_bridge_celow_switch 0 V={max(abs(v(xbridge.celow_gate)-0),max(abs(v(xbridge.celow_gate)-v(xbridge.celow_mid)),abs(v(xbridge.celow_mid)-0)))}
Bstress_bridge_celow_stack stress_bridge_celow_stack 0 V={max(abs(v(xbridge.gate_celow)-v(xbridge.celow_mid)),max(abs(v(xbridge.gate_celow)-v(ce)),abs(v(ce)-v(xbridge.celow_mid))))}
Bstress_bridge_celow_up stress_bridge_celow_up 0 V={max(max(abs(v(ce_lowb)-v(vdd)),max(abs(v(ce_lowb)-v(xbridge.celow_gate)),abs(v(xbridge.celow_gate)-v(vdd)))),max(abs(v(vdd)-v(xbridge.celow_gate)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_celow_down stress_bridge_celow_down 0 V={max(abs(v(ce_lowb)-0),max(abs(v(ce_lowb)-v(xbridge.celow_gate)),abs(v(xbridge.celow_gate)-0)))}
Bstress_bridge_celow_hold_cmd stress_bridge_celow_hold_cmd 0 V={max(max(abs(v(ce_lowb)-v(vdd)),max(abs(v(ce_lowb)-v(xbridge.celow_hold)),abs(v(xbridge.celow_hold)-v(vdd)))),max(abs(v(vdd)-v(xbridge.celow_hold)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_celow_hold stress_bridge_celow_hold 0 V={max(max(abs(v(xbridge.celow_held)-v(xbridge.celow_hold)),max(abs(v(xbridge.celow_held)-v(xbridge.celow_gate)),abs(v(xbridge.celow_gate)-v(xbridge.celow_hold)))),max(abs(v(vdd)-v(xbridge.celow_gate)),abs(v(vdd)-v(xbridge.celow_hold))))}
Bstress_bridge_celow_held_p stress_bridge_celow_held_p 0 V={max(max(abs(v(xbridge.celow_gate)-v(vdd)),max(abs(v(xbridge.celow_gate)-v(xbridge.celow_held)),abs(v(xbridge.celow_held)-v(vdd)))),max(abs(v(vdd)-v(xbridge.celow_held)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_celow_held_n stress_bridge_celow_held_n 0 V={max(abs(v(xbridge.celow_gate)-0),max(abs(v(xbridge.celow_gate)-v(xbridge.celow_held)),abs(v(xbridge.celow_held)-0)))}
Bstress_bridge_celow_on_p stress_bridge_celow_on_p 0 V={max(max(abs(v(xbridge.celow_off)-v(hr)),max(abs(v(xbridge.celow_off)-v(xbridge.celow_on)),abs(v(xbridge.celow_on)-v(hr)))),max(abs(v(hr)-v(xbridge.celow_on)),abs(v(hr)-v(hr))))}
Bstress_bridge_celow_on_n stress_bridge_celow_on_n 0 V={max(abs(v(xbridge.celow_off)-v(vmid)),max(abs(v(xbridge.celow_off)-v(xbridge.celow_on)),abs(v(xbridge.celow_on)-v(vmid))))}
Bstress_bridge_celow_off_p stress_bridge_celow_off_p 0 V={max(max(abs(v(xbridge.celow_on)-v(hr)),max(abs(v(xbridge.celow_on)-v(xbridge.celow_off)),abs(v(xbridge.celow_off)-v(hr)))),max(abs(v(hr)-v(xbridge.celow_off)),abs(v(hr)-v(hr))))}
Bstress_bridge_celow_off_n stress_bridge_celow_off_n 0 V={max(abs(v(xbridge.celow_on)-v(vmid)),max(abs(v(xbridge.celow_on)-v(xbridge.celow_off)),abs(v(xbridge.celow_off)-v(vmid))))}
Bstress_bridge_celow_clear stress_bridge_celow_clear 0 V={max(abs(v(xbridge.below_hi_ce)-v(vmid)),max(abs(v(xbridge.below_hi_ce)-v(xbridge.celow_on)),abs(v(xbridge.celow_on)-v(vmid))))}
Bstress_bridge_celow_rest_cmd stress_bridge_celow_rest_cmd 0 V={max(abs(v(xbridge.celow_off)-v(xbridge.gate_celow)),max(abs(v(xbridge.celow_off)-v(vdd)),abs(v(vdd)-v(xbridge.gate_celow))))}
Bstress_bridge_celow_rest_side stress_bridge_celow_rest_side 0 V={max(abs(v(xbridge.below_hi_ce)-v(xbridge.gate_celow)),max(abs(v(xbridge.below_hi_ce)-v(vdd)),abs(v(vdd)-v(xbridge.gate_celow))))}
Bstress_bridge_celow_rest_pump stress_bridge_celow_rest_pump 0 V={max(max(abs(v(xbridge.high_ce)-v(vdd)),max(abs(v(xbridge.high_ce)-v(xbridge.gate_celow)),abs(v(xbridge.gate_celow)-v(vdd)))),max(abs(v(xbridge.gate_celow)-v(xbridge.gate_celow)),abs(v(xbridge.gate_celow)-v(vdd))))}
Bstress_bridge_celow_follow_side stress_bridge_celow_follow_side 0 V={max(max(abs(v(xbridge.below_hi_ce)-v(vddf)),max(abs(v(xbridge.below_hi_ce)-v(xbridge.celow_link)),abs(v(xbridge.celow_link)-v(vddf)))),max(abs(v(vddf)-v(xbridge.celow_link)),abs(v(vddf)-v(vddf))))}
Bstress_bridge_celow_follow_cmd stress_bridge_celow_follow_cmd 0 V={max(max(abs(v(xbridge.celow_off)-v(xbridge.celow_link)),max(abs(v(xbridge.celow_off)-v(xbridge.gate_celow)),abs(v(xbridge.gate_celow)-v(xbridge.celow_link)))),max(abs(v(vddf)-v(xbridge.gate_celow)),abs(v(vddf)-v(xbridge.celow_link))))}
Bstress_bridge_celow_keep_cmd stress_bridge_celow_keep_cmd 0 V={max(max(abs(v(xbridge.celow_gate)-v(vdd)),max(abs(v(xbridge.celow_gate)-v(xbridge.celow_keep)),abs(v(xbridge.celow_keep)-v(vdd)))),max(abs(v(vdd)-v(xbridge.celow_keep)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_celow_keep_side stress_bridge_celow_keep_side 0 V={max(abs(v(ce)-v(xbridge.celow_mid)),max(abs(v(ce)-v(xbridge.celow_keep)),abs(v(xbridge.celow_keep)-v(xbridge.celow_mid))))}
Bstress_bridge_celow_keep_on stress_bridge_celow_keep_on 0 V={max(abs(v(xbridge.celow_gate)-v(xbridge.celow_mid)),max(abs(v(xbridge.celow_gate)-v(xbridge.celow_keep)),abs(v(xbridge.celow_keep)-v(xbridge.celow_mid))))}
Bstress_bridge_source_stack stress_bridge_source_stack 0 V={max(max(abs(v(xbridge.gate_source)-v(src)),max(abs(v(xbridge.gate_source)-v(we)),abs(v(we)-v(src)))),max(abs(v(xbridge.well_source)-v(we)),abs(v(xbridge.well_source)-v(src))))}
Bstress_bridge_source_well_src stress_bridge_source_well_src 0 V={max(max(abs(v(we)-v(src)),max(abs(v(we)-v(xbridge.well_source)),abs(v(xbridge.well_source)-v(src)))),max(abs(v(xbridge.well_source)-v(xbridge.well_source)),abs(v(xbridge.well_source)-v(src))))}
Bstress_bridge_source_well_we stress_bridge_source_well_we 0 V={max(max(abs(v(src)-v(we)),max(abs(v(src)-v(xbridge.well_source)),abs(v(xbridge.well_source)-v(we)))),max(abs(v(xbridge.well_source)-v(xbridge.well_source)),abs(v(xbridge.well_source)-v(we))))}
Bstress_bridge_source_rest_cmd stress_bridge_source_rest_cmd 0 V={max(max(abs(v(source_en)-v(vmid)),max(abs(v(source_en)-v(xbridge.gate_source)),abs(v(xbridge.gate_source)-v(vmid)))),max(abs(v(vmid)-v(xbridge.gate_source)),abs(v(vmid)-v(vmid))))}
Bstress_bridge_source_rest_side stress_bridge_source_rest_side 0 V={max(max(abs(v(xbridge.below_lo_we)-v(vmid)),max(abs(v(xbridge.below_lo_we)-v(xbridge.gate_source)),abs(v(xbridge.gate_source)-v(vmid)))),max(abs(v(vmid)-v(xbridge.gate_source)),abs(v(vmid)-v(vmid))))}
Bstress_bridge_source_follow_cmd stress_bridge_source_follow_cmd 0 V={max(max(abs(v(source_enb)-v(vmidf)),max(abs(v(source_enb)-v(xbridge.source_link)),abs(v(xbridge.source_link)-v(vmidf)))),max(abs(v(vmid)-v(xbridge.source_link)),abs(v(vmid)-v(vmidf))))}
Bstress_bridge_source_follow_side stress_bridge_source_follow_side 0 V={max(max(abs(v(xbridge.low_we)-v(xbridge.source_link)),max(abs(v(xbridge.low_we)-v(xbridge.gate_source)),abs(v(xbridge.gate_source)-v(xbridge.source_link)))),max(abs(v(vmid)-v(xbridge.gate_source)),abs(v(vmid)-v(xbridge.source_link))))}
Bstress_bridge_source_keep_cmd stress_bridge_source_keep_cmd 0 V={max(max(abs(v(source_en)-v(vmid)),max(abs(v(source_en)-v(xbridge.source_keep)),abs(v(xbridge.source_keep)-v(vmid)))),max(abs(v(xbridge.source_keep)-v(xbridge.source_keep)),abs(v(xbridge.source_keep)-v(vmid))))}
Bstress_bridge_source_keep_side stress_bridge_source_keep_side 0 V={max(max(abs(v(we)-v(xbridge.source_keep)),max(abs(v(we)-v(src)),abs(v(src)-v(xbridge.source_keep)))),max(abs(v(src)-v(src)),abs(v(src)-v(xbridge.source_keep))))}
Bstress_bridge_cehigh_switch stress_bridge_cehigh_switch 0 V={max(max(abs(v(ce_hs)-v(vpump)),max(abs(v(ce_hs)-v(xbridge.cehigh_mid)),abs(v(xbridge.cehigh_mid)-v(vpump)))),max(abs(v(vpump)-v(xbridge.cehigh_mid)),abs(v(vpump)-v(vpump))))}
Bstress_bridge_cehigh_stack stress_bridge_cehigh_stack 0 V={max(max(abs(v(xbridge.gate_cehigh)-v(xbridge.cehigh_mid)),max(abs(v(xbridge.gate_cehigh)-v(ce)),abs(v(ce)-v(xbridge.cehigh_mid)))),max(abs(v(xbridge.well_cehigh)-v(ce)),abs(v(xbridge.well_cehigh)-v(xbridge.cehigh_mid))))}
Bstress_bridge_cehigh_well_mid stress_bridge_cehigh_well_mid 0 V={max(max(abs(v(ce)-v(xbridge.cehigh_mid)),max(abs(v(ce)-v(xbridge.well_cehigh)),abs(v(xbridge.well_cehigh)-v(xbridge.cehigh_mid)))),max(abs(v(xbridge.well_cehigh)-v(xbridge.well_cehigh)),abs(v(xbridge.well_cehigh)-v(xbridge.cehigh_mid))))}
Bstress_bridge_cehigh_well_ce stress_bridge_cehigh_well_ce 0 V={max(max(abs(v(xbridge.cehigh_mid)-v(ce)),max(abs(v(xbridge.cehigh_mid)-v(xbridge.well_cehigh)),abs(v(xbridge.well_cehigh)-v(ce)))),max(abs(v(xbridge.well_cehigh)-v(xbridge.well_cehigh)),abs(v(xbridge.well_cehigh)-v(ce))))}
Bstress_bridge_edge_nor_p1 stress_bridge_edge_nor_p1 0 V={max(max(abs(v(ce_highb)-v(vdd)),max(abs(v(ce_highb)-v(xbridge.edge_nor_link)),abs(v(xbridge.edge_nor_link)-v(vdd)))),max(abs(v(vdd)-v(xbridge.edge_nor_link)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_edge_nor_p2 stress_bridge_edge_nor_p2 0 V={max(max(abs(v(xbridge.edge_delayed)-v(xbridge.edge_nor_link)),max(abs(v(xbridge.edge_delayed)-v(xbridge.edge_on)),abs(v(xbridge.edge_on)-v(xbridge.edge_nor_link)))),max(abs(v(vdd)-v(xbridge.edge_on)),abs(v(vdd)-v(xbridge.edge_nor_link))))}
Bstress_bridge_edge_nor_n1 stress_bridge_edge_nor_n1 0 V={max(abs(v(ce_highb)-0),max(abs(v(ce_highb)-v(xbridge.edge_on)),abs(v(xbridge.edge_on)-0)))}
Bstress_bridge_edge_nor_n2 stress_bridge_edge_nor_n2 0 V={max(abs(v(xbridge.edge_delayed)-0),max(abs(v(xbridge.edge_delayed)-v(xbridge.edge_on)),abs(v(xbridge.edge_on)-0)))}
Bstress_bridge_edge_inv_p stress_bridge_edge_inv_p 0 V={max(max(abs(v(xbridge.edge_on)-v(vdd)),max(abs(v(xbridge.edge_on)-v(xbridge.edge_off)),abs(v(xbridge.edge_off)-v(vdd)))),max(abs(v(vdd)-v(xbridge.edge_off)),abs(v(vdd)-v(vdd))))}
Bstress_bridge_edge_inv_n stress_bridge_edge_inv_n 0 V={max(abs(v(xbridge.edge_on)-0),max(abs(v(xbridge.edge_on)-v(xbridge.edge_off)),abs(v(xbridge.edge_off)-0)))}
Bstress_bridge_cehigh_rest_cmd stress_bridge_cehigh_rest_cmd 0 V={max(max(abs(v(xbridge.edge_on)-v(vmid)),max(abs(v(xbridge.edge_on)-v(xbridge.gate_cehigh)),abs(v(xbridge.gate_cehigh)-v(vmid)))),max(abs(v(vmid)-v(xbridge.gate_cehigh)),abs(v(vmid)-v(vmid))))}
Bstress_bridge_cehigh_rest_side stress_bridge_cehigh_rest_side 0 V={max(max(abs(v(xbridge.below_lo_ce)-v(vmid)),max(abs(v(xbridge.below_lo_ce)-v(xbridge.gate_cehigh)),abs(v(xbridge.gate_cehigh)-v(vmid)))),max(abs(v(vmid)-v(xbridge.gate_cehigh)),abs(v(vmid)-v(vmid))))}
Bstress_bridge_cehigh_follow_cmd stress_bridge_cehigh_follow_cmd 0 V={max(max(abs(v(xbridge.edge_off)-v(vmidf)),max(abs(v(xbridge.edge_off)-v(xbridge.cehigh_link)),abs(v(xbridge.cehigh_link)-v(vmidf)))),max(abs(v(vmid)-v(xbridge.cehigh_link)),abs(v(vmid)-v(vmidf))))}
Bstress_bridge_cehigh_follow_side stress_bridge_cehigh_follow_side 0 V={max(max(abs(v(xbridge.low_ce)-v(xbridge.cehigh_link)),max(abs(v(xbridge.low_ce)-v(xbridge.gate_cehigh)),abs(v(xbridge.gate_cehigh)-v(xbridge.cehigh_link)))),max(abs(v(vmid)-v(xbridge.gate_cehigh)),abs(v(vmid)-v(xbridge.cehigh_link))))}
Bstress_bridge_cehigh_keep_cmd stress_bridge_cehigh_keep_cmd 0 V={max(abs(v(ce_hs)-v(vmid)),max(abs(v(ce_hs)-v(xbridge.cehigh_keep)),abs(v(xbridge.cehigh_keep)-v(vmid))))}
Bstress_bridge_cehigh_keep_side stress_bridge_cehigh_keep_side 0 V={max(max(abs(v(ce)-v(xbridge.cehigh_keep)),max(abs(v(ce)-v(xbridge.cehigh_mid)),abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_keep)))),max(abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_mid)),abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_keep))))}
Bstress_bridge_cehigh_keep_on stress_bridge_cehigh_keep_on 0 V={max(max(abs(v(ce_hs)-v(xbridge.cehigh_keep)),max(abs(v(ce_hs)-v(xbridge.cehigh_mid)),abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_keep)))),max(abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_mid)),abs(v(xbridge.cehigh_mid)-v(xbridge.cehigh_keep))))}

.options method=trap reltol=3e-4 abstol=1e-11 vntol=1e-5
.tran 1n 52u 0 1n

.control
run
let iload = (v(ce)-v(interface))/4k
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

* largest device voltage in each state and for 300 ns after each phase edge
compose starts values 0.3u 2.2u 3.0u 3.1u 3.4u 23.1u 23.4u 28.1u 28.4u 48.1u 48.2u 48.5u
compose stops values 1.0u 3.0u 3.3u 3.4u 23.1u 23.4u 28.1u 28.4u 48.1u 48.4u 48.5u 52u
let index = 0
let overall = 0
set overall_device = none
set overall_window = none
foreach window idle_pump_off idle release_edge cathodic_edge cathodic gap_edge gap anodic_edge anodic open_edge short_edge short
  let mask = (time ge starts[index]) and (time le stops[index])
  let top = 0
  set top_device = none
  foreach monitor stress_midrail_copy_we stress_midrail_keep_we stress_midrail_copy_ce stress_midrail_keep_ce stress_midrail_sel_we stress_midrail_sel_ce stress_midrail_sel_pump stress_midrail_diode_upper stress_midrail_diode_lower stress_midrail_diode_vddf stress_driver_ce_latch_on_p stress_driver_ce_latch_on_n stress_driver_ce_latch_off_p stress_driver_ce_latch_off_n stress_driver_ce_off_pull stress_driver_ce_on_pull stress_driver_ce_hold stress_driver_ce_held_p stress_driver_ce_held_n stress_driver_ce_held_reset stress_driver_source_latch_on_p stress_driver_source_latch_on_n stress_driver_source_latch_off_p stress_driver_source_latch_off_n stress_driver_source_off_pull stress_driver_source_on_pull stress_driver_source_hold stress_driver_source_held_p stress_driver_source_held_n stress_driver_source_held_reset stress_bridge_high_copy_we stress_bridge_high_keep_we stress_bridge_low_copy_we stress_bridge_low_keep_we stress_bridge_high_copy_ce stress_bridge_high_keep_ce stress_bridge_low_copy_ce stress_bridge_low_keep_ce stress_bridge_below_hi_we_p stress_bridge_below_hi_we_n stress_bridge_below_hi_ce_p stress_bridge_below_hi_ce_n stress_bridge_below_lo_we_p stress_bridge_below_lo_we_n stress_bridge_below_lo_ce_p stress_bridge_below_lo_ce_n stress_bridge_sink_stack stress_bridge_sink_on_p stress_bridge_sink_on_n stress_bridge_sink_off_p stress_bridge_sink_off_n stress_bridge_sink_rest_cmd stress_bridge_sink_rest_side stress_bridge_sink_rest_pump stress_bridge_sink_follow_side stress_bridge_sink_follow_cmd stress_bridge_sink_keep_cmd stress_bridge_sink_keep_side stress_bridge_sink_keep_on stress_bridge_short_switch stress_bridge_short_stack stress_bridge_short_keep_cmd stress_bridge_short_keep_side stress_bridge_short_keep_on stress_bridge_celow_switch stress_bridge_celow_stack stress_bridge_celow_up stress_bridge_celow_down stress_bridge_celow_hold_cmd stress_bridge_celow_hold stress_bridge_celow_held_p stress_bridge_celow_held_n stress_bridge_celow_on_p stress_bridge_celow_on_n stress_bridge_celow_off_p stress_bridge_celow_off_n stress_bridge_celow_clear stress_bridge_celow_rest_cmd stress_bridge_celow_rest_side stress_bridge_celow_rest_pump stress_bridge_celow_follow_side stress_bridge_celow_follow_cmd stress_bridge_celow_keep_cmd stress_bridge_celow_keep_side stress_bridge_celow_keep_on stress_bridge_source_stack stress_bridge_source_well_src stress_bridge_source_well_we stress_bridge_source_rest_cmd stress_bridge_source_rest_side stress_bridge_source_follow_cmd stress_bridge_source_follow_side stress_bridge_source_keep_cmd stress_bridge_source_keep_side stress_bridge_cehigh_switch stress_bridge_cehigh_stack stress_bridge_cehigh_well_mid stress_bridge_cehigh_well_ce stress_bridge_edge_nor_p1 stress_bridge_edge_nor_p2 stress_bridge_edge_nor_n1 stress_bridge_edge_nor_n2 stress_bridge_edge_inv_p stress_bridge_edge_inv_n stress_bridge_cehigh_rest_cmd stress_bridge_cehigh_rest_side stress_bridge_cehigh_follow_cmd stress_bridge_cehigh_follow_side stress_bridge_cehigh_keep_cmd stress_bridge_cehigh_keep_side stress_bridge_cehigh_keep_on
    let value = vecmax(v($monitor)*mask)
    if value > top
      let top = value
      set top_device = $monitor
    end
  end
  echo stress_$window = $&top
  echo worst device in $window is $top_device
  if top > overall
    let overall = top
    set overall_device = $top_device
    set overall_window = $window
  end
  let index = index + 1
end
echo stress_largest = $&overall
echo worst device overall is $overall_device in $overall_window
.endc
.end
