.subckt hbridge we ce sink src ce_hs sink_en sink_enb source_en source_enb ce_high ce_highb ce_low ce_lowb we_low we_lowb vpump hr vmid vmidf vddf vdd vss

* electrode copies
* high copy is the electrode clamped from below at vmid, low copy the electrode clamped from above at vdd
* each keeper is gated by the electrode itself, so the electrode only ever sees gates and a clamped pass device
Xhigh_copy_we we vmid high_we high_we sg13_hv_pmos w=2u l=0.4u ng=1   $ gate loads only
Xhigh_keep_we vmid we high_we high_we sg13_hv_pmos w=1u l=0.4u ng=1   $ holds the copy against leakage
Xlow_copy_we we vdd low_we vss sg13_hv_nmos w=2u l=0.45u ng=1   $ gate loads only
Xlow_keep_we vdd we low_we vss sg13_hv_nmos w=1u l=0.45u ng=1   $ holds the copy against leakage
Xhigh_copy_ce ce vmid high_ce high_ce sg13_hv_pmos w=2u l=0.4u ng=1   $ gate loads only
Xhigh_keep_ce vmid ce high_ce high_ce sg13_hv_pmos w=1u l=0.4u ng=1   $ holds the copy against leakage
Xlow_copy_ce ce vdd low_ce vss sg13_hv_nmos w=2u l=0.45u ng=1   $ gate loads only
Xlow_keep_ce vdd ce low_ce vss sg13_hv_nmos w=1u l=0.45u ng=1   $ holds the copy against leakage
* a low copy floats while its electrode is within a threshold of vdd, and a neighbouring track moving by volts
* then lifted it above vdd, so each carries a capacitor to ground
Xlow_ballast_we low_we vss cap_cmim w=8u l=8u   $ 100 fF, several times its wiring to other nets
Xlow_ballast_ce low_ce vss cap_cmim w=8u l=8u   $ 100 fF

* low copy clamps
* with ce held just above vdd by a sagging rail, a rising we still lifted low_ce 0.4 V over vdd past its capacitor,
* so each copy is clamped at vdd while it reads high. the clamp gate sits on a lightly fed pmos diode from vdd, and
* the feed runs only while the copy reads high, so an electrode well under vdd draws nothing from it
Xlow_bias_we low_bias_we low_bias_we vdd vdd sg13_hv_pmos w=20u l=1u ng=2   $ lightly fed, so the clamp current rises steeply above vdd
Xlow_sink_we vss below_lo_we low_bias_we vdd sg13_hv_pmos w=0.5u l=10u ng=1   $ about 2 uA while the copy reads high
Xlow_clamp_we low_we low_bias_we vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1   $ 1/40 of the diode, 0.1 uA below vdd, 1 uA at 0.2 V over it
Xlow_bias_ce low_bias_ce low_bias_ce vdd vdd sg13_hv_pmos w=20u l=1u ng=2   $ lightly fed, so the clamp current rises steeply above vdd
Xlow_sink_ce vss below_lo_ce low_bias_ce vdd sg13_hv_pmos w=0.5u l=10u ng=1   $ about 2 uA while the copy reads high
Xlow_clamp_ce low_ce low_bias_ce vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1   $ 1/40 of the diode, 0.1 uA below vdd, 1 uA at 0.2 V over it

* side of the reference, high domain
* the pull-up is long because the high copy can sit a volt under hr for a whole phase and any current here ends in vmid
Xbelow_hi_we_p below_hi_we high_we hr hr sg13_hv_pmos w=0.5u l=6u ng=1   $ under 0.1 uA into vmid
Xbelow_hi_we_n below_hi_we high_we vmid vss sg13_hv_nmos w=2u l=0.45u ng=1   $ threshold about 1 V over vmid
Xbelow_hi_ce_p below_hi_ce high_ce hr hr sg13_hv_pmos w=0.5u l=6u ng=1   $ under 0.1 uA into vmid
Xbelow_hi_ce_n below_hi_ce high_ce vmid vss sg13_hv_nmos w=2u l=0.45u ng=1   $ threshold about 1 V over vmid
* ce leaps by volts in a few ns when the ce low switch lets go of a forced electrode, and its wiring lifted the
* weakly held node 0.25 V above hr, 3.9 V over vmid, before the nmos could pull it down
Xbelow_ballast_ce below_hi_ce hr cap_cmim w=6u l=6u   $ 54 fF, halves the lift and adds about 5 ns to the rising edge

