Design review
=============

The plan of the macro was reviewed before any circuit was designed, by readers who had no part in it and who had
only the specification and the plan. Each finding below was worked as a concrete case by hand calculation. The plan
was changed for every serious and moderate finding, and no limit of the specification was eased. A second reading
of the plan later added the case on the logic supply at the end of the table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Off stacks drift. In the anodic phase at 3.6 V the CE high stack is off with its stacked gate at the follower
       level, so its middle node settles near that gate and the upper PMOS holds 4.2 to 4.8 V (5.2 V after a pump
       enable from VDD). The CE low and WE short stacks hold 4.0 to 4.6 V in the cathodic phase.
     - serious
     - Keepers tie the middle node of every stack that is commanded off to its reference while the electrode lies
       beyond it. The follower offset applies only while a stack is commanded on.
     - Stress bench, every static state with either electrode forced, pump on and off, at 3.6 V at the three
       corners: largest voltage a state.
   * - Phase edges outrun the stacked-gate selection. A switch sized for 8 mA moves CE from 0 to 7 V in a few ns
       at ff and 85 C, so the stacked devices see 4.0 to 7 V for up to 20 ns.
     - serious
     - The switch devices turn on through a bounded gate drive, so CE slews at most 70 V/us, and a stack that is
       commanded on keeps its follower gate until its electrode crosses the reference.
     - Stress bench, unforced pulse with 5 pF on each electrode: largest voltage in the 300 ns after each phase
       edge.
   * - Pump start-up overstresses the cross-coupled switches. An enable from VPUMP = VDD at 3.6 V puts 6.0 V from
       gate to diffusion on all four switches for about 500 ns, and about 6.5 V while a forced electrode collapses
       the rail.
     - serious
     - Current-limited bottom-plate drivers bound each flying capacitor's charge to about 40 pC a half-cycle,
       and the flying capacitors are 150 pF each.
     - Stress bench (pump enable from VDD in the idle states, forced collapse in the cathodic state) and the pump
       block bench at the three corners; pump rise time on the startup bench.
   * - A forced WE in the cathodic phase leaves 0.07 V of margin. At slow and 3.6 V the rail sags to 5.6 V, WE peaks
       at 6.85 V with VMID at 3.02 V, and the WE source and WE sink stacked devices hold 3.83 V before the VMID
       tolerance is added.
     - serious
     - NMOS stacks take VDD as their mid reference. VMID is half of the highest of VPUMP, WE and CE, taken through
       PMOS selectors.
     - Stress bench, WE forced with periods of 2 us in the cathodic state at each corner.
   * - A pulse run at slow or fast exceeds the 30-minute bench limit with a 10 MHz analog clock and three trim
       transients.
     - serious
     - The 10 MHz clock stays in the digital domain of the co-simulated sequencer, and the trim needs at most one
       pulse transient beside the corner's own (a DC bisection, then a correction by net charge over the DC step
       charge).
     - Pulse bench, cpu_s at each corner, recorded in the README.
   * - CI wall time exceeds 30 minutes when a planted fault reruns a pulse transient on two cores after the other
       checks.
     - moderate
     - Every planted fault is aimed at a bench without a pulse transient, and only the vectors that a figure needs
       are saved.
     - The full CI run, with its time recorded in the README.
   * - With the pump off the idle short opens. Nothing holds VPUMP, so VMID falls below the NMOS threshold and short
       stacks gated from it open at power-up and after each pulse.
     - moderate
     - NMOS stacked gates rest on VDD, VPUMP is held within 0.7 V of VDD while the pump is off, and the high-side
       drivers hold their off state at that rail.
     - Startup bench: 200 us of idle with the pump off, VPUMP and VMID at its end, stray charge up to the first
       phase, and a second enable after a pulse.
   * - A copy device of about 9 um2 lets one of 20 seeds fall outside the trim range of -4% to +3.5% with 93%
       probability.
     - moderate
     - The copy device has at least 100 um2 of gate.
     - Mismatch bench, 20 seeds at slow (the source-to-sink mismatch row).
   * - The headroom budget left out the 30 uA copy branch and the charge budget counted the edge term twice.
     - note
     - Budgets recomputed with a 196 uA rail load and 150 pF flying capacitors, giving at least 4.8 V of compliance
       and 0.62% (slow or fast) or 0.32% (typical) of charge mismatch.
     - Compliance and pulse benches.
   * - The SoC raises its 1.2 V logic supply after VDD. With VDD up and VDDL absent, both inputs of a level shifter
       are low and each output takes an arbitrary state, so a source enable may rise with VDD and put the 3 pC
       start-up limit into the load in 20 ns.
     - serious
     - Each level shifter has a defined output while VDDL is absent, with every enable off and the WE and CE shorts
       on.
     - Startup bench: VDDL rises 29 us after VDD has settled, and is removed again while VDD stays, with the charge
       into the load in each case.

