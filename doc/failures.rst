Design failures
===============

Each entry gives what failed, its cause and the fix. All were found on the schematic in block benches or in the
benches of the whole macro.

Pump
----

Current-limited bottom-plate drivers
  The first pump limited the bottom-plate drive of each flying capacitor to about 400 uA. At each clock edge a top
  plate is held by a switch that the other top plate gates, and the limited drive could not break that, so the
  transitions finished only once VPUMP had sagged (5.2 V and 54% efficiency at typical). The drivers now switch
  hard, and the current limit sits in the path from the cross-coupled switches to VPUMP, where it still bounds the
  charge of a half-cycle to about 40 pC.

Flying capacitors discharged at power-up
  After power-up the top plates floated between 0 and 2.5 V, so at the first enable one capacitor boosted far below
  VDD while the other reached twice VDD, which put 3.78 V on a switch at 3.3 V supply. PMOS precharge devices gated
  from the internal rail now hold both top plates at VDD while the pump is idle. Each sits in a well on its own top
  plate, so the VDD junction cannot lift the rail.

Start-up diode lowers the limit
  The diode-connected start-up device of the pump bias takes part of the start current, so the transfer limit is
  4% lower (371 uA at ss, -20 C, 3.0 V) and the rail rises 0.3 us later (3.21 us on the pump block bench). Both
  are within their budgets, so this was accepted.

Limit device at enable
  At ss, -20 C and 3.6 V the limiting PMOS alone blocked 4.1 V at enable, between a boosted plate near twice VDD and
  an idle VPUMP at VDD - 0.49 V. A cascode PMOS in its own well now shares that voltage.

Rail discharge
--------------

