.subckt sink_mirror iin sink copy t0 t1 t2 t3 t0b t1b t2b t3b sink_en sink_enb pump_en vdd vss

* input, self-biased cascode
* the resistor drop sets the cascode gates 0.3 V above the mirror gate at full scale, so every tap
* sits near 0.25 V and the mirror devices stay saturated
xbias iin mirror vss rppd w=1u l=40u b=0                        $ 10 kohm
xin_mirror input_tap mirror vss vss sg13_hv_nmos w=60u l=2u ng=40    $ 40 fingers of 1.5 um, 120 um2
xin_cascode mirror iin input_tap vss sg13_hv_nmos w=40u l=1u ng=8       $ short, for little gate charge at enable

* fixed output, 192 of 200 fingers
xout_mirror output_tap mirror vss vss sg13_hv_nmos w=288u l=2u ng=192   $ 4.8 x the input, overdrive near 0.2 V
xout_cascode output_top cascode output_tap vss sg13_hv_nmos w=192u l=1u ng=32
* the shield takes the drain swing above VDD - 1 V, which keeps impact ionization in the cascode
* from adding 1% of current at a 3.3 V drain
xout_shield sink vdd output_top vss sg13_hv_nmos w=20u l=0.45u ng=4     $ under 30 mV at 150 uA with the drain at 0.6 V

* trim bank, 1 2 4 8 fingers of the input's 40, sign bit inverted
* the switches hang below the shield, so an off switch never blocks more than VDD
xtrim0_mirror trim0_tap mirror vss vss sg13_hv_nmos w=1.5u l=2u ng=1
xtrim0_cascode trim0_top cascode trim0_tap vss sg13_hv_nmos w=1u l=1u ng=1
xtrim0_switch output_top t0 trim0_top vss sg13_hv_nmos w=1u l=0.45u ng=1

xtrim1_mirror trim1_tap mirror vss vss sg13_hv_nmos w=3u l=2u ng=2
xtrim1_cascode trim1_top cascode trim1_tap vss sg13_hv_nmos w=2u l=1u ng=1
xtrim1_switch output_top t1 trim1_top vss sg13_hv_nmos w=1u l=0.45u ng=1

xtrim2_mirror trim2_tap mirror vss vss sg13_hv_nmos w=6u l=2u ng=4
xtrim2_cascode trim2_top cascode trim2_tap vss sg13_hv_nmos w=4u l=1u ng=1
xtrim2_switch output_top t2 trim2_top vss sg13_hv_nmos w=2u l=0.45u ng=1

xtrim3_mirror trim3_tap mirror vss vss sg13_hv_nmos w=12u l=2u ng=8
xtrim3_cascode trim3_top cascode trim3_tap vss sg13_hv_nmos w=8u l=1u ng=2
xtrim3_switch output_top t3b trim3_top vss sg13_hv_nmos w=4u l=0.45u ng=1

* output enable
xsink_pass cascode sink_en iin vss sg13_hv_nmos w=2u l=0.45u ng=1
xsink_pull cascode sink_enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* copy branch, on with pump_en high and sink_en low
xcopy_mirror copy_tap mirror vss vss sg13_hv_nmos w=60u l=2u ng=40    $ same as the input, 120 um2
xcopy_cascode copy_top iin copy_tap vss sg13_hv_nmos w=40u l=1u ng=8
xcopy_gap copy_switch sink_enb copy_top vss sg13_hv_nmos w=10u l=0.45u ng=2    $ also shield the copy cascode
xcopy_pump copy pump_en copy_switch vss sg13_hv_nmos w=10u l=0.45u ng=2
* keepers hold the idle copy node at VDD, so the source mirror's stacked device is off and
* blocks only VPUMP - VDD
xkeep_pump copy pump_en vdd vdd sg13_hv_pmos w=1u l=1u ng=1    $ only leakage to carry
xkeep_sink copy sink_enb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
.ends