Pump rise time, supply power, pump efficiency, the disturbance of VMID by the gate charge of the upper PMOS
devices, the cancellation of the DAC between the phases, the trim coding, the settling of the copy branch within
the gap, the sequencer's non-overlap and phase lengths, and power-up in either supply order were worked through
and left as planned.

Review of the changed plan
--------------------------

The first cuts of the blocks changed the plan: the pump bounds its charge in the transfer path instead of at the
bottom plates, the level shifters rest in a defined state without VDDL, the mirrors gained shield devices and
keepers, and the bridge limits its follower gates to the edges of the CE stacks. The changed plan was reviewed
against the specification by one reader who had no part in it and who read only those two documents.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - The load was taken to swing 6 V in a phase (3.0 nC on 500 nF), so that WE would reach the floor of the sink
       after 16 us and be pushed below ground at the anodic edge.
     - none
     - Wrong by a factor of 1000. 3.0 nC on 500 nF is 6 mV, so the pair needs about 0.6 V across the solution
       resistance and the double layer adds only millivolts.
     - Pulse bench, electrode levels through both phases.
   * - A short stack that is closed while its electrode is forced to 2 x VDD through 1 kohm must sink 3.3 mA or more
       with its upper gate on VDD. Two devices of 4 um put 4.7 to 5.0 V across the upper one.
     - moderate
     - Already in the circuit. The WE short and CE low stacks are 40 um devices of four fingers, which carry 8 mA
       in triode with 0.55 to 0.65 V across the stack.
     - Stress bench, short and idle states with either electrode forced.
   * - With the pump off, a diode-connected PMOS of 2 to 50 um leaves VPUMP 0.75 to 1.05 V below VDD at ss and
       -20 C, under the VDD - 0.7 V from which the high-side drivers are meant to come up off.
     - moderate
     - Already in the circuit. The hold device is 100 um wide and the pump block bench measured 0.33 to 0.49 V
       below VDD at 16 uA over the three corners.
     - Startup bench, VPUMP at the end of 200 us of idle at each corner.
   * - One trim code per process corner would leave the 20-seed row with a 0.32 chance of every seed within
       1.5%.
     - moderate
     - Already in the benches. The mismatch bench bisects the trim for each seed at 27 C and 3.3 V before it
       measures the balance at the corner.
     - Mismatch bench, 20 seeds at slow.
   * - The DC steps of the trim force VPUMP from the bench in place of the pump's own output.
     - note
     - None. VPUMP is a pin of the macro, offered for the production tester's trim. The pulse that corrects the
       code also runs on the held rail with the pump clock stopped, as a tester would run it. Every figure of the
       pulse bench comes from a second pulse with the pump working.
     - Pulse bench.
   * - The detector pull-up of the level shifters draws 74 to 180 nA, not 30 to 50 nA.
     - note
     - Superseded. The fifteen detectors, each with a 0.3/250 um pull-up far beyond the kit's 10 um length, made
       whole-macro runs stop with a time step too small. One shared detector of 0.3/10 um devices now draws 65 to
       320 nA in all.
     - Level shifter block bench, static current.

The pump's current limit, the trim and DAC arithmetic, start-up time, compliance on a resistive load, supply power,
the pump's device voltages, the level shifter at 1.08 V, the sequencer's non-overlap and the CE one-shot were
worked through and found sound.

Review of the second changed plan
---------------------------------

