.subckt dac iref c0 c1 c2 c3 c0b c1b c2b c3b iout vdd vss

* reference input, self-biased cascode
xref_bias iref ref vss rppd w=0.5u l=65u b=0                    $ 34 kohm, sets the mirror taps near 0.2 V
xref_mirror ref_tap ref vss vss sg13_hv_nmos w=48u l=4u ng=8     $ 10 uA at VGS near 0.7 V, 192 um2 for matching
xref_cascode ref iref ref_tap vss sg13_hv_nmos w=16u l=2u ng=2
xsink_mirror sink_tap ref vss vss sg13_hv_nmos w=48u l=4u ng=8
xsink_cascode bias iref sink_tap vss sg13_hv_nmos w=16u l=2u ng=2

* pmos bias, five units of 2 uA
xbias_resistor mirror bias vss rppd w=0.5u l=58u b=0             $ 0.3 V of cascode margin at 10 uA
xbias_mirror bias_tap mirror vdd vdd sg13_hv_pmos w=17.5u l=3u ng=5
xbias_cascode mirror bias bias_tap vdd sg13_hv_pmos w=17.5u l=1u ng=5

* binary cells, one 3.5 um finger a unit
xcell0_mirror cell0_tap mirror vdd vdd sg13_hv_pmos w=3.5u l=3u ng=1
xcell0_cascode cell0 bias cell0_tap vdd sg13_hv_pmos w=3.5u l=1u ng=1
xcell0_out iout c0b cell0 vdd sg13_hv_pmos w=2u l=0.4u ng=1
xcell0_dump vss c0 cell0 vdd sg13_hv_pmos w=2u l=0.4u ng=1

xcell1_mirror cell1_tap mirror vdd vdd sg13_hv_pmos w=7u l=3u ng=2
xcell1_cascode cell1 bias cell1_tap vdd sg13_hv_pmos w=7u l=1u ng=2
xcell1_out iout c1b cell1 vdd sg13_hv_pmos w=2u l=0.4u ng=1
xcell1_dump vss c1 cell1 vdd sg13_hv_pmos w=2u l=0.4u ng=1

xcell2_mirror cell2_tap mirror vdd vdd sg13_hv_pmos w=14u l=3u ng=4
xcell2_cascode cell2 bias cell2_tap vdd sg13_hv_pmos w=14u l=1u ng=4
xcell2_out iout c2b cell2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xcell2_dump vss c2 cell2 vdd sg13_hv_pmos w=4u l=0.4u ng=1

xcell3_mirror cell3_tap mirror vdd vdd sg13_hv_pmos w=28u l=3u ng=8
xcell3_cascode cell3 bias cell3_tap vdd sg13_hv_pmos w=28u l=1u ng=8
xcell3_out iout c3b cell3 vdd sg13_hv_pmos w=8u l=0.4u ng=2
xcell3_dump vss c3 cell3 vdd sg13_hv_pmos w=8u l=0.4u ng=2
.ends