Trip too late for the rail
  The first devices to exceed 3.9 V after a loss of VDD (keepers and sense devices of the bridge between VDD and
  their gate nodes, and the pump's hold, precharge, transfer and charge devices) all sit across VPUMP - VDD, and
  passed 3.9 V 165 ns into a 1 us fall, at a VDD of about 3.0 V. A trip at 2.8 V would have been too late. The
  discharge now compares VMID with VDD and starts to dump about 15 mV above VDD, 35 ns into the fall.

Cascode fed from VPUMP
  Feeding the cascode gate from VPUMP through a replica diode put 1 uA into VMID, which lifted it 80 mV towards VDD
  and left the low node 0.36 V above VMID, 4.06 V on the excess-copy NMOS while the pump ran. The cascode gate now
  comes from the comparator's tail.

Bleed through the dump diode
  A bleed that held the low node down flowed through the dump diode, so the 50:1 mirror dumped 2 to 6 uA while
  pumping, and a two-device version left a middle node floating at 4.5 V. The bleed was removed.

Rail fed from VDD with the pump off
  With the pump off VPUMP rests below VDD, and the dump gate sat below VPUMP, so VDD fed 3 to 4 uA into the rail
  that the pump's precharge relies on. A PMOS from VDD now holds the dump gate at VDD while the pump is off.

Start-up capacitor on the dump gate
  A 0.5 pF capacitor from VPUMP to the dump gate, meant to hide the dump's 2.5 uA pulse at pump start, lifted the
  gate 0.45 V above VPUMP and put 4.0 V on the cascode at turn-on at fast. It was removed, and the start pulse of
  about 2 us is accepted.

Sense cascodes on ground
  Cascodes with their gates on VSS left the sense PMOS at 3.75 V on the block bench. Their gates are now on the
  reference diode, so the pair's drains sit near 1 V.

Logic supply lost before VDD
  With the pump running, the shorts on and the extracted core, VDDL fell from 1.32 V to 0 in 0.5 us, ending as VDD
  began to fall from 3.6 V to 0 in 1 us. The VDDL detector stopped the pump as VDDL went, so the pump's internal
  rail behind its current limit and one flying capacitor's top plate kept their charge. The discharge took VPUMP
  down, but those two nodes stayed at 4.50 to 4.64 V at typical, slow and fast for the rest of the 10 us run,
  which put more than 3.9 V across the precharge PMOS (drain to source, source to well, gate to source) and the
  charge NMOS (drain to source, gate to source). With VDDL held until VDD falls, as the power_down bench runs it,
  the same run gave 3.78 to 3.80 V. No row of the specification binds a loss of supply, so nothing was mended. The
  architecture and the README now limit their claim to VDDL held until VDD falls, and the case is on the list of
  open items. These figures come from the runs that reported the case, which were not repeated.

Mirrors and DAC
---------------

Mirror devices in triode
  A diode-connected cascode on top of the mirror device left the mirror at 80 mV of drain voltage, so the output
  resistance was about 170 kohm and the sink read 10% high with its drain at VDD. An rppd drop between the cascode
  gate and the mirror gate now sets every tap near 0.25 V, and the mirror devices stay saturated.

Impact ionization in the sink cascode
  With about 3 V across it, the output cascode added 1.1% to the sink current at 3.3 V, rising with the supply. A
  shield NMOS with its gate on VDD now takes the drain swing above VDD - 1 V.

Impact ionization in the stacked NMOS of the source mirror
  The stacked NMOS between the copy branch and the PMOS input diode held 3.3 to 3.7 V, and its substrate current made
  the source current up to 2% high at fast. A diode-connected NMOS in series now splits that voltage.

Drifting copy node
  With the copy branch off, the drain of the stacked NMOS floated towards VPUMP and its source towards VDD - Vt,
  which left 3.7 to 4 V across it, set only by leakage. PMOS keepers now hold the copy node at VDD whenever the copy
  branch is off.

DAC full scale high
  Channel-length modulation in the IREF mirror, with its drain at 2.0 V against 0.9 V on the diode, made the full
  scale 1.6% high at typical (2.7% at fast with a first cascode). A larger rppd drop now sets the cascode taps at
  0.2 V and the full scale is within 0.3%.

Level shifters
--------------

Detector below ground on a fast VDD ramp
  On a 10 us VDD ramp the channel charge of the long pull-up of the VDDL detector dragged its node below ground, so
  the rest state was not forced until VDD reached about 2 V. A 40 fF gate capacitor to VDD now holds the node up.
  A first try of 230 fF stretched the time to rest after a loss of VDDL to 5 us.

Level shifter output past its rail
  In the whole macro at 3.6 V the PMOS load of the clock and pump-enable level shifters saw 4.0 V (typical) and
  3.94 V (fast) from drain to source, against the 3.9 V limit. The inverted output floats from the fall of the
  input until the true output is low, and the input edge and the fall of the true output, coupled through the
  load gate, pulled it to -0.42 V. Those two inverted outputs drive nothing, and the block bench had loaded them
  with 50 fF, so it missed the fault. The loads are now 0.3/0.5 um (a quarter of the gate area) and a 2/2 um PMOS
  capacitor holds the inverted output to VDD. The block bench with the real pump at 3.6 V now gives 3.67 V or less.

VDDL detector beyond the kit's length range
  Each of the fifteen level shifters had its own VDDL detector with a 0.3/250 um pull-up, and the pump bias a
  0.3/50 um start-up device, both far beyond the 10 um that the kit's devices take. Whole-macro transients stopped
  with a time step too small at the supply node at random edges, and shortening both devices to 10 um let the
  same deck run through. One detector in the two level_shifter_high copies now serves every shifter, with a
  pull-up of a diode-connected PMOS and a VDDL-gated PMOS of 0.3/10 um each, and the pump starts from a
  0.3/10 um PMOS diode.

Two detectors on one net
  The first shared detector sat in both level_shifter_high copies, and their output inverters drove VDDL_MISSING in
  parallel. With a few millivolts of threshold mismatch they fought for microseconds on a slow VDDL ramp, drew
  tenths of a milliampere and left the net near the NMOS threshold. The detector is now a cell of its own, placed
  once.

Detector pull-up lost to body effect
  The first stacked pull-up kept both devices in a well on VDD, and body effect cut its current to about 20 nA.
  Each device now sits in its own well.

Detector too slow after a loss of VDDL
  With two diode drops in the pull-up the detector drew 45 nA at ss, -20 C and 3.0 V and rested the shifters only
  2.6 us after VDDL was lost. One diode drop gives 65 to 320 nA for the whole macro and rests them within 0.3 us.

Detector left behind by a VDD ramp
  A 2/2 um gate capacitor from the detector node to VDD left the shifters 0.55 V short of their rest state at a VDD
  of 1 V (ss, -20 C). The 4/4 um capacitor was kept.

Enables frozen while VDDL decays
  At ss, -20 C and 3.0 V a shifter stopped flipping below a VDDL of 0.85 V, while the detector asserted only below
  0.65 V (0.76 and 0.58 V at typical). A logic supply that decays slowly through that window during a phase would
  hold SINK_EN and CE_HIGH on. The cause is that the detector compared VDDL with an NMOS threshold alone. It now
  repeats the contest of a shifter's pull-down against its PMOS load with the load relatively stronger, so it
  asserts at 0.80 to 1.01 V, 90 to 160 mV above the shifters' limit at the three corners and seven crossings, and
  releases below 1.05 V. The block bench vddl_sag holds VDDL at 0.8 V with every input high and shows the enables
  at rest 2.5 to 5.6 us after the sag starts.

Phase watchdog
--------------

Rest with an input held high
  The shifters' rest pulled only the true output low. With an input held high the inverted output stayed low as
  well, so a high-side driver saw only one of its two turn-off kicks and CE high stayed on. In the first whole-macro
  run of a stopped phase at typical, CE sat at 1.9 V and 450 uA flowed through the load into the shorted WE. The
  same fault lay in the rest after a VDDL sag with frozen inputs. During rest each shifter now also opens the
  pull-down of its other output, and the watchdog reads the requests at the pins, where the rest cannot hide them.

Shorts closed with the drives
  With WE forced high at 3.6 V, shorts that closed together with the drives put 4.13 V on the WE short stack for
  10 ns, because its follower engaged while the sink was still turning off. The watchdog now rests the short
  shifters about 120 ns after the drive shifters, as the sequencer orders them (3.80 V).

Link node slammed at the rest release
  The series device that opens a shifter's pull-down during rest holds its link node at VDD, and at the release it
  turned on within 1 ns and pulled the link to ground. In level_shifter_high the link is the source of the output
  pull-down, whose gate (the inverted input on VDDL) is held only by the input inverter, so the edge kicked that gate
  0.37 V below ground while the output stood at VDD: 3.97 V from gate to drain on the WE_LOW shifter as the logic
  supply settled (stress bench in the CI run on commit 3690ce2, 3.9655 V at typical and 3.9347 V at fast). The same
  edge stopped the balance runs at slow with a time step too small at 2.54 us, so that several mismatch samples
  needed four retries. The inverter that drives the enable's gate now pulls up through a 0.3/4 um PMOS, so the link
  falls over about 4 ns. On a one-shifter deck at typical and 3.6 V the kick went from -0.21 V to -0.035 V, and the
  balance run that had stopped at 2.54 us passed that point.

Solver stop at the trip
  A feedback device that lifted the timer at the trip stopped the solver with a time step too small, and without
  it the run still stopped at the trip under gear and passed only with trapezoidal integration. The trip now has
  no feedback, and the three stages after the sense give a rest edge of a few ns. No run of the final design was
  repeated.

Bridge, midrail and high-side drivers
-------------------------------------

Highest-of selector collapsed with CE at VPUMP
  A pair of PMOS selectors gated from each other opens when its two inputs are equal, so with CE switched to VPUMP
  the divider drained HR by 0.8 V all through the cathodic phase. The VPUMP selector is now gated from VMID and
  always conducts.

Driver charge into VMID
  The hold detector of the high-side driver sat on the Miller plateau drawing current, and with the bounded
  turn-on it sent 5 pC into VMID at each CE high edge, moving VMID by 0.135 V. The detector is now a long-channel
  pair powered from the latch output, and the divider is 400 kohm with 2 x 30 pF.

Coupled latches overshot their rails
  A coupled edge that agreed with the stored state kicked the latch nodes past their rails, to 6 to 8 V across a
  device. The latches are now skewed to their off state, the CE low latch is kicked on one side only with a strong
  clear device, and the CE high edge window is static logic with an rppd and cap_cmim one-shot.

Cascoded current-mode shifter
  A current-mode level shifter with a cascode gated from VDDF pulled its latch node to ground, 7 V across the
  latch, because a cascode limits its source and not its drain. The coupled latches were kept.

Follower gate before the switch conducts
  Moving a stacked gate to its follower level before the switch of that stack conducted dragged the middle node
  about 0.4 V past the reference, 4.0 to 4.5 V on the upper switch. A fixed RC delay worked at one corner only.
  The follower select devices are now slow, and the CE keepers are released by the switch gate instead of the
  enable.

Floating keeper node
  Keepers of two devices in series left their inner node floating while the stack was on, and junction leakage
  pulled it 0.6 V below its rail, 4.2 to 4.4 V across a device. A parallel device gated by the on signal now ties
  that node to the middle node.

Driver hold path
  The first hold path of the driver had a floating node at 4.15 V and a detector whose gate-drain capacitance
  kicked it above VPUMP at turn-off. It is now a single hold device with the detector sourced from the latch
  output and reset from the off side.

CE high stack too small for 8 mA
  With 30 and 60 um devices whose gates only reach VMID, the CE high stack could not carry 8 mA. It is now 100 and
  90 um, with the replica diodes of the midrail at 10.8 um so the middle node stays near VMID.

Larger kicks disturbed VMID
  Coupling capacitors of 290 fF into a weaker latch made the drivers flip on slow edges, but moved VMID by 0.31 V
  while a forced CE collapsed VPUMP. The couplings are back at 150 fF, so the drivers need input edges of about
  10 ns or less at ff and 3.6 V, which the level shifters give.

Source keeper drained the anodic current
  While WE rose from about 2.1 V to 3.8 V the anodic current fell by up to 8% and VMID rose by 0.5 V (3 V at slow,
  where the current collapsed). After the stacked gate hands over to VMID, src sits a threshold above VDD while WE
  is still below it, and the keeper's command PMOS, gated by SOURCE_EN at the VDD level, opened and passed source
  current into VMID. An NMOS shield with its gate on VDDF now holds that device's drain near VDD, so it stays off.
  The hbridge block bench, now with the real mirrors, gives an anodic compliance of 6.05, 6.64 and 5.47 V at
  typical, fast and slow, and the whole-macro compliance deck 6.10 V at typical.

Source mirror cascode at the anodic edge
  At ff and 3.6 V, with WE forced in the gap, the source mirror's output cascode saw 4.11 V from drain to well at
  the next anodic edge. The stacked gate reaches VMIDF within nanoseconds of SOURCE_EN, while the mirror current
  arrives only through the bounded turn-on of the high-side driver, about 80 ns later, so src dips to about VMID -
  0.5 V. The earlier block bench used stand-ins for the mirrors and missed it. A PMOS shield with its gate on VDD
  now sits between the cascode and src and turns off as src falls. With its well tied to the cascode side, well
  leakage pulled that node 0.3 V below src after the pump enable, so the well follows the higher of source and
  drain. The hbridge block bench with WE forced gives 3.65 V for that edge at ff and tt, and the anodic compliance
  moves by 1 mV.

Sink trim switch at the end of the cathodic phase
  With the stress scan at a 2 ns step, the unforced pulse at 3.6 V showed 4.11 V at typical and 4.06 V at fast from
  drain to source of an off trim switch of the sink mirror, for a few tens of nanoseconds after SINK_EN falls. WE is
  still near 6.4 V and the stacked gate still on VDDF, so the sink node follows up to about 3.8 V, while the falling
  cascode gate kicks the off switch's source to -0.33 V. The earlier scan at a 10 ns step saw 3.92 V at that edge.
  The trim switches now hang below the shield NMOS, like the fixed output, so an off switch blocks at most VDD less
  a threshold. The hbridge block bench no longer shows the trim switches among its worst devices, and the cathodic
  current at tt moves by 4 nA.

WE source stack at the end of the anodic phase
  At slow and 3.6 V, with WE forced low through 1 kohm, the WE source stacked PMOS sees 3.99 V from drain to well
  for about 10 ns after SOURCE_EN falls. Its gate returns towards VMID within nanoseconds, while the source mirror
  keeps delivering current until its high-side driver has turned it off, so src charges from 3.63 to 4.05 V with WE
  at 0.07 V. The well follows src through its selector. The whole stress run stays within 3.78 V at typical and
  3.81 V at fast. On the extracted core the same edge gave 3.98 V at slow and 3.88 V at typical. Widening the
  source keeper did not help, because its shield NMOS has only about 1.2 V of gate drive above its source and
  passes little current. The rest device that returns the stacked gate to VMID is now 0.5/10 um in place of
  0.5/2 um, so the gate rises over about 40 ns and src stays within 0.15 V of VMID while the mirror runs on
  (3.73 V peak against 3.94 V at typical with WE forced low). That state gives 3.71 V at typical and slow.

Source driver's latch loaded by the core's wiring
  With the core drawn and extracted, the source mirror never turned on: the anodic current of the DC balance run was
  2 nA. The WE source high-side driver brought out its latch node as the off command of the source mirror, and the
  extracted wire into the core carries 161 fF where 60 fF had been estimated, so the 150 fF coupling no longer
  flipped the latch. The latch node now stays inside the driver, and an inverter on the other latch node drives
  the wire. The extracted balance run then gave 150.47 uA of source current against 150.50 uA of sink current at
  typical.

Extracted fingers
  Magic extracts every finger as a device of its own, so the extracted core held 785 MOS against 130 in the
  schematic, and a DC balance run took about three times as long. scripts/merge_fingers.py joins fingers with the
  same model, length, gate, bulk and pair of diffusion nets into one device with their summed width, areas and
  perimeters and ng set to their count, as the schematic writes them. signoff holds that netlist to the schematic
  and to Magic's capacitance.

Latches of the high domain not flipped in the drawn core
  On the first extraction of the repaired bridge none of the latches kicked by coupling capacitors flipped (the WE
  sink latch stayed off through the cathodic phase, so its follower never engaged, and the stress bench gave
  6.03 V at typical). Their nodes carried 140 to 160 fF of wiring, because each coupling capacitor sat in a
  capacitor row and its net ran through a spine at the right-hand side of the core. The capacitors now sit next to
  their latches, and inner nets with lanes in more than one channel get a short spine just past their rightmost
  strap. The latch nodes then carry 30 to 75 fF.

Complementary enables coupled in the core's wiring
  With the latches placed, the stress bench still gave 4.72 V at typical. The tracks of each enable and its
  complement ran side by side over the whole core with 150 fF between them, so when a shifter's strong pull-down
  dropped one of them, it pulled its partner, held up only by the shifter's weak PMOS load, 0.57 V below ground
  (4.17 V on that load and on the devices gated by the enable). Logic tracks and spines now keep gaps of 1.5 and
  2.4 um, and the pair couples 31 fF.

Followers late on the drawn wiring
  With the latches placed and the enables spaced, the stress decks on the extracted core still gave 4.3 to 4.7 V
  at typical: the WE short latch flipped about 20 ns later than on the schematic, so the switch conducted before
  the follower held the middle node (4.72 V on the short keeper with the electrodes open). Its kick came straight
  from the shifter output, whose weak pull-up charged the coupling capacitor and the wire slowly. The short and CE
  low latches are now kicked from inverters on VDD and every kick capacitor is larger (480 fF for the sink and
  short latches, 250 fF for CE low). That took the open-electrode short from 4.72 to 4.38 V, but the WE sink keeper
  at the cathodic start with an electrode forced high (4.66 V) and the CE low sensing at the anodic start with the
  electrodes open (4.33 V) did not move. The CI run on the extracted core gave 4.66, 4.74 and 4.58 V at typical,
  slow and fast after these three attempts.

Follower commanded from a half-flipped latch
  The waveforms of the CI run showed that the WE sink and WE short latches did flip within a few ns, but only
  their on nodes settled. The kick left the off node 0.6 to 0.7 V above VMID (about 70 fF of wiring and gates
  against 480 fF), and the weakest latch device (0.5/10 um) took some 50 ns to pull it down. That node drove the
  follower's command PMOS on VDDF with only 0.7 V, so the stacked gate reached VDDF some 50 ns after the switch or
  the sink mirror conducted: 4.66 V across the sink stack at the cathodic start with WE forced high, and 4.38 V
  across the short stack as the short closed on an open WE. The follower and rest devices of both stacks are now
  commanded by an inverter in the high domain on the latch's on node (2/0.45 um NMOS to VMID, 0.5/2 um PMOS to
  HR), which switches as soon as the on node clears VMID by a threshold. With the other repairs below, the
  stress bench on the extracted core gave 3.81 V at the cathodic start with WE forced high and 3.74 V in the short
  state with the electrodes open at typical, and 3.87, 3.86 and 3.86 V over all its states at typical, slow and
  fast once the pump is left out. At slow the bench still ends at 4.04 V, across the pump's cross-coupled pair in
  the open deck, which ngspice finished only on its retry with method=trap.

