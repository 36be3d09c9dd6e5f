mirrors block bench: dac, sink mirror and source mirror at full scale
.param vpump={2*vdd} vmid={vpump/2} edge=5n
.options method=gear reltol=1e-4

* supplies and reference
vvdd vdd 0 {vdd}
vvpump vpump 0 {vpump}
vvmid vmid 0 {vmid}
iiref vdd iref 10u

* code 7, 8 at 1 us, 0 at 3 us, 15 at 5 us; dc value is code 15
vcode0 code0 0 dc {vdd} pwl(0 {vdd} 1u {vdd} {1u+edge} 0 5u 0 {5u+edge} {vdd})
vcode1 code1 0 dc {vdd} pwl(0 {vdd} 1u {vdd} {1u+edge} 0 5u 0 {5u+edge} {vdd})
vcode2 code2 0 dc {vdd} pwl(0 {vdd} 1u {vdd} {1u+edge} 0 5u 0 {5u+edge} {vdd})
vcode3 code3 0 dc {vdd} pwl(0 0 1u 0 {1u+edge} {vdd} 3u {vdd} {3u+edge} 0 5u 0 {5u+edge} {vdd})
ecode0b code0b 0 vol='v(vdd)-v(code0)'
ecode1b code1b 0 vol='v(vdd)-v(code1)'
ecode2b code2b 0 vol='v(vdd)-v(code2)'
ecode3b code3b 0 vol='v(vdd)-v(code3)'
rc0 code0 c0 1k
rc1 code1 c1 1k
rc2 code2 c2 1k
rc3 code3 c3 1k
rc0b code0b c0b 1k
rc1b code1b c1b 1k
rc2b code2b c2b 1k
rc3b code3b c3b 1k

* trim, TRIM = 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
etrim0b trim0b 0 vol='v(vdd)-v(trim0)'
etrim1b trim1b 0 vol='v(vdd)-v(trim1)'
etrim2b trim2b 0 vol='v(vdd)-v(trim2)'
etrim3b trim3b 0 vol='v(vdd)-v(trim3)'
rt0 trim0 t0 1k
rt1 trim1 t1 1k
rt2 trim2 t2 1k
rt3 trim3 t3 1k
rt0b trim0b t0b 1k
rt1b trim1b t1b 1k
rt2b trim2b t2b 1k
rt3b trim3b t3b 1k

* phases: pump on at 6 us, cathodic 8 to 14 us, gap of 5 us, anodic from 19 us
vpump_on pump_on 0 dc {vdd} pwl(0 0 6u 0 {6u+edge} {vdd})
vsink_on sink_on 0 dc {vdd} pwl(0 0 8u 0 {8u+edge} {vdd} 14u {vdd} {14u+edge} 0)
esink_onb sink_onb 0 vol='v(vdd)-v(sink_on)'
vsource_on source_on 0 dc 0 pwl(0 0 19u 0 {19u+edge} {vdd})
ehs hs_drive 0 vol='v(vpump)-v(source_on)*(v(vpump)-v(vmid))/v(vdd)'
ehsb hsb_drive 0 vol='v(vmid)+v(source_on)*(v(vpump)-v(vmid))/v(vdd)'
rpe pump_on pump_en 1k
rse sink_on sink_en 1k
rseb sink_onb sink_enb 1k
rhs hs_drive hs 1k
rhsb hsb_drive hsb 1k

* blocks, with wire loads
xdac iref c0 c1 c2 c3 c0b c1b c2b c3b iout vdd 0 dac
vdac iout iin 0
cdac iout 0 80f
xsink iin sink copy t0 t1 t2 t3 t0b t1b t2b t3b sink_en sink_enb pump_en vdd 0 sink_mirror
vcopy copy copy_in 0
ccopy copy 0 50f
xsource copy_in src hs hsb vpump vmid vdd 0 source_mirror

* loads at the working levels of the stacked devices
vsink sink 0 {vdd}
vsrc src 0 {vmid}

.control
set noaskquit
op
let value = v(vdd)
set vs = "$&value"
let value = v(vpump)
set vp = "$&value"
let value = v(vmid)
set vm = "$&value"

* idle, every output off
alter vsink_on dc = 0
alter vpump_on dc = 0
alter vsource_on dc = 0
op
let sink_off_current = -i(vsink)
let source_off_current = i(vsrc)
let copy_off_current = -i(vcopy)
print sink_off_current source_off_current copy_off_current

