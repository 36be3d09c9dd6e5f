* power-up, idle with the pump off, two enables, loss of the logic supply
.include ../cells/stimulator.spice

* supplies: vdd first, the logic supply well after it, and the logic supply lost first at the end
vsupply vdd_source 0 pwl(0 0 1u 0 11u {vdd})
rsupply vdd_source vdd 1
cdecouple vdd 0 100p
vlogic vddl_source 0 pwl(0 0 40u 0 45u {vddl} 330u {vddl} 335u 0)
rlogic vddl_source vddl 1
cdecouple_logic vddl 0 20p
vreference reference_supply 0 pwl(0 0 1u 0 11u {vdd})
ireference reference_supply iref pwl(0 0 1u 0 11u 10u)

* full scale, trim 0, from a register on the logic supply that is loaded at 50 us
vcode_load code_load 0 pwl(0 0 50u 0 50.003u 1)
bcode code_source 0 v=v(code_load)*v(vddl_source)
rcode0 code_source code0 1k
rcode1 code_source code1 1k
rcode2 code_source code2 1k
rcode3 code_source code3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* pump clock, gated by the system outside the two pulses
vclock clk_run 0 pulse(0 1 255u 3n 3n 97n 200n)
vclock_gate clk_gate 0 pwl(0 0 254u 0 254.01u 1 311u 1 311.01u 0)
bclock_raw clk_raw 0 v=v(clk_run)*v(clk_gate)
bclock clk_source 0 v=v(clk_raw)*v(vddl_source)
rclock clk_source clk 100

* sequencer on the logic supply with phases of 4 us: reset until 60 us, starts at 260 and 290 us
vreset reset_raw 0 pwl(0 0 60u 0 60.003u 1)
vstart start_raw 0 pwl(0 0 260u 0 260.003u 1 260.2u 1 260.203u 0 290u 0 290.003u 1 290.2u 1 290.203u 0)
abridge_in [start_raw reset_raw] [start_bit reset_bit] bridge_in
.model bridge_in adc_bridge(in_low=0.3 in_high=0.7)
asequencer [start_bit reset_bit] [busy_bit pump_bit sink_bit source_bit ce_high_bit ce_low_bit we_low_bit] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_brief.vvp"]
abridge_out [busy_bit pump_bit sink_bit source_bit ce_high_bit ce_low_bit we_low_bit]
+ [busy_raw pump_raw sink_raw source_raw ce_high_raw ce_low_raw we_low_raw] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=3n t_fall=3n)
rbusy busy_raw 0 100k
bpump seq_pump_en 0 v=v(pump_raw)*v(vddl_source)
bsink seq_sink_en 0 v=v(sink_raw)*v(vddl_source)
bsource seq_source_en 0 v=v(source_raw)*v(vddl_source)
bce_high seq_ce_high 0 v=v(ce_high_raw)*v(vddl_source)
bce_low seq_ce_low 0 v=v(ce_low_raw)*v(vddl_source)
bwe_low seq_we_low 0 v=v(we_low_raw)*v(vddl_source)
rpump seq_pump_en pump_en 1k
rsink seq_sink_en sink_en 1k
rsource seq_source_en source_en 1k
rce_high seq_ce_high ce_high 1k
rce_low seq_ce_low ce_low 1k
rwe_low seq_we_low we_low 1k

* electrode pair
vload ce load_ce 0
rsolution load_ce load_layer 4k
cdouble load_layer we 500n
rfaradaic load_layer we 10meg
cwe we 0 2p
cce ce 0 2p

xdut vdd 0 vddl iref clk pump_en sink_en source_en ce_high ce_low we_low
+ code3 code2 code1 code0 trim3 trim2 trim1 trim0 vpump we ce stimulator

.control
set filetype=binary
save v(vpump) v(xdut.vmid) v(we) v(ce) i(vload) v(seq_pump_en) v(seq_sink_en)
tran 10n 360u 0 20n
write startup.raw
quit
.endc
.end
