hbridge block bench, one pulse at typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/midrail.spice
.include ../../cells/high_side_driver.spice
.include ../../cells/hbridge.spice

.param supply=3.3 edge=3n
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

.options method=gear reltol=3e-4 abstol=1e-11 vntol=1e-5
.tran 1n 49u 0 4n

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
meas tran vmid_error_max max vmid_error from=0.5u to=49u
meas tran vmid_error_min min vmid_error from=0.5u to=49u

let ce_switch_gate = v(vpump)-v(ce_hs)
let source_switch_gate = v(vpump)-v(hs)
meas tran ce_driver_powerup_vsg max ce_switch_gate from=0.3u to=3u
meas tran source_driver_powerup_vsg max source_switch_gate from=0.3u to=3u
meas tran vpump_pump_off avg v(vpump) from=0.8u to=1u
meas tran vmid_pump_off avg v(vmid) from=0.8u to=1u
meas tran ce_low_stacked_gate_pump_off avg v(xbridge.gate_celow) from=0.8u to=1u
.endc
.end
