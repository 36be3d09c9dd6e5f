.subckt pump clk en vpump vdd vss

* clock gate
* both phases sit high while en is low, so both bottom plates rest low
Xgate_a_pclk phase_a clk vdd vdd sg13_hv_pmos w=4u l=0.4u ; 1 ns edges into the driver gates
Xgate_a_pen phase_a en vdd vdd sg13_hv_pmos w=4u l=0.4u
Xgate_a_nclk phase_a clk gate_mid vss sg13_hv_nmos w=4u l=0.45u
Xgate_b_pin phase_b phase_a vdd vdd sg13_hv_pmos w=4u l=0.4u
Xgate_b_pen phase_b en vdd vdd sg13_hv_pmos w=4u l=0.4u
Xgate_b_nin phase_b phase_a gate_mid vss sg13_hv_nmos w=4u l=0.45u
Xgate_nen gate_mid en vss vss sg13_hv_nmos w=8u l=0.45u ; shared by both pull-downs

* bottom-plate drivers
* the drivers switch hard; the charge per half-cycle is bounded in the transfer path instead
* because a current-limited bottom plate cannot pull its top plate away from a cross-coupled
* switch that is still on, so both tops stay pinned until vpump sags
Xdrive_a_p bottom_a phase_a vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4 ; 40 mV at 400 uA
Xdrive_a_n bottom_a phase_a vss vss sg13_hv_nmos w=20u l=0.45u ng=2
Xdrive_b_p bottom_b phase_b vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4
Xdrive_b_n bottom_b phase_b vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* threshold-referenced bias, about 10 uA while enabled
Xref_sense ref_a ref_s vss vss sg13_hv_nmos w=4u l=1u ; vgs near threshold sets 10 uA in 80 kohm
Xref_follow ref_f ref_a ref_s vss sg13_hv_nmos w=4u l=1u
Xref_enable ref_g en ref_f vss sg13_hv_nmos w=4u l=0.45u
Xref_diode ref_g ref_g vdd vdd sg13_hv_pmos w=4u l=1u
Xref_mirror ref_a ref_g vdd vdd sg13_hv_pmos w=4u l=1u
Xref_start ref_a ref_a vdd vdd sg13_hv_pmos w=0.3u l=10u ; diode, 0.3 uA once the loop runs
Xref_res ref_s vss vss rppd w=0.5u l=158u b=0

* transfer limit
* limit_low biases the limit cascode, which takes most of rail - vpump on the first edges
* after enable, when a boosted plate near 2 x vdd faces vpump still at vdd - 0.5 V
Xsink limit_mid ref_s vss vss sg13_hv_nmos w=4u l=1u
Xsink_cascode limit_low vdd limit_mid vss sg13_hv_nmos w=4u l=0.45u
Xlimit_drop limit_low limit_low limit_gate rail sg13_hv_pmos w=10u l=0.4u ; keeps sink cascode under 3.9 V
Xlimit_diode limit_gate limit_gate rail rail sg13_hv_pmos w=10u l=0.4u
Xlimit limit_source limit_gate rail rail sg13_hv_pmos w=360u l=0.4u ng=18 ; 36 x bias, about 40 pC a half-cycle
Xlimit_cascode vpump limit_low limit_source limit_source sg13_hv_pmos w=400u l=0.4u ng=20 ; 40 ohm in steady state
Xlimit_ramp rail limit_gate cap_cmim w=25.8u l=25.8u ; 1 pF, limit ramps while the flying caps top up

* flying and storage capacitors, 150 pF each
Xfly_a top_a bottom_a cap_cmim w=316.2u l=316.2u
Xfly_b top_b bottom_b cap_cmim w=316.2u l=316.2u
Xstore vpump vss cap_cmim w=316.2u l=316.2u

* cross-coupled switches
Xcharge_a top_a top_b vdd vss sg13_hv_nmos w=20u l=0.45u ng=2 ; recharges 40 pC within a few ns
Xcharge_b top_b top_a vdd vss sg13_hv_nmos w=20u l=0.45u ng=2
Xtransfer_a top_a top_b rail rail sg13_hv_pmos w=40u l=0.4u ng=4 ; 40 mV at 400 uA, wider costs shoot-through
Xtransfer_b top_b top_a rail rail sg13_hv_pmos w=40u l=0.4u ng=4

* flying cap precharge
* gated by rail, so these conduct only while the pump is idle and rail sits near vdd;
* each well is on its own top plate, so the vdd junction cannot lift rail and stall the precharge
Xprecharge_a top_a rail vdd top_a sg13_hv_pmos w=40u l=0.4u ng=4 ; within 0.15 V of vdd in 10 us
Xprecharge_b top_b rail vdd top_b sg13_hv_pmos w=40u l=0.4u ng=4

* rail hold while disabled
Xhold vpump vpump vdd vpump sg13_hv_pmos w=100u l=0.5u ng=10 ; under 0.5 V drop at 16 uA, ss, -20 C

.ends pump
