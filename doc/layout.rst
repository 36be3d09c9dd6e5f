Layout of the core
==================

The core (hbridge, sink_mirror, source_mirror and midrail) is drawn by layout/core.py, a klayout.db script that
places the kit's PCells (library SG13_dev) and draws every wire itself. `make layout` writes build/core.gds, which
is never committed, and `make picture` redraws doc/core.png from it. The top cell core holds one cell for each
block and the wiring between them.

.. image:: core.png
   :width: 420

Floorplan
---------

Devices are placed in rows, and a routing channel lies under each row. Every source, drain and gate strip leaves
its device upwards on Metal2 and ends on the Metal3 lane of its net in the channel above. Every device has its
own tap strip below it (ptap1 for NMOS, ntap1 inside the device's n-well for PMOS), which leaves downwards on
Metal2 to the channel below. Lanes of one net in different channels are joined by a Metal4 spine on the right
side, and each port is a Metal3 pin at the top of its spine. A capacitor brings its bottom plate down on Metal5
and its top plate on TopMetal1, and both end on the channel under it through a via stack.

Lanes and spines are ordered with the enables first, then the supplies, then the analog nets, so that a supply
lies between the enables and the analog nodes. The electrode and switch nets (we, ce, vss, vpump and the middle
nodes of the short, CE low and CE high stacks) are drawn wide, with a via on every 0.41 um of their strips and
doubled vias at each lane and spine.

The rows, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Rows
     - Contents
   * - sink_mirror
     - the mirror pair of rows, then the cascodes, trim switches, shield, enable and copy branch
   * - source_mirror
     - the mirror pair of rows, then the cascodes, output switch, output shield with its well selectors, and the
       NMOS shield and stacked device
   * - midrail
     - divider and follower resistors with the copies, selectors and replica diodes, then two rows of capacitors
   * - hbridge
     - the VDD domain (electrode low copies, stacks and their gate drive), the high domain (high copies, latches,
       rest and follower devices), the stacked PMOS, then the coupling capacitors and the edge delay

The bridge is a table in the script, one device a line with its terminals, size and row, so that a change of
cells/hbridge.spice is followed by editing the same lines there.

Matching
--------

The sink mirror's input, output, copy and trim fingers (l = 2 um, 1.5 um a finger) share a common-centroid pair
of rows. Both rows carry the same drains, spread evenly, and the upper row is the lower one reversed, so each
device has its centroid at the centre of the pair. Two fingers share each drain strip and all sources are on
vss. A dummy finger with its gate on vss ends each row. The single trim1 drain sits in the middle of the lower
row, and the one-finger trim0 sits just past that row's right-hand dummy, because a single finger cannot share a
drain strip. The source mirror's input and output fingers (2 um a finger) are placed the same way on vpump.

The divider resistors of the midrail are each cut into two sections of four 48.125 um pieces and placed A B B A.
Each 30 pF capacitor is four 70.5 um squares in parallel, because the kit allows at most 5625 um2 for one MIM
device, and the eight squares form a common-centroid array of A B B A over B A A B.

Every PMOS sits in its own n-well with its own tap. Neighbours on the same well net share one well, which puts
each stacked PMOS (WE source, CE high, and the source mirror's output shield) in one well with its two well
selectors.

Long resistors are drawn as straight pieces of equal length in series, which LVS merges back into one device:
385 um as eight pieces of 48.125 um, 800 um as sixteen of 50 um, 1000 um as twenty of 50 um and the 40 um bias
resistors as two of 20 um.

Results
-------

The figures were measured on build/core.gds as built by the layout script with the low copy clamps at the end of
the VDD-domain row, in the CI run of commit 955c7a7 (signoff/core.toml, SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Size
     - 606.2 um x 642.3 um, 0.389 mm2
   * - DRC, the kit's KLayout deck through signoff (`signoff run signoff/core.toml --only drc,lvs,pex`)
     - no violation; density and antenna rules are not run
   * - LVS through signoff, against cells/core.spice and the four block files
     - match
   * - Extraction
     - Magic, capacitance only, through `signoff extract layout/extract.toml core`; scripts/merge_fingers.py joins the
       819 extracted MOS into 162 devices as the schematic writes them and moves the coupling capacitors under
       1 fF (about 4% of the coupling) to ground on both nets. signoff's pex check holds that netlist to the
       schematic and to Magic's capacitance.

The latch nodes of the bridge's high domain must carry little wiring, because coupling capacitors of 150 to
290 fF flip them. Each coupling capacitor is therefore placed next to its latch in the high-domain row, and a net
that is not a port and has lanes in more than one channel gets a short spine just past its rightmost strap
instead of one at the right-hand side. The latch nodes then carry 40 to 90 fF of extracted wiring; spread over
the row they carried 140 to 160 fF, and the kicks did not flip them. The tracks and spines of the enables keep
gaps of 1.5 and 2.4 um, because an enable and its complement side by side coupled 150 fF and pulled each other
past the rails. The complements are ordered after all the true enables, so that no enable lies beside its own
complement. With the gaps alone sink_on and sink_onb still coupled 35 fF along their spines, and the pair now
couples under 1 fF.

The electrode copies and their side-of-reference nodes (low_we, low_ce, high_we, high_ce and the four below nodes)
keep a gap of 1.2 um to the tracks on either side. They are held by weak or briefly off devices, and with the
common 0.3 um gap the track of low_ce carried 65 fF to low_we and 52 fF to gate_sink, which lifted it 0.7 V above
VDD as WE rose. With the wide gaps it carries 22 fF and 13 fF.

Extracted wiring of a few inner nets of the core (all couplings summed):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Estimate before the layout
     - Extracted
   * - sink
     - 60 fF
     - 79 fF
   * - src
     - 60 fF
     - 146 fF
   * - copy
     - 60 fF
     - 44 fF
   * - highest
     - 60 fF
     - 384 fF
