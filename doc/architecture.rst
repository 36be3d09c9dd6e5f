Architecture
============

The macro drives a biphasic, charge-balanced current pulse of up to 150 uA into an electrode pair (WE, the working
electrode, and CE, the counter electrode). It runs from one supply VDD of 3.0 to 3.6 V with a 1.08 to 1.32 V logic
supply VDDL for its inputs, uses only sg13_hv MOS, cap_cmim and rppd, and makes its own rail VPUMP at about twice
VDD. Every output stack is two devices high, and a self-adaption bias keeps every device within 3.9 V at 3.6 V.

Current paths
-------------

In the cathodic phase the current runs from VPUMP through the CE high stack, CE, the load, WE, the WE sink stacked
NMOS, the sink cascode and sink mirror to ground. In the anodic phase it runs from VPUMP through the source mirror
and cascode, the WE source stacked PMOS, WE, the load, CE and the CE low stack to ground. The sink current is the
DAC current times 5 x (192 + b)/200, where b = TRIM + 8 is the trim bank weight. The source current is the DAC
current times a gain-1 copy times 5. The DAC therefore cancels between the phases, and the trim scales the sink
alone.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - level_shifter
     - VDDL to VDD. An inverter on VDDL, two input NMOS and a cross-coupled PMOS latch, with a 2/2 um PMOS
       capacitor from the inverted output to VDD so that it stays within its rails while it floats at an input
       edge. An NMOS on the output, driven by a rest signal, resets the latch, so the output rests low. During rest
       the pull-down of the inverted output is opened as well, so both outputs rest whatever the input holds, and
       a high-side driver sees both of its turn-off kicks. Delay 3 to 7 ns into 50 fF.
   * - level_shifter_high
     - The same, resting high. It serves WE_LOW and CE_LOW, so the electrodes stay shorted with every drive off
       while VDDL is absent.
   * - vddl_detector
     - One cell drives VDDL_MISSING to the rest devices of the ten code, trim, clock and pump shifters directly and
       to the five enable shifters through the phase watchdog. Two series NMOS gated by VDDL pull
       against a 0.3/16 um PMOS load, the same contest that flips a shifter, but with the load relatively stronger.
       VDDL_MISSING therefore rises at a VDDL of 0.80 to 1.01 V, 90 to 160 mV above the level where the shifters
       stop flipping (0.64 to 0.85 V), and falls again below 1.05 V, under the 1.08 V minimum of VDDL. A
       0.3/60 um PMOS gives about 35 mV of hysteresis. It draws 1.2 to 2.8 uA from VDD while VDDL is present. The
       figures come from transients of the detector and one shifter at the three corners and seven crossings of
       process, supply and temperature.
   * - phase_watchdog
     - Times every drive request (SINK_EN, SOURCE_EN, CE_HIGH, read at the pins by three NMOS against a weak load).
       While a request is on, a tenth of IREF, copied from the DAC's reference mirror through ten times its
       resistor, is mirrored down to 100 nA into 8 pF of cap_cmim, and an NMOS threshold trips the timer after 60
       to 88 us (59.7 to 87.1 us over the eight corners and crossings of the block bench), against the 20 us
       phase. The expired timer rests the three drive shifters, and about 120 ns later the two short shifters, in
       the order the sequencer uses, through two NOR gates shared with VDDL_MISSING. There is no latch: the timer
       keeps charging while any request stays and empties within ns once every request falls, so the rest lasts
       exactly as long as the stuck request. It draws under 0.5 nA while idle and about 4.5 uA during a phase.
   * - pump
     - Clock gate (both bottom plates low while disabled), hard-switched bottom-plate drivers, cross-coupled NMOS
       and PMOS pairs, flying capacitors of 2 x 150 pF and a storage capacitor of 150 pF. The charge of a
       half-cycle is bounded in the transfer path: a PMOS limit of about 400 uA (36 times a threshold-referenced
       bias of 10 uA that is on only while enabled, started by a 0.3/10 um PMOS diode) with a cascode in its own
       well feeds VPUMP from the internal rail. PMOS devices gated by the internal rail precharge both flying capacitors to VDD while idle. A
       diode-connected PMOS from VDD holds VPUMP 0.3 to 0.5 V below VDD while disabled. Each bottom plate carries
       an estimated 0.75 pF to the substrate (metal5 area and fringe), which costs the drivers about 100 uW at 3.6 V.
   * - rail_discharge
     - Clamps VPUMP to about twice VDD when VDD falls faster than the rail. A PMOS pair compares VMID with VDD from
       a 3 uA tail that comes from VPUMP and is gated by VDD, so it draws nothing with the pump off and keeps
       working once VDD has gone. A mirrored reference current gives a dead zone, and the dump starts about 15 mV
       above VDD (VMID rests 20 to 100 mV below VDD in use). The excess over the dead zone is mirrored 20 times (up
       to 60 uA) into a PMOS diode on VPUMP, and a 50:1 PMOS mirror from that diode dumps VPUMP into VDD at 1.5 to
       2.3 mA, and a cascode from the tail keeps its low side near VMID, so each device holds about half the rail.
       It is a clamp, not a latch, so a brown-out recovers by itself.
   * - dac
     - IREF into a cascoded NMOS mirror (the pin sits at 0.9 to 1.15 V), a PMOS bias of five 2 uA units, and binary
       PMOS cells of 1, 2, 4 and 8 units, cascoded and steered to the output or to ground, so they stay on.
   * - sink_mirror
     - NMOS cascode mirror with its taps near 0.25 V (an rppd drop between the cascode and mirror gates). Fixed
       output of 192 of 200 fingers and a trim bank of 1, 2, 4 and 8 fingers, the top bit inverted. Each trim
       branch has its own cascode on the output cascode bias, so SINK_EN switches it with the fixed output, and its
       code switch sits above that cascode. A shield NMOS
       with its gate on VDD above the output cascode and the trim switches takes the drain swing, against impact
       ionization and against overstress of an off trim switch when SINK_EN falls. The output
       cascode gates are switched between their bias and ground by SINK_EN. Gain-1 copy branch of 120 um2 of gate,
       on while PUMP_EN is high and SINK_EN low, with PMOS keepers holding the copy node at VDD while it is off.
   * - source_mirror
     - PMOS cascode mirror on VPUMP, gain 5. Its input diode takes the copy current through a diode-connected NMOS
       shield and a stacked NMOS with its gate on VDD. The output cascode gate is switched between its bias and
       VPUMP by the WE source high-side driver. A PMOS shield with its gate on VDD, in a well that follows the
       higher of its source and drain, keeps the cascode's drain above VDD plus a source-gate voltage while the
       bridge node dips at an anodic edge.
   * - midrail
     - Electrode copies clamped at VMID feed HR, the highest of VPUMP, WE and CE, through PMOS selectors (the VPUMP
       selector is gated from VMID so it always conducts). A divider of 2 x 200 kohm rppd with a replica PMOS diode
       on each side of VMID, and 2 x 30 pF of cap_cmim, gives VMID = HR/2 and, at the foot of the lower diode,
       VMIDF = VMID - VSG. VDDF = VDD + VGS comes from an NMOS diode onto VDD fed with about 5 uA from HR.
   * - high_side_driver
     - 150 fF couplings into a weak latch between VMID and VPUMP, skewed to its off state, so it powers up and
       re-enables off at any VPUMP from VDD - 0.7 V up. Fast PMOS turn-off, bounded turn-on through a long NMOS, and
       a hold at VMID once the switch is fully on. Two copies, CE high and WE source.
   * - hbridge
     - WE sink stacked NMOS, WE source stacked PMOS, WE short and CE low NMOS switch stacks, CE high PMOS switch
       stack, electrode sensing with clamped low copies, stacked-gate selection, keepers, n-well selectors and the bounded turn-on of the CE
       switches (216 fF Miller capacitors from CE onto the CE high and CE low switch gates).
   * - core
     - hbridge, sink_mirror, source_mirror and midrail: the part that is drawn, by layout/core.py (a klayout.db
       script on the kit's PCells). Devices sit in rows over routing channels, with Metal3 tracks and Metal4
       spines. The sink mirror's input, output, copy and trim fingers, and the source mirror's input and output
       fingers, share common-centroid pairs of rows with dummies at both ends. The divider resistors are placed
       A B B A and the midrail capacitors in a common-centroid array. Each stacked PMOS has its own n-well with its
       selectors. The core's extraction (Magic, capacitance only) has its fingers joined as the schematic writes
       them, and it replaces the schematic in every bench.
   * - stimulator
     - The top netlist with the pins, fifteen level shifters, the pump, the rail discharge, the DAC, two high-side drivers, the core and
       estimated wire loads.

Self-adaption bias
------------------

NMOS stacks take VDD as their mid reference and PMOS stacks take VMID. Each electrode has a high copy (the electrode
clamped from below at VMID) and a low copy (clamped from above at VDD), read by gates only. The low copy is passed
by an NMOS with its gate on VDD and pulled to VDD by an NMOS keeper gated by the electrode, so neither device
conducts while the electrode lies between VDD and a threshold above it. A PMOS clamp to VDD therefore holds the copy
while it reads high. The clamp's gate sits on a PMOS diode fed with about 2 uA, and the feed is switched on by the
side-of-reference inverter only while that inverter reads the copy high. The clamp then sources 60 to 120 nA while
the copy is below VDD and sinks 0.8 to 1.4 uA once the copy is 0.2 V above it. After the electrode has been above
VDD, that small current reaches it through the pass device until the electrode is about 1 V below VDD, and none
reaches an electrode further below. Each low copy also carries 100 fF to ground against coupling. A stacked gate
rests at its reference. While its stack is commanded on and its electrode lies beyond the reference, the gate moves
to the follower level (VDDF for NMOS, VMIDF for PMOS), so that the middle node sits at the reference. For the CE
high stack the follower is allowed only for about 0.6 us after CE_HIGH rises (an rppd and cap_cmim one-shot), which
covers the slowest edge, and for the CE low stack only until CE has crossed the reference (a latch set by the enable
edge and cleared by the sensing). The WE sink and WE source stacks keep the follower through their phases. The WE source stacked gate returns to
VMID over about 40 ns after SOURCE_EN falls, because the source mirror runs on for 8 to 12 ns until its driver has
turned it off.
The WE short stack has a follower of its own, set by a latch that WE_LOW kicks, because the short can close on an
open or forced WE at the rail. The WE sink and WE short followers and their rest devices are commanded by an
inverter in the high domain on the latch's on node. The kick leaves the latch's off node well above VMID on the
drawn wiring, while the on node clears VMID by a threshold within a few ns, so the follower no longer waits for the
weak latch to settle. Every follower's link node (between its command and side PMOS) is held at a defined
level while the follower is idle: the command device of the WE sink and WE short followers sits on VDDF, and the CE
high link has a rest device to VMID outside the edge window.

Keepers tie the middle node of every stack to its reference while the stack is off and its electrode lies beyond
the reference. The CE low keeper is 6 um wide, so it holds the middle node within 0.15 V of VDD against the
stack's edge current, and the CE low follower can lift the stacked gate before the switch reaches its threshold.
The CE keepers are released by the switch gate rather than by the enable, so the middle node is held
until the switch conducts. A parallel device ties each keeper's inner node to the middle node while the stack
conducts. The WE source keeper's command device is gated from the VDD domain, so an NMOS shield with its gate on
VDDF holds its drain near VDD and it stays off while src sits above VDD. Each stacked PMOS has its own n-well, selected to the higher of its source and drain. The CE switch gates
and the WE short switch gate are driven through bounded currents with Miller capacitors from their electrode, so
the electrode slews at 40 to 60 V/us at a phase edge.

The latches of the high domain (VMID to HR) are flipped by coupling capacitors of 250 to 480 fF, each driven by
an inverter so that the kick has a sharp edge. The WE sink latch is kicked from two inverters on VMID, so its kick
shrinks with a sagging rail; the WE short and CE low latches are kicked from inverters on VDD. A kick only flips its latch
while the latch node carries little wiring, so in the drawn core each coupling capacitor sits next to its latch
(40 to 90 fF of extracted wiring on the latch nodes). The high-side drivers keep their latch nodes inside the
cell; the source mirror's off command, whose wire into the core carries about 160 fF, comes from an inverter on
the driver's other latch node.

Sequencer
---------

The sequencer (rtl/sequencer.sv, clk, rst_n, start; busy and six enables) idles with WE_LOW and CE_LOW high. A
start raises PUMP_EN, waits 80 cycles of the 10 MHz clock, releases the short for one cycle, runs 200 cycles
cathodic (SINK_EN, CE_HIGH), 50 cycles open, 200 cycles anodic (SOURCE_EN, CE_LOW), one open cycle, and shorts the
electrodes again with PUMP_EN low. Every enable rises one cycle after its opposite fell. All outputs are registers.
In benches it runs in ngspice's d_cosim under Icarus with its clock inside the digital domain.

Trim
----

The production trim runs at 27 C and 3.3 V at the corner's process. One DC balance run (a short transient whose
enables rise only after the supplies have settled, VPUMP forced at 2 x VDD - 0.25 V, WE held at 2 x VDD - 0.95 V in the cathodic state and 0.7 V in the
anodic) steps TRIM through all sixteen codes in its cathodic phase, 0.8 us each and read over the last 0.4 us, and
reads the source once in its anodic phase, because the source mirror carries no trim. The code nearest the balance
is taken, with the DC charge of one step over 20 us. One pulse at that code with the sequencer, VPUMP still held and
the pump clock stopped, then corrects the code by the net charge over the step charge, rounded. The tester therefore
needs no pump clock, and the trim takes one pulse transient without the pump's edges. The pulse that judges the
trimmed macro runs with the pump working.

