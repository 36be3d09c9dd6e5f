* compliance of the working electrode in each phase
.include ../cells/stimulator.spice

* supplies and reference, rising from zero so that the run starts with everything off
vsupply vdd_source 0 pwl(0 0 2u {vdd})
rsupply vdd_source vdd 1
cdecouple vdd 0 100p
vlogic vddl_source 0 pwl(0 0 2u 0 2.5u {vddl})
rlogic vddl_source vddl 1
cdecouple_logic vddl 0 20p
vreference reference_supply 0 pwl(0 0 2u {vdd})
ireference reference_supply iref pwl(0 0 2u 10u)

* full scale, trim 0, loaded once the logic supply has settled
vcode code_source 0 pwl(0 0 2.6u 0 2.603u {vddl})
rcode0 code_source code0 1k
rcode1 code_source code1 1k
rcode2 code_source code2 1k
rcode3 code_source code3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* pump clock
vclock clk_source 0 pulse(0 {vddl} 2.5u 3n 3n 97n 200n)
rclock clk_source clk 100

* phases held by the pins: cathodic 8.1 to 32 us, anodic 34.1 to 57 us
vpump_en pump_en_source 0 pwl(0 0 2.6u 0 2.603u {vddl})
rpump_en pump_en_source pump_en 1k
vwe_low we_low_source 0 pwl(0 {vddl} 8u {vddl} 8.003u 0)
rwe_low we_low_source we_low 1k
vce_low ce_low_source 0 pwl(0 {vddl} 8u {vddl} 8.003u 0 34.1u 0 34.103u {vddl})
rce_low ce_low_source ce_low 1k
vsink sink_source 0 pwl(0 0 8.1u 0 8.103u {vddl} 32u {vddl} 32.003u 0)
rsink sink_source sink_en 1k
vce_high ce_high_source 0 pwl(0 0 8.1u 0 8.103u {vddl} 32u {vddl} 32.003u 0)
rce_high ce_high_source ce_high 1k
vsource source_source 0 pwl(0 0 34.1u 0 34.103u {vddl})
rsource source_source source_en 1k

* load with a ramp in series that raises the pair voltage in either phase
vload ce load_ce 0
rsolution load_ce load_ramp 4k
vramp load_ramp load_layer pwl(0 0 10u 0 30u {2*vdd} 32u {2*vdd} 33u 0 36u 0 56u {-2*vdd})
cdouble load_layer we 500n
rfaradaic load_layer we 10meg
cwe we 0 2p
cce ce 0 2p

xdut vdd 0 vddl iref clk pump_en sink_en source_en ce_high ce_low we_low
+ code3 code2 code1 code0 trim3 trim2 trim1 trim0 vpump we ce stimulator

.control
set filetype=binary
save v(we) v(ce) v(vpump) i(vload)
tran 5n 57u 0 10n
write compliance.raw
quit
.endc
.end