* full scale, TRIM = 0
alter vsink_on dc = $vs
alter vpump_on dc = $vs
alter vsource_on dc = 0
op
let value = -i(vsink)
set sink = "$&value"
let value = i(vdac)
set dac = "$&value"
let value = v(iref)
set vref = "$&value"
let value = v(iin)
set vin = "$&value"
alter vsink_on dc = 0
alter vsource_on dc = $vs
op
let sink_current = $sink
let source_current = i(vsrc)
let mismatch_percent = 100*abs(source_current - sink_current)/sink_current
let dac_current = $dac
let copy_current = -i(vcopy)
let iref_voltage = $vref
let sink_input_voltage = $vin
let copy_node_voltage = v(copy)
print sink_current source_current mismatch_percent
print dac_current copy_current iref_voltage sink_input_voltage copy_node_voltage

* trim sweep at code 15, two's complement pins
alter vsink_on dc = $vs
alter vsource_on dc = 0
set trim_list = ( )
foreach code -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7
  let bits = $code + 16*($code lt 0)
  let b3 = floor(bits/8)
  let b2 = floor((bits - 8*b3)/4)
  let b1 = floor((bits - 8*b3 - 4*b2)/2)
  let b0 = bits - 8*b3 - 4*b2 - 2*b1
  let level = b0*$vs
  alter vtrim0 dc = $&level
  let level = b1*$vs
  alter vtrim1 dc = $&level
  let level = b2*$vs
  alter vtrim2 dc = $&level
  let level = b3*$vs
  alter vtrim3 dc = $&level
  op
  let value = -i(vsink)
  set trim_list = ( $trim_list "$&value" )
end
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
compose trim_sink values $trim_list
let trim_step = (trim_sink[15] - trim_sink[0])/15
let trim_low_percent = 100*(trim_sink[0]/trim_sink[8] - 1)
let trim_high_percent = 100*(trim_sink[15]/trim_sink[8] - 1)
let trim_line = trim_sink[0] + trim_step*vector(16)
let trim_inl_steps = vecmax(abs(trim_sink - trim_line))
let trim_inl_steps = trim_inl_steps/trim_step
let trim_steps = trim_sink[1,15] - trim_sink[0,14]
let trim_dnl_steps = vecmax(abs(trim_steps - trim_step))
let trim_dnl_steps = trim_dnl_steps/trim_step
print trim_step trim_low_percent trim_high_percent trim_inl_steps trim_dnl_steps

* sink output against its drain, from 0.2 V to VDD
dc vsink 0.2 $vs 0.01
let isink = -i(vsink)
let vmidrange = (0.2 + $vs)/2
meas dc sink_midrange find isink at=$&vmidrange
let sink_floor = 0.98*sink_midrange
meas dc sink_droop_voltage when isink=$&sink_floor cross=1

* source output against its drain, from VMID to VPUMP - 0.2 V
alter vsink_on dc = 0
alter vsource_on dc = $vs
let value = $vp - 0.2
set vtop = "$&value"
dc vsrc $vm $vtop 0.01
let isource = i(vsrc)
let vmidrange = ($vm + $vtop)/2
meas dc source_midrange find isource at=$&vmidrange
let source_floor = 0.98*source_midrange
meas dc source_droop_voltage when isource=$&source_floor cross=last
let source_headroom = $vp - source_droop_voltage
print source_headroom

* code steps and phase sequence
tran 2n 25u 0 10n
let idac = i(vdac)
let isink = -i(vsink)
let isource = i(vsrc)
let icopy = -i(vcopy)
meas tran dac8 avg idac from=2.5u to=3u
meas tran dac15 avg idac from=5.5u to=6u
let bad = (time gt 1u)*(time lt 3u)*(abs(idac - dac8) gt 0.01*dac8)
let dac_settle_7_to_8 = vecmax(time*bad) - 1u
let bad = (time gt 5u)*(time lt 6u)*(abs(idac - dac15) gt 0.01*dac15)
let dac_settle_0_to_15 = vecmax(time*bad) - 5u
meas tran sink_final avg isink from=13u to=14u
let bad = (time gt 8u)*(time lt 14u)*(abs(isink - sink_final) gt 0.01*sink_final)
let sink_settle = vecmax(time*bad) - 8u
meas tran sink_charge integ isink from=8u to=14u
let sink_charge_deficit_percent = 100*(1 - sink_charge/(sink_final*6u))
meas tran copy_final avg icopy from=18u to=19u
let bad = (time gt 14u)*(time lt 19u)*(abs(icopy - copy_final) gt 0.01*copy_final)
let copy_settle = vecmax(time*bad) - 14u
meas tran source_final avg isource from=24u to=25u
let bad = (time gt 19u)*(time lt 25u)*(abs(isource - source_final) gt 0.01*source_final)
let source_settle = vecmax(time*bad) - 19u
meas tran source_charge integ isource from=19u to=25u
let source_charge_deficit_percent = 100*(1 - source_charge/(source_final*6u))
print dac_settle_7_to_8 dac_settle_0_to_15
print sink_settle sink_charge_deficit_percent copy_settle source_settle source_charge_deficit_percent
.endc
.end