Low copy lifted by its neighbour tracks
  The CE low copy floats while CE lies within a threshold of VDD, because neither its pass device nor its keeper
  conducts. Its track ran beside low_we (65 fF) and gate_sink (52 fF), so when WE rose at the anodic start with the
  electrodes open, low_ce went to 4.27 V (4.33 V across the side-of-reference inverter, 4.52 V at slow). The
  electrode copies and their side-of-reference nodes now keep 1.2 um gaps to their neighbouring tracks (22 and
  13 fF remain), and each low copy carries 100 fF of cap_cmim to ground. The open deck then gave 3.81 V in the
  anodic state at typical, and low_ce stayed within 0.26 V of VDD at slow with WE forced high.

CE side node lifted by a CE leap
  When the CE low switch lets go of a CE forced high, CE leaps by about 4 V in 6 ns. The CE side-of-reference
  node, held high by a 0.5/6 um PMOS, was lifted 0.25 V above HR before the NMOS pulled it down, 4.23 V from
  that node to VMID at typical on the first extraction and 3.90 V once the tracks were spaced. 54 fF of cap_cmim
  from the node to HR now halves the lift, and that state gives 3.81 V at typical.

CE low follower against the switch threshold
  The CE low follower was slowed (2/0.8 um) so that the gate step did not kick the idle middle node past its 2 um
  keeper. With the wider layout it lifted the stacked gate only two thirds of the way before the switch reached
  its threshold, and the middle node dipped to 3.28 V with CE at 7.2 V (3.95 V at typical with WE forced high,
  3.90 and 3.91 V at fast in the CI run). The keeper is now 6 um, which holds the middle node within 0.15 V of VDD
  against the stack's edge current, so the follower (2/0.4 um) can lift the gate before the switch conducts. The
  middle node then stays between 3.50 and 3.65 V through that edge at typical.