* side of the reference, vdd domain
Xbelow_lo_we_p below_lo_we low_we vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1   $ threshold near vdd - 0.8 V
Xbelow_lo_we_n below_lo_we low_we vss vss sg13_hv_nmos w=0.5u l=1u ng=1   $ weak, raises the threshold
Xbelow_lo_ce_p below_lo_ce low_ce vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1   $ threshold near vdd - 0.8 V
Xbelow_lo_ce_n below_lo_ce low_ce vss vss sg13_hv_nmos w=0.5u l=1u ng=1   $ weak, raises the threshold

* we sink stack
Xsink_stack we gate_sink sink vss sg13_hv_nmos w=20u l=0.45u ng=2   $ 150 uA at the replica density of vddf

* sink enable in the high domain
* a weak latch flipped by the coupled enable edges, skewed to the off state for power-up.
* the kicks come from inverters on vmid, so they shrink with the latch span. a forced ce can pull vpump down to
* about 4 V in the phase, and a kick of the full vdd then drove the latch nodes a volt beyond hr and vmid
Xsink_push_on_p sink_push_on sink_enb vmid vmid sg13_hv_pmos w=2u l=0.4u ng=1   $ kick edge in about 2 ns
Xsink_push_on_n sink_push_on sink_enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ kick edge in about 2 ns
Xsink_push_off_p sink_push_off sink_en vmid vmid sg13_hv_pmos w=2u l=0.4u ng=1   $ kick edge in about 2 ns
Xsink_push_off_n sink_push_off sink_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ kick edge in about 2 ns
Xsink_kick_on sink_push_on sink_on cap_cmim w=18u l=18u   $ 480 fF, flips the latch against up to 80 fF of wiring
Xsink_kick_off sink_push_off sink_off cap_cmim w=18u l=18u   $ 480 fF
Xsink_on_p sink_on sink_off hr hr sg13_hv_pmos w=0.5u l=10u ng=1   $ weakest, skews to off
Xsink_on_n sink_on sink_off vmid vss sg13_hv_nmos w=0.5u l=6u ng=1   $ off side strong
Xsink_off_p sink_off sink_on hr hr sg13_hv_pmos w=0.5u l=6u ng=1   $ off side strong
Xsink_off_n sink_off sink_on vmid vss sg13_hv_nmos w=0.5u l=10u ng=1   $ weakest
* the kick leaves the off node about 0.7 V above vmid on the drawn wiring, and the weak latch takes some 50 ns to
* pull it down, so the follower and rest devices are commanded from the on node through an inverter that switches
* as soon as the on node clears vmid by a threshold
Xsink_cmd_p sink_cmd sink_on hr hr sg13_hv_pmos w=0.5u l=2u ng=1   $ only lifts gate loads at turn-off
Xsink_cmd_n sink_cmd sink_on vmid vss sg13_hv_nmos w=2u l=0.45u ng=1   $ engages the follower in about 1 ns

* sink stacked gate, rest at vdd
* the pmos rest device takes over when the pump is off and hr is too low for the nmos ones
* the nmos rest devices are weak on purpose. wider ones drop the gate and the middle node by 1.3 V in under
* 1 ns when we falls past the reference with the sink on, and the transient stops at that edge
Xsink_rest_cmd vdd sink_cmd gate_sink vss sg13_hv_nmos w=0.5u l=2u ng=1   $ returns the gate in about 3 ns
Xsink_rest_side vdd below_hi_we gate_sink vss sg13_hv_nmos w=0.5u l=2u ng=1   $ returns the gate in about 3 ns
Xsink_rest_pump gate_sink high_we vdd gate_sink sg13_hv_pmos w=2u l=0.4u ng=1   $ only works with the pump off
* the command device sits on vddf, so the link node stays there while the sink is on
Xsink_follow_cmd sink_link sink_cmd vddf vddf sg13_hv_pmos w=4u l=0.4u ng=1   $ 1 V of drive from vddf
Xsink_follow_side gate_sink below_hi_we sink_link vddf sg13_hv_pmos w=4u l=0.4u ng=1   $ 1 V of drive from vddf

* sink keeper
* the keepers of the nmos stacks and of ce high tie their inner node to the middle node while the stack
* conducts, so that node never floats below its rail
Xsink_keep_cmd sink_keep sink_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ holds the middle node against leakage
Xsink_keep_side sink_keep we sink vss sg13_hv_nmos w=2u l=0.45u ng=1   $ holds the middle node against leakage
Xsink_keep_on sink_keep sink_en sink vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ logic, minimum