The second round of changes shares one VDDL detector among the level shifters, holds the inverted output of each
shifter with a capacitor to VDD, starts the pump bias from a PMOS diode, and runs the correcting pulse of the trim
on the held rail with the pump clock stopped. The changed plan was reviewed against the specification by a new
reader who read only those two documents and checked the cases with assumed device sizes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - The detector sat in both level_shifter_high copies, whose output inverters drove VDDL_MISSING in parallel.
       With 8 to 25 mV of threshold mismatch between them and a slow VDDL ramp, they fought for 6 to 22 us on
       each edge, drew 0.19 to 0.32 mA, and left the net near the NMOS threshold, with every shifter between
       reset and hold.
     - moderate
     - Fixed. The detector is now its own cell, placed once, and drives the net alone. A mismatch run of the
       detector has not been made.
     - Level shifter block bench at typical: 84 nA in all, rest within 1.3 mV during the VDD ramp, rest 103 ns
       after VDDL falls through 0.3 V.
   * - The correcting pulse of the trim runs on the held rail, so it can't see charge that the running pump
       causes, and 7.5 pC of it would move the code by one step. The tester also needs VPUMP on a pad rated for
       2 x VDD.
     - moderate
     - None. On the pulse bench at typical the held-rail pulse gave a net charge of 3.7 pC and the pulse with the
       pump working 4.8 pC at the same code, against a step of 15.1 pC (schematic, before the detector was
       shared). The pulse bench judges charge error and mismatch with the pump working, so a wrong code shows
       there. A pad for VPUMP must be rated for 2 x VDD, which the pin table says.
     - Pulse bench, trim_net_pc against q_cath_nc and q_anod_nc.
   * - A diode-connected start-up device never turns off and could double the idle current, or lock the loop at
       zero current if placed on the resistor node.
     - note
     - Already handled. The diode feeds the node that the mirror drives and the sense device pulls down, so with
       PUMP_EN low it draws about 2 nA, and 0.04 to 0.72 uA while enabled.
     - Pump block bench at three corners.
   * - The capacitor on the inverted output brings every shifter up with its output low, so the WE and CE shorts
       are off until the detector asserts, at a VDD of about 1.0 V.
     - note
     - None needed. VPUMP is about 1.1 V at that point and no electrode drive conducts.
     - Startup bench (VDD ramp with VDDL absent); level shifter block bench, rest_ramp_v.

