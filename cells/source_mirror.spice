.subckt source_mirror copy src hs hsb vpump vmid vdd vss

* input, self-biased cascode on VPUMP
xbias mirror bias vss rppd w=1u l=40u b=0                       $ 10 kohm, 0.3 V at full scale
xin_mirror input_tap mirror vpump vpump sg13_hv_pmos w=80u l=2u ng=40    $ 40 fingers of 2 um, 160 um2
xin_cascode mirror bias input_tap vpump sg13_hv_pmos w=60u l=1u ng=4      $ short, for little gate charge at enable

* stack down to the copy node
* the diode-connected shield splits the drop with the stacked device, which otherwise sees
* 3.7 V and adds 2% of impact-ionization current to the copy at fast
xshield bias bias shield vss sg13_hv_nmos w=20u l=1u ng=4
xstack shield vdd copy vss sg13_hv_nmos w=20u l=1u ng=4              $ copy node near VDD - 1.2 V at full scale

* output, gain 5
xout_mirror output_tap mirror vpump vpump sg13_hv_pmos w=400u l=2u ng=200   $ 5 x the input
xout_cascode output_top cascode output_tap vpump sg13_hv_pmos w=300u l=1u ng=20

* output shield
* at an anodic edge that finds WE low, src dips to about VMID - 0.5 V before this output conducts. the shield
* turns off as src falls, so the cascode drain stays a source-gate voltage above VDD. its well follows the
* higher of source and drain
xout_shield src vdd output_top shield_well sg13_hv_pmos w=200u l=0.4u ng=20   $ under 4 mV at 150 uA near the compliance limit
xshield_well_top shield_well src output_top shield_well sg13_hv_pmos w=1u l=0.4u ng=1   $ well charge only
xshield_well_src shield_well output_top src shield_well sg13_hv_pmos w=1u l=0.4u ng=1   $ well charge only

* output switch, hs low is on
xoutput_on cascode hs bias vpump sg13_hv_pmos w=2u l=0.4u ng=1
* the off device lifts a 300 um cascode gate within a few ns of the driver's turn-off, so the mirror stops about
* when the bridge's stacked gate returns to vmid. a smaller one let src charge for 10 ns after the enable fell
xoutput_off cascode hsb vpump vpump sg13_hv_pmos w=8u l=0.4u ng=1
.ends