* we short stack
Xshort_switch short_mid short_gate vss vss sg13_hv_nmos w=40u l=0.45u ng=4   $ 8 mA in triode
Xshort_stack we gate_short short_mid vss sg13_hv_nmos w=40u l=0.45u ng=4   $ 8 mA in triode

* we short gate drive
* the short can close on an open or forced we at the rail, so the switch turns on through a long pull-up
Xshort_up short_gate we_lowb vdd vdd sg13_hv_pmos w=1u l=10u ng=1   $ long, bounds the turn-on current
Xshort_down short_gate we_lowb vss vss sg13_hv_nmos w=1u l=1u ng=1   $ bounds the release of a forced we, holds the gate within 0.2 V
Xmiller_short we short_gate cap_cmim w=12u l=12u   $ 216 fF, we edge near 40 V/us at typical

* short enable in the high domain, a copy of the sink latch
* the short only closes and opens with vpump at its level, so this latch keeps the full kick, which the follower
* needs within a few ns of the enable. inverters on vdd give the kick a sharp edge, because the shifter's weak
* pull-up slowed it enough on the drawn wiring that the switch conducted before the follower engaged
Xshort_push_on_p short_push_on we_lowb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ kick edge in about 2 ns
Xshort_push_on_n short_push_on we_lowb vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ kick edge in about 2 ns
Xshort_push_off_p short_push_off we_low vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ kick edge in about 2 ns
Xshort_push_off_n short_push_off we_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ kick edge in about 2 ns
Xshort_kick_on short_push_on short_on cap_cmim w=18u l=18u   $ 480 fF, flips the latch against up to 80 fF of wiring
Xshort_kick_off short_push_off short_off cap_cmim w=18u l=18u   $ 480 fF
Xshort_on_p short_on short_off hr hr sg13_hv_pmos w=0.5u l=10u ng=1   $ weakest, skews to off
Xshort_on_n short_on short_off vmid vss sg13_hv_nmos w=0.5u l=6u ng=1   $ off side strong
Xshort_off_p short_off short_on hr hr sg13_hv_pmos w=0.5u l=6u ng=1   $ off side strong
Xshort_off_n short_off short_on vmid vss sg13_hv_nmos w=0.5u l=10u ng=1   $ weakest
* commanded from the on node, as for the sink
Xshort_cmd_p short_cmd short_on hr hr sg13_hv_pmos w=0.5u l=2u ng=1   $ only lifts gate loads at turn-off
Xshort_cmd_n short_cmd short_on vmid vss sg13_hv_nmos w=2u l=0.45u ng=1   $ engages the follower in about 1 ns

* we short stacked gate, rest at vdd
Xshort_rest_cmd vdd short_cmd gate_short vss sg13_hv_nmos w=0.5u l=2u ng=1   $ returns the gate in about 3 ns
Xshort_rest_side vdd below_hi_we gate_short vss sg13_hv_nmos w=0.5u l=2u ng=1   $ returns the gate in about 3 ns
Xshort_rest_pump gate_short high_we vdd gate_short sg13_hv_pmos w=2u l=0.4u ng=1   $ only works with the pump off
Xshort_follow_cmd short_link short_cmd vddf vddf sg13_hv_pmos w=4u l=0.4u ng=1   $ 1 V of drive from vddf
Xshort_follow_side gate_short below_hi_we short_link vddf sg13_hv_pmos w=4u l=0.4u ng=1   $ 1 V of drive from vddf
* released by the switch gate for the same reason as the ce low keeper
Xshort_keep_cmd short_keep short_gate vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ holds the middle node through the pre-edge
Xshort_keep_side short_keep we short_mid vss sg13_hv_nmos w=2u l=0.45u ng=1   $ holds the middle node against leakage
Xshort_keep_on short_keep short_gate short_mid vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ logic, minimum

* ce low stack
Xcelow_switch celow_mid celow_gate vss vss sg13_hv_nmos w=40u l=0.45u ng=4   $ 8 mA in triode
Xcelow_stack ce gate_celow celow_mid vss sg13_hv_nmos w=40u l=0.45u ng=4   $ 8 mA in triode, 300 uA edge current at the vddf density