Complementary enables still coupled along the spines
  With the gaps of 1.5 and 2.4 um each enable and its complement still ran side by side over the core's height,
  35 fF between sink_on and sink_onb. At the end of the cathodic phase the falling sink_on pulled sink_onb 0.24 V
  below ground while the push inverter's output sat at VMID, 3.88 V at typical and 3.94 V at fast in the open
  deck. The complements are now ordered after all the true enables, so no pair is adjacent, and the pair couples
  under 1 fF. The open deck's gap state then gives 3.72 and 3.74 V at typical and fast.

Slow plate edges cost pump efficiency
  A slew-limited predriver was tried to cut the time points of the pump's edges. On the pump block bench at typical
  the efficiency fell from 77.2% at the present edges (about 8 V/ns) to 70.1%, 64.8% and 42.8% at 4.6, 3.8 and
  1 V/ns, because both switches of one side conduct while the top plates cross, and the whole macro needed 20,000
  to 20,600 time points for the first 16 us of a pulse against 16,400 with the hard drivers. The predriver was not
  kept.

Bridge repairs that did not hold
  A WE short follower with no command device let the middle node creep to 3.93 V while WE was high. A 0.5/2 um
  pull-down on the CE low switch gate let CE kick that gate to -0.94 V at the gap edge, and a 0.5/2 um pull-down on
  the WE short switch gate gave 3.94 V there, hence 4 um and 1/1 um. Clamping the sink latch to VMID left its
  other node 1.1 V above HR, and 150 fF kicks flipped it too slowly (5.2 V on the sink stack at the cathodic start
  with WE forced high).

