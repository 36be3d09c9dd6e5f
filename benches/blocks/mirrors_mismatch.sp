mirrors mismatch bench: source-to-sink balance at full scale, before and after trim
.param vpump={2*vdd - 0.26} vmid={vpump/2}

* supplies and reference
vvdd vdd 0 {vdd}
vvpump vpump 0 {vpump}
vvmid vmid 0 {vmid}
iiref vdd iref 10u

* code 15
vcode code 0 {vdd}
rc0 code c0 1k
rc1 code c1 1k
rc2 code c2 1k
rc3 code c3 1k
rc0b 0 c0b 1k
rc1b 0 c1b 1k
rc2b 0 c2b 1k
rc3b 0 c3b 1k

* trim pins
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

* phase: cathodic first, then anodic
vsink_on sink_on 0 {vdd}
esink_onb sink_onb 0 vol='v(vdd)-v(sink_on)'
vsource_on source_on 0 0
ehs hs_drive 0 vol='v(vpump)-v(source_on)*(v(vpump)-v(vmid))/v(vdd)'
ehsb hsb_drive 0 vol='v(vmid)+v(source_on)*(v(vpump)-v(vmid))/v(vdd)'
rpe vdd pump_en 1k
rse sink_on sink_en 1k
rseb sink_onb sink_enb 1k
rhs hs_drive hs 1k
rhsb hsb_drive hsb 1k

* blocks
xdac iref c0 c1 c2 c3 c0b c1b c2b c3b iout vdd 0 dac
xsink iout sink copy t0 t1 t2 t3 t0b t1b t2b t3b sink_en sink_enb pump_en vdd 0 sink_mirror
xsource copy src hs hsb vpump vmid vdd 0 source_mirror

* loads at the working levels of the stacked devices
vsink sink 0 {vdd}
vsrc src 0 {vmid}

.control
set noaskquit
op
let value = v(vdd)
set vs = "$&value"

* sink for every trim code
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

* source
alter vsink_on dc = 0
alter vsource_on dc = $vs
op
let source_current = i(vsrc)
compose trim_sink values $trim_list
let sink_current = trim_sink[8]
let untrimmed_mismatch_percent = 100*(source_current - sink_current)/sink_current
let error = abs(trim_sink - source_current)
let smallest = vecmin(error)
let best_trim = mean((error le smallest)*vector(16))*16 - 8
let trimmed_mismatch_percent = 100*smallest/source_current
print sink_current source_current untrimmed_mismatch_percent best_trim trimmed_mismatch_percent
.endc
.end