* ce low gate drive
* the long pull-up and the miller capacitor from ce bound the falling edge of ce, the hold closes the switch fully after it
Xcelow_up celow_gate ce_lowb vdd vdd sg13_hv_pmos w=1u l=10u ng=1   $ long, bounds the turn-on current
Xcelow_down celow_gate ce_lowb vss vss sg13_hv_nmos w=4u l=0.45u ng=1   $ holds the gate against a forced ce
Xcelow_hold_cmd celow_hold ce_lowb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1   $ full gate once held
Xcelow_hold celow_gate celow_held celow_hold vdd sg13_hv_pmos w=4u l=0.4u ng=1   $ full gate once held
Xcelow_held_p celow_held celow_gate vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1   $ threshold above the miller plateau
Xcelow_held_n celow_held celow_gate vss vss sg13_hv_nmos w=0.5u l=1u ng=1   $ weak, raises the threshold
Xmiller_low ce celow_gate cap_cmim w=12u l=12u   $ 216 fF, ce edge near 40 V/us at typical

* ce low edge in the high domain
* set by the rising enable and cleared once ce is below the reference, so a forced ce later finds the stack in triode.
* only the on side is coupled, so a falling enable on a cleared latch is held by the clear device instead of overshooting.
Xcelow_push_p celow_push ce_lowb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ sharp kick edge, as for the short
Xcelow_push_n celow_push ce_lowb vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ sharp kick edge, as for the short
Xcelow_kick celow_push celow_on cap_cmim w=13u l=13u   $ 250 fF, small so the clear device can absorb a falling edge
Xcelow_on_p celow_on celow_off hr hr sg13_hv_pmos w=0.5u l=4u ng=1   $ weak, the edge must overcome it
Xcelow_on_n celow_on celow_off vmid vss sg13_hv_nmos w=0.5u l=4u ng=1   $ weak
Xcelow_off_p celow_off celow_on hr hr sg13_hv_pmos w=0.5u l=4u ng=1   $ weak
Xcelow_off_n celow_off celow_on vmid vss sg13_hv_nmos w=1u l=0.45u ng=1   $ off side strong
Xcelow_clear celow_on below_hi_ce vmid vss sg13_hv_nmos w=4u l=0.45u ng=1   $ beats the latch and absorbs the falling kick

* ce low stacked gate
* the follower must lift the gate before the switch reaches its threshold, about 15 ns after the enable. an early
* gate is harmless, because the keeper still holds the middle node and takes the stack's current into vdd
Xcelow_rest_cmd vdd celow_off gate_celow vss sg13_hv_nmos w=2u l=0.45u ng=1   $ moves a 40 um gate in ns
Xcelow_rest_side vdd below_hi_ce gate_celow vss sg13_hv_nmos w=2u l=0.45u ng=1   $ moves a 40 um gate in ns
Xcelow_rest_pump gate_celow high_ce vdd gate_celow sg13_hv_pmos w=2u l=0.4u ng=1   $ only works with the pump off
Xcelow_follow_side celow_link below_hi_ce vddf vddf sg13_hv_pmos w=2u l=0.4u ng=1   $ lifts a 40 um gate in about 10 ns
Xcelow_follow_cmd gate_celow celow_off celow_link vddf sg13_hv_pmos w=2u l=0.4u ng=1   $ lifts a 40 um gate in about 10 ns

* ce low keeper
* released by the switch gate rather than the enable, so it holds the middle node until the switch conducts
Xcelow_keep_cmd celow_keep celow_gate vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1   $ holds the middle node within 0.15 V of vdd against the stack's edge current
Xcelow_keep_side celow_keep ce celow_mid vss sg13_hv_nmos w=6u l=0.45u ng=1   $ as wide as its command device
Xcelow_keep_on celow_keep celow_gate celow_mid vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ logic, minimum

* we source stack
Xsource_stack we gate_source src well_source sg13_hv_pmos w=50u l=0.4u ng=4   $ 150 uA just above vmid with the vmidf replica
Xsource_well_src well_source we src well_source sg13_hv_pmos w=1u l=0.4u ng=1   $ well charge only
Xsource_well_we well_source src we well_source sg13_hv_pmos w=1u l=0.4u ng=1   $ well charge only