Bare electrode pins
  At 3.6 V, slow and fast, with the extracted core, the load, CODE 15, TRIM 0 and the pump running, CE was forced
  to 7.2 V through 1 kohm from 0.3 to 0.8 us before the shorts opened at the cathodic start, with nothing on the
  pins but the top level's wiring of 150 fF. As the CE low switch let go, CE leapt from 0.4 V to 7.2 V in about
  15 ns. That lifted below_hi_ce 0.2 V above HR while the CE_LOW edge kicked celow_on 0.1 V below VMID, so
  Xcelow_clear saw 3.93 V from gate to drain. With 2 pF on each pin the case stayed at 3.83 V at slow, and with
  5 pF at 3.82 V at slow and fast. A pad, its ESD and the lead give that much, so at least 5 pF from each pin to
  ground is a condition of use in the README, and the stress bench runs with it. These figures come from the runs
  that reported the case, which were not repeated.

Low copy floating just above VDD
  With WE forced by a square wave of 1 us levels, the load drew about 0.75 mA from VPUMP in the cathodic phase,
  more than the pump's limit, so VPUMP and CE sagged to within a few hundred mV of VDD. There neither the pass
  device nor the keeper of the CE low copy conducts. When the force rose, the tracks of WE lifted low_ce from
  3.55 V to 4.01 V in about 80 ns, across the side-of-reference NMOS from gate to source (4.01, 4.00 and 4.02 V at
  typical, slow and fast on the stress bench's slow-wave deck, extracted core). The 100 fF capacitor only slowed
  the lift, and the bench's other forced decks never held the force low long enough to pull the rail down. Each low
  copy now has a clamp to VDD, a 0.5/1 um PMOS whose gate sits on a 20/1 um PMOS diode fed with about 2 uA while
  the side-of-reference inverter reads the copy high. It sources 60 to 120 nA below VDD and sinks 0.8 to 1.4 uA
  at 0.2 V above it (single-device runs at five crossings of process and temperature, 3.6 V). The cathodic phase of the slow-wave deck then gives 3.81, 3.78 and 3.82 V.

Clamps in the middle of the VDD-domain row
  The low copy clamps were first placed next to the side-of-reference inverters, which moved every later device of
  the row and the tracks of the channel above it. The link node of the WE source keeper then coupled 32 fF to the
  CE high middle node in place of 24 fF. That node falls by volts as the anodic phase starts with WE forced high,
  and it pulled the floating keeper node down until the keeper's command device clamped it through its well, so
  the keeper's side device reached 3.94 V from drain to source at typical and 3.95 V at slow. At the end of the
  row the clamps leave the coupling at 24 fF, and that state gives 3.88 V at typical and slow, as before the
  change.

Benches
-------

CI verdict with its summary
  A sign-off that ended SIGNOFF OPEN failed CI, because .ci/run compared the whole last line with the bare verdict
  and the line carries a summary after it. CI now takes a last line that starts with SIGNOFF PASS or SIGNOFF OPEN
  and fails on any other.

Sequencer held in reset
  The first co-simulation held the sequencer in reset, because d_cosim maps the first node of an input list to the
  most significant bit of the Verilog vector, and the bench listed reset first. The bench now lists start before
  reset, matching the wrapper's control vector.

No operating point with a free rail
  The first pulse run stopped in its operating point, where gmin and source stepping both failed, because the
  flying capacitors and the capacitively coupled latches have no defined DC state. Benches that leave VPUMP free
  now raise the supplies from zero in the first 2.5 us, so that the run starts with everything off.

Time step too small at a phase edge
  The whole macro stopped with a time step too small at the supply node, at random edges and corners, under every
  integration setting. The cause was the two device sizes far beyond the kit's length range (see the level
  shifters), and runs went through once they were gone. The benches decouple VDD with 100 pF and VDDL with 20 pF,
  as the SoC's supply network does, and run with gear integration at a relative tolerance of 1e-3. Runs still stop
  at some edges, most often in the DC balance runs, whose WE source steps by 5 V in 50 ns, and at the pump enable.
  Such a run is repeated with trapezoidal integration, then gear at 3e-4, gear with a voltage tolerance of 10 uV,
  trapezoidal with a truncation tolerance of 1, gear with a charge tolerance of 0.1 fC and trapezoidal at 3e-4.
  One mismatch sample needed the sixth of these. The startup run at fast stopped 0.7 us after the first pump
  enable, and the stress run with WE forced at typical and fast, under all seven. The cause is the next entry.

