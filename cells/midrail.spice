.subckt midrail vpump we ce hr vmid vmidf vddf vdd vss

* electrode copies clamped at vmid
* the copy passes the electrode only above vmid, and the keeper, gated by the electrode itself, holds it at vmid below
Xcopy_we we vmid copy_we copy_we sg13_hv_pmos w=2u l=0.4u ng=1   $ gate loads only
Xkeep_we vmid we copy_we copy_we sg13_hv_pmos w=1u l=0.4u ng=1   $ holds the copy against leakage
Xcopy_ce ce vmid copy_ce copy_ce sg13_hv_pmos w=2u l=0.4u ng=1   $ gate loads only
Xkeep_ce vmid ce copy_ce copy_ce sg13_hv_pmos w=1u l=0.4u ng=1   $ holds the copy against leakage

* highest of vpump and the electrode copies
* the pump side is gated from vmid and always conducts, because a pair gated from each other opens with ce at
* vpump and lets the divider drain hr; an electrode forced above vpump therefore feeds the rail as well as hr
Xsel_we hr vpump copy_we hr sg13_hv_pmos w=8u l=0.4u ng=1   $ carries a forced electrode into hr
Xsel_ce hr vpump copy_ce hr sg13_hv_pmos w=8u l=0.4u ng=1   $ carries a forced electrode into hr
Xsel_pump hr vmid vpump hr sg13_hv_pmos w=4u l=0.4u ng=1   $ hr within 20 mV of vpump at the divider current

* divider with a replica diode on each side of vmid
* equal resistors and equal diodes at one current put vmid at hr/2, and the lower diode gives vmidf for free
Xres_top hr upper vss rppd w=0.5u l=385u b=0   $ 200 kohm, about 14 uA at 7.2 V
Xdiode_upper vmid vmid upper upper sg13_hv_pmos w=10.8u l=0.4u ng=1   $ matches the lower diode
Xdiode_lower vmidf vmidf vmid vmid sg13_hv_pmos w=10.8u l=0.4u ng=1   $ low density, so the stacked pmos sit just above vmid at their current
Xres_bottom vmidf vss vss rppd w=0.5u l=385u b=0   $ 200 kohm
Xcap_top hr vmid cap_cmim w=141u l=141u   $ 30 pF
Xcap_bottom vmid vss cap_cmim w=141u l=141u   $ 30 pF
Xcap_follow vmidf vmid cap_cmim w=35u l=35u   $ 1.8 pF against gate steps

* nmos follower gate level
Xres_follow hr vddf vss rppd w=0.5u l=800u b=0   $ about 5 uA at 7.2 V
Xdiode_vddf vddf vddf vdd vss sg13_hv_nmos w=0.8u l=0.45u ng=1   $ density of the sink stack at 150 uA
Xcap_vddf vddf vdd cap_cmim w=35u l=35u   $ 1.8 pF against gate steps

.ends midrail
