.subckt rail_discharge vpump vmid vdd vss

* vmid against vdd
* the pair shares one tail from vpump, gated by vdd, so it draws nothing while the pump is off and keeps running
* once vdd has gone; the sense side wins once vmid rises above vdd, which happens only when vdd falls faster than vpump
Xtail tail vdd vpump vpump sg13_hv_pmos w=0.3u l=10u   $ about 3 uA with vpump at 2 x vdd
Xsense sense_top vdd tail tail sg13_hv_pmos w=20u l=2u   $ weak inversion at the tail current, so 90 mV a decade
Xreference reference_top vmid tail tail sg13_hv_pmos w=20u l=2u   $ matches the sense side
Xsense_cascode sense reference sense_top sense_top sg13_hv_pmos w=4u l=2u   $ holds the pair's drains near 1 V, under 3.9 V
Xreference_cascode reference reference reference_top reference_top sg13_hv_pmos w=4u l=2u   $ matches the sense cascode

* dead zone
* the reference current, mirrored 1.5 times, must be exceeded before any current reaches the excess diode,
* so the dump is cut off while vmid sits below vdd
Xreference_diode reference reference vss vss sg13_hv_nmos w=1u l=2u   $ long, for matching at under 3 uA
Xreference_copy sense reference vss vss sg13_hv_nmos w=1.5u l=2u   $ trip about 15 mV above vdd
Xexcess_diode sense sense vss vss sg13_hv_nmos w=1u l=1u   $ stays off inside the dead zone
Xexcess_copy lift sense vss vss sg13_hv_nmos w=20u l=1u   $ 20 x excess, up to 60 uA

* cascode into the high domain
* its gate is the tail, one pmos drop above vmid, and the body effect costs about that much again, so lift rests
* at vmid while the dump is off and each of the two devices holds about half the rail
Xlift_cascode pull tail lift vss sg13_hv_nmos w=20u l=0.45u   $ wide, so lift stays high while the dump gate falls

* dump from vpump into vdd
* the diode bounds the dump gate within 2 V of vpump; the dump sees vpump - vdd on every pair, as the pump's hold does
Xdump_diode pull pull vpump vpump sg13_hv_pmos w=2u l=0.4u   $ about 1.5 V at 60 uA
Xdump vdd pull vpump vpump sg13_hv_pmos w=100u l=0.4u ng=10   $ 50 x the diode, 2 to 3 mA, 165 pF at over 10 V/us

* dump gate at vdd while the pump is off
* vpump then rests below vdd, and a dump gate held under vpump would let vdd feed the rail through the dump
Xdump_rest pull vpump vdd pull sg13_hv_pmos w=1u l=0.4u   $ off whenever the gate sits under vpump

.ends rail_discharge
