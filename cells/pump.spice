.subckt pump clk en vpump vdd vss

* clock gate
* phase_b is phase_a inverted while en is high, and both are high while en is low,
* so both bottom plates rest low with the clock stopped; the two pull-downs share the en foot
Xgate_a_pclk phase_a clk vdd vdd sg13_hv_pmos w=4u l=0.4u
Xgate_a_pen phase_a en vdd vdd sg13_hv_pmos w=4u l=0.4u
Xgate_a_nclk phase_a clk gate_mid vss sg13_hv_nmos w=4u l=0.45u
Xgate_b_pin phase_b phase_a vdd vdd sg13_hv_pmos w=4u l=0.4u
Xgate_b_pen phase_b en vdd vdd sg13_hv_pmos w=4u l=0.4u
Xgate_b_nin phase_b phase_a gate_mid vss sg13_hv_nmos w=4u l=0.45u
Xgate_nen gate_mid en vss vss sg13_hv_nmos w=8u l=0.45u

* bottom-plate drivers
Xdrive_a_p bottom_a phase_a vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4
Xdrive_a_n bottom_a phase_a vss vss sg13_hv_nmos w=20u l=0.45u ng=2
Xdrive_b_p bottom_b phase_b vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4
Xdrive_b_n bottom_b phase_b vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* threshold-referenced bias, about 10 uA while enabled
* the long start device leaks about 0.5 uA into ref_a, so the loop cannot rest at zero current
Xref_sense ref_a ref_s vss vss sg13_hv_nmos w=4u l=1u
Xref_follow ref_f ref_a ref_s vss sg13_hv_nmos w=4u l=1u
Xref_enable ref_g en ref_f vss sg13_hv_nmos w=4u l=0.45u
Xref_diode ref_g ref_g vdd vdd sg13_hv_pmos w=4u l=1u
Xref_mirror ref_a ref_g vdd vdd sg13_hv_pmos w=4u l=1u
Xref_start ref_a vss vdd vdd sg13_hv_pmos w=0.3u l=50u
Xref_res ref_s vss vss rppd w=0.5u l=158u b=0

* transfer limit
* the transfer path carries at most 40 times the bias, so a flying cap gives at most
* about 40 pC a half-cycle and its top plate stays within about 0.3 V of where it should be
* the second diode drops the sink cascode drain far enough below rail to keep it under 3.9 V,
* and its node biases the limit cascode, which takes most of rail - vpump on the first edges
* after enable, when a boosted plate near 2 x vdd faces vpump still near vdd - 0.5 V
* the 1 pF ramp cap lets the limit rise over the first few cycles after enable, while both
* flying caps are topped up from vdd
Xsink limit_mid ref_s vss vss sg13_hv_nmos w=4u l=1u
Xsink_cascode limit_low vdd limit_mid vss sg13_hv_nmos w=4u l=0.45u
Xlimit_drop limit_low limit_low limit_gate rail sg13_hv_pmos w=10u l=0.4u
Xlimit_diode limit_gate limit_gate rail rail sg13_hv_pmos w=10u l=0.4u
Xlimit limit_source limit_gate rail rail sg13_hv_pmos w=400u l=0.4u ng=20
Xlimit_cascode vpump limit_low limit_source limit_source sg13_hv_pmos w=400u l=0.4u ng=20
Xlimit_ramp rail limit_gate cap_cmim w=25.8u l=25.8u

* flying and storage capacitors, 150 pF each
Xfly_a top_a bottom_a cap_cmim w=316.2u l=316.2u
Xfly_b top_b bottom_b cap_cmim w=316.2u l=316.2u
Xstore vpump vss cap_cmim w=316.2u l=316.2u

* cross-coupled switches
Xcharge_a top_a top_b vdd vss sg13_hv_nmos w=20u l=0.45u ng=2
Xcharge_b top_b top_a vdd vss sg13_hv_nmos w=20u l=0.45u ng=2
Xtransfer_a top_a top_b rail rail sg13_hv_pmos w=40u l=0.4u ng=4
Xtransfer_b top_b top_a rail rail sg13_hv_pmos w=40u l=0.4u ng=4

* flying cap precharge
* the gate sits on rail, so each device conducts only while rail is below vdd; it charges
* both flying caps to within about 0.1 V of vdd in the idle time after power-up, and the
* well on its own top plate keeps vdd from lifting rail through the source junction
Xprecharge_a top_a rail vdd top_a sg13_hv_pmos w=40u l=0.4u ng=4
Xprecharge_b top_b rail vdd top_b sg13_hv_pmos w=40u l=0.4u ng=4

* rail hold while disabled
Xhold vpump vpump vdd vpump sg13_hv_pmos w=100u l=0.5u ng=10

.ends pump