Newton runaway at fast internal edges
  The remaining stops were not at a discontinuous device. At a fast internal edge the first Newton iterate pushed
  a small node several volts past a rail. The kit's PSP model has no voltage limiting, so the forward junction
  current grew with every iterate until the solution reached NaN within one attempt. ngspice starts each shorter
  retry from that iterate, so every retry fails at once, and the log names only the first node it checks (vdd).
  Three sites stopped runs again and again. The flying capacitors' bottom plates had no capacitance to the
  substrate in the macro netlist, so both plates of a capacitor jumped together by tens of volts in the first
  iterate of a clock edge. The rest devices of the WE sink's stacked gate pulled it from VDDF to VDD in under 1 ns
  when WE fell past the reference with the sink on. The code and trim shifter outputs had no wire load and swung
  far below ground in the iterates of the register load edge. The top netlist now carries 0.75 pF on each bottom
  plate (metal5 over substrate by the kit's extraction values) and 30 to 60 fF on the code and trim nets, and the rest devices are 0.5/2 um,
  which return the gate in about 3 ns. The startup run at fast then goes through at its own step. The stress decks
  run at a largest step of 2 ns, which the scan needs anyway to see short peaks, and a stopped run is now repeated
  at 2 ns and 1 ns rather than with other tolerances, which had not helped. The bottom-plate load costs the pump
  about 100 uW at 3.6 V. Runs still stop at three sites, which the retries pass: a pump clock edge, where the
  cross-coupled switches flip in about 0.1 ns within one step; the link node of the WE sink follower, which floats
  between two off PMOS in the cathodic phase; and the hold of the CE high switch gate.

Time step too small while the logic supply rises
  Runs stopped when an input of a level shifter rose together with VDDL, or sat high while VDDL rose. The benches
  now load the code, trim and enable registers only once VDDL has settled, as logic that resets low does.

Bare CE in the balance runs
  The DC balance runs left CE on 10 Mohm alone, and at about 1.2 V of the VDD ramp it fell at 38 V/us as the CE low
  short turned on, which stopped the solver at the same point in every sample at slow. Both electrodes now carry
  2 pF of pad and wiring capacitance, as on the other benches.

Logic-loss window past the end of the run
  The shortened startup run ended at 360 us, exactly where the window of the logic-loss charge ended, and the
  bench refused the window, so the first startup run at slow gave no figures. The window now ends at 355 us.

False first point of the mismatch samples
  Six of twenty mismatch samples stopped at the first time point, with IREF at -1.9e17 V, because the bench drove
  the full 10 uA into the unpowered DAC at time zero. The reference current now ramps with its supply.

Sign-off over its time
  The whole sign-off ran for more than two hours on 8 cores. A pump clock edge costs the solver 75 (trapezoidal)
  to 140 (gear at 3e-4) time points, because the flying capacitors' plates swing at 16 to 37 V/ns while both
  cross-coupled switches are off, and a pulse transient has about 500 such edges. The trim pulse now runs on the
  held rail with the pump clock stopped, the compliance ramps take 20 us in place of 35 us, the stress states are
  3 us long with one 1 us and two 400 ns forcing periods each, the startup run has the pump clock for 57 us in
  place of 91 us, and the relative tolerance is 1e-3 in place of 3e-4. A whole pulse at typical with trapezoidal
  integration at 1e-3 gave the charge error and mismatch of the gear run at 3e-4 within 0.01 percentage point, and
  a pump efficiency of 81.1% against 82.0%.

False peak from trapezoidal retries
  The stress deck with the electrodes open at slow stopped with a time step too small, and its first retry with
  trapezoidal integration at the deck's 2 ns step read 4.04 V across the pump's cross-coupled pair, which failed the
  overstress row. The same deck gave 3.836 V with gear at 1 ns and 3.828 V with trapezoidal integration at 0.5 ns, so
  the peak was trapezoidal ringing at the plate edges. Runs that look for a device's largest voltage (stress,
  power_down, the forced runs of clock_loss) now retry with gear at 1 ns first and use trapezoidal integration only
  at 0.5 ns.