Supply sequence
---------------

VDDL may rise after VDD and fall before it. While it is absent every enable rests off and both shorts rest on.
With the pump off, VPUMP sits 0.3 to 0.5 V below VDD, VMID at half of it, and the NMOS stacked gates rest on VDD.

The logic supply may also sag while VDD stays up. The VDDL detector asserts above the level where the shifters stop
flipping, so the enables rest within 2.5 to 5.6 us of a sag to 0.8 V at the three corners, whatever the frozen
logic holds on its outputs. At ff, 3.0 V and 85 C the shifters still work at 0.8 V and the detector does not
assert there, so a sequencer frozen by the sag is ended by the phase watchdog, 63.5 us after the phase began.

A sequencer clock that stops in mid-phase leaves its enables where they were. The phase watchdog then rests the
bridge 60 to 88 us after the phase began, so a stuck phase delivers at most 13 nC at full scale, and the shorts
discharge the double layer from there on.

When VDD falls faster than the rail, the rail discharge clamps VPUMP to about twice VDD, so VPUMP and VMID follow
VDD down. With the pump running and VDD falling from 3.6 V to 0 in 1 us, no device exceeds 3.74 V at the three
corners, and VPUMP is within 1 V of VDD 2.1 to 3.4 us after the fall begins. These figures hold with VDDL up until
VDD falls. When VDDL falls first, the pump stops with its internal rail charged, and its devices exceed 3.9 V once
VDD is gone. This case fails. The last 0.5 to 0.8 V of the rail
leaks away, because below one PMOS threshold no device has gate drive. A fall in 300 ns or less is faster than the
dump can follow (3.92 V at 300 ns and 4.52 V at 100 ns on a block run at fast).

Pump edges
----------

The bottom-plate drivers switch hard, so the plates move at about 8 V/ns and each pump edge costs the solver about
100 time points, nine tenths of a pumped pulse's cost. A slew-limited predriver was tried: at 4.6, 3.8 and 1 V/ns
the efficiency on the pump block bench fell from 77.2% to 70.1%, 64.8% and 42.8%, because both switches of a side
conduct while the top plates cross, and the whole macro took more time points, not fewer, because the predriver's
own edges cost as much as the slower plates save. Bounded plate edges need switch gates driven apart from the
tops, which this pump does not have.