* source stacked gate, rest at vmid
* the source mirror runs on for 8 to 12 ns after source_en falls, until its driver has turned it off, and src
* sits a source-gate voltage above the stacked gate meanwhile. the rest device therefore returns the gate over
* some 40 ns, so src stays near vmid with we low
Xsource_rest_cmd gate_source source_en vmid vmid sg13_hv_pmos w=0.5u l=10u ng=1   $ returns a 50 um gate in about 40 ns
Xsource_rest_side gate_source below_lo_we vmid vmid sg13_hv_pmos w=2u l=0.4u ng=1   $ moves a 50 um gate in ns
Xsource_follow_cmd source_link source_enb vmidf vmid sg13_hv_pmos w=4u l=0.4u ng=1   $ moves a 50 um gate in ns
Xsource_follow_side gate_source low_we source_link vmid sg13_hv_pmos w=4u l=0.4u ng=1   $ moves a 50 um gate in ns

* source keeper
* the command device is gated from the vdd domain, so a shield on vddf holds its drain near vdd. without it the
* device opens whenever src sits a threshold above vdd, as it does from the handover until we passes vmid,
* and drains the source current into vmid
Xsource_keep_cmd source_keep_link source_en vmid source_keep_link sg13_hv_pmos w=2u l=0.4u ng=1   $ holds the middle node against leakage
Xsource_keep_shield source_keep vddf source_keep_link vss sg13_hv_nmos w=2u l=0.45u ng=1   $ passes vmid, leakage currents only
Xsource_keep_side src we source_keep src sg13_hv_pmos w=2u l=0.4u ng=1   $ holds the middle node against leakage

* ce high stack
Xcehigh_switch cehigh_mid ce_hs vpump vpump sg13_hv_pmos w=100u l=0.4u ng=10   $ 8 mA in triode at 3.0 V
Xcehigh_stack ce gate_cehigh cehigh_mid well_cehigh sg13_hv_pmos w=90u l=0.4u ng=9   $ edge current just above vmid with the vmidf replica
Xcehigh_well_mid well_cehigh ce cehigh_mid well_cehigh sg13_hv_pmos w=1u l=0.4u ng=1   $ well charge only
Xcehigh_well_ce well_cehigh cehigh_mid ce well_cehigh sg13_hv_pmos w=1u l=0.4u ng=1   $ well charge only
Xmiller_high ce ce_hs cap_cmim w=12u l=12u   $ 216 fF, ce edge near 40 V/us at typical

* ce high edge window in the vdd domain
* the follower may act for about 0.6 us after the enable rises, which covers the slowest edge,
* and after that the stack stays in triode whatever ce does
Xedge_res ce_high edge_delayed vss rppd w=0.5u l=1000u b=0   $ 520 kohm with 1 pF
Xedge_cap edge_delayed vss cap_cmim w=26u l=26u   $ 1 pF
Xedge_nor_p1 edge_nor_link ce_highb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ logic, minimum
Xedge_nor_p2 edge_on edge_delayed edge_nor_link vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ logic, minimum
Xedge_nor_n1 edge_on ce_highb vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ logic, minimum
Xedge_nor_n2 edge_on edge_delayed vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ logic, minimum
Xedge_inv_p edge_off edge_on vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1   $ logic, minimum
Xedge_inv_n edge_off edge_on vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ logic, minimum

* ce high stacked gate
Xcehigh_rest_cmd gate_cehigh edge_on vmid vmid sg13_hv_pmos w=2u l=0.4u ng=1   $ moves a 90 um gate in ns
Xcehigh_rest_side gate_cehigh below_lo_ce vmid vmid sg13_hv_pmos w=2u l=0.4u ng=1   $ moves a 90 um gate in ns
Xcehigh_follow_cmd cehigh_link edge_off vmidf vmid sg13_hv_pmos w=0.5u l=3u ng=1   $ slowed
Xcehigh_follow_side gate_cehigh low_ce cehigh_link vmid sg13_hv_pmos w=0.5u l=3u ng=1   $ slowed
Xcehigh_link_rest cehigh_link edge_on vmid vmid sg13_hv_pmos w=0.5u l=0.4u ng=1   $ holds the link at rest outside the window

* ce high keeper
* released by the switch gate for the same reason as the ce low keeper
Xcehigh_keep_cmd cehigh_keep ce_hs vmid vss sg13_hv_nmos w=1u l=2u ng=1   $ holds the middle node through the pre-edge, little current into vmid
Xcehigh_keep_side cehigh_mid ce cehigh_keep cehigh_mid sg13_hv_pmos w=2u l=0.4u ng=1   $ holds the middle node against leakage
Xcehigh_keep_on cehigh_mid ce_hs cehigh_keep cehigh_mid sg13_hv_pmos w=0.5u l=0.4u ng=1   $ logic, minimum

.ends hbridge