Benches past their time limits under load
  In the CI run on commit 3690ce2 every core carried more than one job for most of the run (both configurations,
  three stress workers a corner, 20 mismatch seeds and the copy-branch fault rerunning them), and each job ran at
  about half its speed on a quiet machine. The pumped pulse at slow passed its 90-minute limit, the startup run at
  slow its 75-minute one and the clock_loss run at slow its 30-minute one, so their rows gave no value at slow. The
  copy-branch fault now runs on the short core row, the stop site at the rest release that repeated most balance
  runs is gone, and the pumped benches may run for 120 minutes, clock_loss and power_down for 60.

Matrix fill-in at slow
  The CI run on commit 4c0032f passed the CI system's two-hour limit. Profiling one balance run of a slow mismatch
  sample (ngspice rusage) showed 39,291 fill-in non-zeroes against 4,876 for the same deck at 27 C and 3.3 V:
  ngspice's default sparse solver chose its pivot order from the values of the slow corner's first operating point,
  and factoring took 92 s of a 120 s run. The first 12 us of the pulse at slow had not finished after 9.5 minutes
  with that solver, against 3 minutes with KLU, which orders the matrix from its pattern alone; at typical the two
  took 233 and 202 s. Every configuration now runs with KLU (the option klu beside gear and 1e-3). The same balance
  run then took 23 s with the same time points and iterations, and the stress bench at slow 1,253 s of CPU against
  8,323 s in the CI run on commit 3690ce2.

Fault builds deleting each other's kit files
  The CI system's run on commit 5d4a434 failed after 69 minutes, because the build of the copy-branch fault stopped
  in KLayout with /tmp/rfcmim_code_pre.py missing. The kit's cell library writes each cell's code to a file of that
  name in the temporary folder as KLayout starts and deletes it after loading, and the two fault builds that draw
  the core ran side by side, so one deleted the other's file. Four copies of the core drawn at once, ten times over,
  failed once in 40 runs. Each copy of the project now gives KLayout a temporary folder under its own build folder,
  and the same test gave no failure in 40 runs.
