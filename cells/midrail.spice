.subckt midrail vpump we ce hr vmid vmidf vddf vdd vss

* electrode copies clamped at vmid
* the copy passes the electrode only above vmid, and the keeper, gated by the electrode itself, holds it at vmid below
Xcopy_we we vmid copy_we copy_we sg13_hv_pmos w=2u l=0.4u ng=1
Xkeep_we vmid we copy_we copy_we sg13_hv_pmos w=1u l=0.4u ng=1
Xcopy_ce ce vmid copy_ce copy_ce sg13_hv_pmos w=2u l=0.4u ng=1
Xkeep_ce vmid ce copy_ce copy_ce sg13_hv_pmos w=1u l=0.4u ng=1

* highest of vpump and the electrode copies
* the pump side is gated from vmid and stays on, because a pair gated from each other opens when ce sits at vpump
* and the divider then drains hr; an electrode forced above vpump sends its current back into the rail
Xsel_we hr vpump copy_we hr sg13_hv_pmos w=8u l=0.4u ng=1
Xsel_ce hr vpump copy_ce hr sg13_hv_pmos w=8u l=0.4u ng=1
Xsel_pump hr vmid vpump hr sg13_hv_pmos w=4u l=0.4u ng=1

* divider with a replica diode on each side of vmid
* equal resistors and equal diodes at one current put vmid at hr/2, and the lower diode gives vmidf for free
Xres_top hr upper vss rppd w=0.5u l=580u b=0
Xdiode_upper vmid vmid upper upper sg13_hv_pmos w=7.2u l=0.4u ng=1
Xdiode_lower vmidf vmidf vmid vmid sg13_hv_pmos w=7.2u l=0.4u ng=1
Xres_bottom vmidf vss vss rppd w=0.5u l=580u b=0
Xcap_top hr vmid cap_cmim w=115u l=115u
Xcap_bottom vmid vss cap_cmim w=115u l=115u
Xcap_follow vmidf vmid cap_cmim w=35u l=35u

* nmos follower gate level, density of the stacked nmos at about 300 uA
Xres_follow hr vddf vss rppd w=0.5u l=800u b=0
Xdiode_vddf vddf vddf vdd vss sg13_hv_nmos w=0.8u l=0.45u ng=1
Xcap_vddf vddf vdd cap_cmim w=35u l=35u

.ends midrail
