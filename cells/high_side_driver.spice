.subckt high_side_driver in inb out outb vpump vmid vdd vss

* coupling into the latch
Xkick_on in latch_on cap_cmim w=10u l=10u   $ 150 fF, about 2.5 V of kick into the latch
Xkick_off inb latch_off cap_cmim w=10u l=10u   $ 150 fF

* latch between vmid and vpump
* the latch is weak so that the coupled edge flips it, and its off side is the stronger one,
* so it settles off at power-up and while vpump ramps
Xlatch_on_p latch_on latch_off vpump vpump sg13_hv_pmos w=0.5u l=6u ng=1   $ weakest, the edge must overcome it
Xlatch_on_n latch_on latch_off vmid vss sg13_hv_nmos w=0.5u l=3u ng=1   $ off side strong
Xlatch_off_p latch_off latch_on vpump vpump sg13_hv_pmos w=0.5u l=3u ng=1   $ off side strong
Xlatch_off_n latch_off latch_on vmid vss sg13_hv_nmos w=0.5u l=6u ng=1   $ weakest

* gate drive, fast off
* it also takes the miller current of a forced electrode that jumps as the opposite short opens, so the gate stays
* within 0.15 V of vpump
Xoff_pull out latch_on vpump vpump sg13_hv_pmos w=12u l=0.4u ng=1   $ turns a 100 um gate off in a few ns

* bounded turn-on
* with the miller capacitor from the electrode this sets the edge rate of the switch
Xon_pull out latch_on vmid vss sg13_hv_nmos w=0.5u l=10u ng=1   $ long, bounds the turn-on current

* hold at vmid once the switch is fully on
* the detector runs from latch_on, so it is dead while off, and it is long because its input rests on the miller plateau
Xhold out held vmid vss sg13_hv_nmos w=2u l=0.45u ng=1   $ holds the gate against a forced electrode
Xheld_p held out latch_on vpump sg13_hv_pmos w=0.5u l=4u ng=1   $ crowbar below 1 uA on the plateau
Xheld_n held out vmid vss sg13_hv_nmos w=0.5u l=4u ng=1   $ crowbar below 1 uA on the plateau
Xheld_reset held latch_off vmid vss sg13_hv_nmos w=1u l=0.45u ng=1   $ releases the hold at turn-off

* buffered complement, the off command of the source mirror
* the wire into the core carries about 160 fF, which would take too much of the latch's kick
Xbuffer_p outb latch_off vpump vpump sg13_hv_pmos w=2u l=0.4u ng=1   $ lifts 170 fF in a few ns
Xbuffer_n outb latch_off vmid vss sg13_hv_nmos w=1u l=0.45u ng=1   $ pulls 170 fF in a few ns

.ends high_side_driver