The sink gain and trim arithmetic, the sequencer timing, the pump rise, supply power, compliance at 3.0 V (with
about 0.4 V of margin by the reader's arithmetic), the stress of the PMOS stacks, the level shifter delay and the
detector thresholds were checked and found sound. Stress with an electrode forced during a pulse after the follower
window of the CE high stack, and the source and sink mismatch spread against the trim range, were not checked in
this review.

Review of the third changed plan
--------------------------------

The third round of changes puts a PMOS shield between the source mirror's output cascode and the bridge, hangs the
sink trim switches below the sink shield, loads the pump's flying-capacitor bottom plates and the code and trim
nets, and slows the rest of the WE sink stacked gate to about 3 ns. The changed plan was reviewed against the
specification by a new reader who read only those two documents and checked the cases with assumed device sizes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - CE forced to ground through 1 kohm in the cathodic phase, after the CE high follower's one-shot has ended,
       leaves both CE high gates at VMID and VPUMP. With 10 to 20 um devices the stacked PMOS would see 4.1 to
       5.0 V.
     - serious
     - None in the circuit. The built stack holds it. The stress bench of the CI run on commit cdf3cfb gives at most
       3.77, 3.76 and 3.80 V in the cathodic state with CE forced, at typical, slow and fast.
     - Stress bench, CE forced in the cathodic state, every corner.
   * - The closed shorts with WE or CE forced to 2 x VDD through 1 kohm while idle: a stack of two 1 to 7 um
       NMOS would see 4.1 to 6.0 V on its stacked device.
     - moderate
     - None in the circuit. The built stacks hold it. The stress bench of the same run gives at most 3.76, 3.80 and
       3.75 V in the idle states with either electrode forced, at typical, slow and fast.
     - Stress bench, idle states with either electrode forced, every corner.
   * - The plan did not say how the trim branches are switched off outside the cathodic phase, or whether they
       have cascodes. Without either, the trim bank would conduct in the anodic phase and its step would grow.
     - moderate
     - Already handled in the circuit, and the plan now says so. Each trim branch has its own cascode on the output
       cascode bias, switched off with it by SINK_EN, with the code switch above it.
     - Pulse bench, trim_step_pc at every corner.
   * - At power-down VPUMP keeps about 7.2 V on 165 pF for 25 to 40 us after PUMP_EN falls. If VDD falls faster,
       gates referred to VDD or VDDF see more than 3.9 V.
     - moderate
     - Open. Neither a VPUMP discharge on VDD loss nor a supply rule for the integrator is in place, and no bench
       removes VDD. The case is on the pending list.
     - None yet.
   * - The bottom-plate load of 0.5 pF was low. Metal5 over substrate by the kit's extraction values gives about
       0.75 pF for a 150 pF capacitor, about 100 uW of driver power at 3.6 V.
     - note
     - Fixed. Both the top netlist and the pump block bench carry 0.75 pF on each plate.
     - Pulse bench, pump_eff_pct and supply_mw.
   * - The source shield drops voltage near the compliance limit, and the plan's claim that it holds the cascode
       drain near VMID was loose. It holds it a source-gate voltage above VDD.
     - note
     - The shield is 200/0.4 um, and on the hbridge block bench at ff it moved the anodic compliance by 1 mV. The
       plan's wording is corrected.
     - Compliance bench, anodic_v at every corner.

The source shield's own stress, the sink shield's node after SINK_EN falls, the slower rest of the WE sink gate (by
the reader's arithmetic at most 0.23 pC of extra charge), the wire loads on the code and trim nets, the driver
power and the trim, DAC and sequencer arithmetic were checked and found sound. The whole macro, the pump start-up,
the level shifters and the VDDL detector were not simulated in this review.

Review of the landed macro
--------------------------

The landed macro was run again on a clean clone at the three corners, and every cell was read for transition and
fault cases. Each finding was mended in this round or stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The stress bench returned its forcing to 0 V before every state change. With an electrode forced high across
       the cathodic start, the CE high follower's link node, floating between two off PMOS, was kicked to -2.15 V
       (5.75 V from gate to source at typical, 7.7 V at fast). Across the short the WE sink rest device saw 4.16 V,
       and with the electrodes open the WE short stack saw 4.85 V as it closed on WE at the rail.
     - serious
     - A rest device holds the CE high link at VMID outside its edge window. The WE sink follower's command PMOS sits
       on VDDF. The WE short has a bounded turn-on with a Miller capacitor from WE and a follower with its own latch.
     - Stress bench: forcing held high and held low across every state change, early and late in the wave, pump on
       and off, and a pulse with the electrodes open, at 3.6 V at the three corners.
   * - At slow with WE forced in the short, the WE source stacked PMOS saw 3.99 V from drain to well, because the
       source mirror kept charging src for about 10 ns after SOURCE_EN fell.
     - serious
     - The source mirror's off device is 8 um in place of 2 um, so the cascode gate lifts within a few ns.
     - Stress bench at slow.
   * - A logic supply that decays slowly held the enables: a shifter stopped flipping below 0.85 V of VDDL at ss,
       -20 C, while the detector asserted only below 0.65 V.
     - serious
     - The detector repeats a shifter's contest with a stronger load and asserts at 0.80 to 1.01 V, 90 to 160 mV
       above the shifters' limit, and releases below 1.05 V.
     - Block bench vddl_sag (VDDL held at 0.8 V, inputs high) at the three corners and the crossings.
   * - VPUMP stays charged for 25 to 40 us after VDD is lost.
     - serious
     - Fixed after two failed tries (an NMOS sense on VMID tripped 4.5 V too late, a PMOS reference put 4.3 V on
       its own devices). The rail discharge compares VMID with VDD and dumps VPUMP into VDD once VMID is 15 mV
       above it, 3.72, 3.74 and 3.71 V at most at typical, slow and fast.
     - Bench power_down at 3.6 V (rows power_down_stress and power_down_rail), every MOS scanned.
   * - The sign-off took 87 minutes, most of it in pumped transients whose plate edges cost about 100 time points.
     - serious (CI)
     - Partly. The balance deck ramps WE over 1 us, the stress decks run three at a time, each command bench prints
       its retries, and the mismatch fault moved to the short core row. The plate edges are not bounded: a
       slew-limited predriver lost 7 to 34 points of efficiency and gave more time points.
     - CPU and retries of every bench and corner in the README.
   * - Idle current was not reported.
     - moderate
     - Bench supply (idle with the pump off and on) and the pulse bench (each phase), VDD and VDDL, from transients.
     - README table at the three corners.
   * - With the core drawn, the latches of the high domain no longer flipped: their nodes carried 140 to 160 fF of
       extracted wiring against about 20 fF in the schematic, and the source driver's latch node, brought out into
       the core, carried 161 fF.
     - serious
     - Each coupling capacitor is placed next to its latch and inner nets get short spines (40 to 90 fF in the final layout). The
       driver keeps its latch node inside and drives the wire from an inverter.
     - Stress, pulse and balance runs on the extracted core.

Review of the fourth changed plan
---------------------------------

The changes above, the drawn core and the detector were reviewed against the specification by one reader who had no
part in them and who read only the specification and the changed plan, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - VDD lost in mid-pulse at fast: VPUMP is still 5.5 V after 1 us. To keep VPUMP - VDD under 3.9 V the rail
       must fall at 3.6 V/us, about 1.2 mA from 330 pF, while the divider and VDDF feed draw about 20 uA.
     - serious
     - Fixed for falls of 1 us, with a PMOS comparison of VMID against VDD in place of the proposed divider tap.
       Falls of 300 ns and 100 ns gave 3.92 and 4.52 V on a block run at fast, on the pending list.
     - Bench power_down at the three corners; the block bench rail_discharge.
   * - The sequencer clock stops in mid-phase: SINK_EN and CE_HIGH stay high, the double layer charges to the
       compliance limit in about 15 us, and about 0.5 uA then flows through the faradaic path until the clock
       returns.
     - serious
     - Fixed with a phase watchdog in place of the proposed clock-edge detector, because the macro receives the
       sequencer's enables and not its clock. A drive request held past 60 to 88 us rests every enable shifter until
       it falls. The shifters' rest now opens both outputs, because an input held high kept the inverted output low
       and CE high stayed on with 450 uA into the shorted WE in the first run.
     - Bench clock_loss (row clock_loss_rest, 30 to 150 us) at the three corners, with a stress scan of the forced
       rest at 3.6 V; block bench phase_watchdog at the eight corners.
   * - CE forced to 7.2 V while the CE low stack conducts, with its follower cleared: by the reader's estimate of
       the stack's strength, CE sits near 5 V and the top device holds 4.17 V.
     - serious
     - None in the circuit. The stacks are 40/0.45 um, stronger than the reader assumed, and the stress bench forces
       CE high across the anodic phase and the rest state at the three corners.
     - Stress bench, CE forced high, every corner.
   * - A forced edge of 72 V/us injects 15.6 uA through a 216 fF Miller capacitor, more than the bounded gate
       drive, and could turn an off switch on or push an on gate past its rail.
     - moderate
     - None in the circuit. Each bounded pull-up has a strong opposite device (4 um on CE low, 1/1 um on the WE
       short, 12 um on the CE high driver) that holds the gate against it.
     - Stress bench, forcing across every state change, every corner.
   * - The WE source keeper shield's drain can sit 0.53 V above VDD at 85 C by subthreshold offset, 4.1 V from the
       grounded gate of the off command device.
     - moderate
     - None in the circuit. The stress bench scans that device with WE forced in the off and anodic states.
     - Stress bench at fast.
   * - A CODE or TRIM write during a pulse reaches the DAC at once: a change from 15 to 1 in the gap leaves
       2.8 nC; a start while busy is undefined.
     - moderate
     - Open, for the sequencer work: CODE and TRIM captured at start and held to the pins until the short.
     - The self-checking sequencer bench, not built yet.
   * - The detector's release level at the worst corner is 35 mV under the 1.08 V minimum of VDDL, with no mismatch
       counted; 3 sigma of its small sense pair could take the rest away.
     - moderate
     - Measured, no change needed. Over the eight corners at 3.0 and 3.6 V the release is highest at ss, -20 C,
       3.6 V (1.044 V); over 20 seeds there it lies between 1.019 and 1.066 V, under 1.08 V in every seed.
     - Block bench vddl_detector, rows detector_release and detector_release_mismatch (make crossings).
   * - A pumped pulse costs about 59,000 time points.
     - note
     - The pumped benches run in parallel; CPU a bench and corner is recorded.
     - The CI run in the README.

The reader worked through the compliance budget at slow (about 4.8 V cathodic and 4.65 V anodic), the pump start
(about 1.3 us), supply power (about 1.3 mW), the CE high one-shot at the low end of the passives' spread, the
off-state stack division and the coupling kicks into the drawn wiring, and found them sound, as well as a stopped
pump clock, VDDL absent at power-up and an open electrode.

Review of the fifth changed plan
--------------------------------

The phase watchdog, the complete shifter rest, the rail discharge, the bridge repairs for the drawn wiring and the
trim staircase were reviewed against the specification by one reader who had no part in them and who read only the
specification and the changed plan. The reader worked by hand and ran one small deck of its own timer at typical,
with device sizes of its own choice.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A DC balance run with static pins starts with its requests high, so the timer sits at the rail in the
       operating point, the watchdog has tripped from the start, and the trim reads no sink current.
     - serious
     - None needed in the circuit. No bench holds a request high at its operating point: every bench raises its
       enables only after the supplies and VDDL have settled, and the longest held request (compliance) lasts
       23.9 us, the trim staircase 12.8 us. The plan now says so.
     - Core, mismatch and pulse benches (trim code 0 at the three corners, as before).
   * - A tester's DC measurement with static pins lasts milliseconds, but the watchdog rests the bridge after 60 to
       88 us. No pin shows the expiry, and a phase cut by the watchdog followed by a full opposite phase once the
       clock resumes leaves 6 to 10 nC that the SoC cannot see. At 157.5 uA a stuck phase gives up to 13.7 nC.
     - moderate
     - Integration rules in the README: a request must fall within 59 us, and a tester reads currents within that
       time (the trim staircase reads each code in 0.8 us). An expiry flag for the SoC is not built, on the list
       of open items.
     - Bench clock_loss at the three corners.
   * - The timer trips without hysteresis. Its ramp of 12.5 mV/us takes about 9 us through the sense stage's
       transition, so about 5 mV of disturbance near the trip can toggle the rest while a request stays high.
     - moderate
     - Open, on the list of open items. The clock_loss bench shows one clean rest at each corner, but it does not
       disturb the timer. A latch set by the expiry and cleared when every request is low is proposed.
     - Bench clock_loss at the three corners.
   * - The plan's rail discharge current does not follow from its numbers: a 3 uA tail into a 50:1 mirror gives
       150 uA, not 1.5 to 2.3 mA, too little for a 1 us fall.
     - moderate
     - The plan left out a stage. The excess over the dead zone is mirrored 20 times (up to 60 uA) into the dump
       diode, and the 50:1 mirror makes 1.5 to 2.3 mA of it. The plan now gives that stage.
     - Bench power_down at the three corners (3.72, 3.74 and 3.71 V at most).
   * - A VDD fall in 300 ns or less overstresses devices, and nothing requires PUMP_EN low before VDD falls.
     - note
     - Integration rule in the README (PUMP_EN low at least 40 us before VDD is removed, or a fall of at least
       1 us); the fast fall stays on the list of open items.
     - Block run of the discharge at fast.
   * - With an electrode forced to twice VDD the midrail takes VMID to about VDD, inside the 15 mV dead zone, and a
       tripped dump would draw 1.5 to 2.3 mA from VPUMP for as long as the forcing lasts.
     - note
     - Not shown either way. The stress bench forces both electrodes to twice VDD with the discharge in the netlist,
       and its device voltages count the result, but the dump current is not measured yet (on the list of open
       items).
     - Stress bench at the three corners.

The reader did not check the trip point of the follower inverters in the high domain, the crowbar current of the
wider CE low keeper, the effect of the low copies' capacitors, the shifters' flip level with the added series device,
the rail discharge's stability and start-up, the pump, the layout, the sequencer or the CPU time.

Review of the sixth changed plan
--------------------------------

The low copy clamps were reviewed by one reader who read only the specification and the changed plan, by hand and
with single-device decks at sizes of its own choice, and showed no serious or moderate fault.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - After an electrode has been above VDD and falls to 0.75 to 1.03 V below it, the clamp's current of about
       0.1 uA flows through the pass device into the electrode.
     - note
     - The plan gives the band.
     - Not measured.
