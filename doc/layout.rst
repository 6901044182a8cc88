Layout
======

Switching quad
--------------

``dubsy_quad`` holds the four switches of the Gilbert quad. Each switch is split into unit fingers (20 um in eight 2.5 um fingers at L = 0.13 um in the sizes of ``design/sizes.yaml``), so the array has 32 active units in two rows of 16 with a dummy at each end of each row. The rows repeat the patterns ABCDDCBA (upper) and CDABBADC (lower), once for every four fingers of a switch, and the lower row is shifted by half a unit pitch. Both patterns are mirror-symmetric, so the four switches share one centroid in x and in y.

.. list-table::
   :header-rows: 1

   * - switch
     - drain
     - gate
     - source
   * - A (M1)
     - ifp
     - lop
     - sp
   * - B (M2)
     - ifn
     - lon
     - sp
   * - C (M3)
     - ifn
     - lop
     - sn
   * - D (M4)
     - ifp
     - lon
     - sn

The gates of both rows face a shared LO channel between them. The channel holds five Metal3 tracks (vss, lop, vss, lon, vss), so each LO line runs between two grounded shields on the same metal over its whole length. A Metal2 ground plane lies under the channel, opened only around the landing pads where a gate stub comes up from Metal1. The half-pitch shift keeps the Metal1 gate stubs of the two rows apart where they cross the channel. Sources and drains leave on the outer sides into four Metal2 tracks per row, and four Metal3 straps beyond the ring join the upper and lower tracks of each net. The upper channel runs sp, sn, ifp, ifn outward from its row, and the lower channel swaps each pair (sn, sp, ifn, ifp). With one order on both sides, sn lay beside ifp twice, and ``python -m dubsy.wiring build/extracted/dubsy_quad.spice --matrix`` on that layout gave 7.55 fF of drain-to-source coupling for switch D against 2.38 fF for its twin B. With the swap the same command reads 5.54 fF and 4.07 fF, and the remaining difference comes from the order of the straps.

A closed p+ substrate ring (Activ, pSD, a contact row and Metal1) encloses the array and both source and drain channels. The dummies have gate, source and drain tied to the ring on Metal1, and the ground plane and the shields reach the ring through vias. Every port is labelled on metal in the top cell: lop and lon on the Metal3 LO lines at the left edge, sp, sn, ifp and ifn on the Metal3 straps, and vss on the ring's Metal1.

The layout is rebuilt by ``make layout`` from ``design/sizes.yaml``. With the present sizes it is 28.25 um x 17.80 um, as printed by that step (it was 19.46 um x 16.80 um with the first-cut sizes of four 2 um fingers, on which the extracted wiring below was measured).

How the layout is built
-----------------------

Unit devices are variants of the kit's SG13_dev ``nmos`` PCell, created through klayout.db with parameters given as strings (``w = '2u'``). The generator places one variant in a scratch layout first and reads its Activ, gate and Metal1 strips, so the pitch and the routing points follow the PCell rather than numbers typed into the generator.

laygo2 supplies the placement grid and the routing grids. A ``NativeInstanceTemplate`` wraps the PCell unit with the bounding box and the source and drain pins read from it. The rows sit on a ``PlacementGrid`` whose columns are half a unit pitch apart. Three ``RoutingGrid`` objects carry the wiring: Metal1 strips to Metal2 channel tracks with Via1, Metal3 straps to Metal2 tracks with Via2, and Metal1 gate stubs to Metal3 LO tracks with a stacked Via1 and Via2. laygo2's ``route`` places the wires and the via instances on these grids. Our own writer turns the laygo2 objects into klayout.db shapes, PCell instances and via stacks, and writes the GDS.

Some shapes do not fit a routing grid and are drawn with klayout.db directly: the poly gate contacts, the dummy ties, the guard ring, the ground plane with its openings, the bridges between landing pads of one net that sit closer than the Metal2 space, and the port labels. The top cell is flattened before it is written.

laygo2 did not stall, so the fallback to plain klayout.db was not needed. Two points came up on the way. laygo2 imports matplotlib at start-up, so matplotlib is a dependency of the project. The nmos PCell draws extra small Activ boxes inside the device when the ``model`` parameter is given, so the generator reads the merged Activ region.

Layout checks
-------------

``make checks`` runs two checks of our own on the GDS and writes ``reports/layout_checks.txt``.

The ring and shield check (``python -m dubsy.checks.ring_shield``) reads labels and shapes with klayout.db. It fails unless a closed p+ ring on vss encloses every NMOS gate, and unless every segment of lop and lon on its routing metal has vss shapes on the same metal within 1.0 um on both long sides over its whole run. It prints the ring gap and the shield coverage of each side in um. A failing side also prints the length that faces another net, and the length that has no shape within range, which is the run less the covered and facing lengths. A side fails only when more than one database unit of it is uncovered, so an uncovered stretch of one unit is not printed either (tests/test_ring_shield.py, test_empty_run_beside_a_facing_net).

A cell with PMOS devices also needs a closed n+ ring on the supply (``--supply``, vdd by default) around every PMOS gate. The doublet, with fold_p and fold_n in one n-well, will be the first such cell. A PMOS gate is GatPoly over Activ inside NWell with pSD. The n+ ring is Activ without pSD that touches the n-well or spans a PMOS gate, so a tie ring drawn inside the well counts as well as one drawn around it. nSD may be drawn but is not required, because the kit's ntap1 draws none. A cell without PMOS passes this part with the line ``gates: no PMOS gate, no n+ ring needed``, which is what the quad prints.

An open ring is grown until it closes around its gates, and the gap printed is the widest opening that had to be closed. The sizing runs on the layout scaled by two, so a gap of one database unit reads 0.001 um. A ring broken in more than one place is one ring in the report, with its widest gap and the number of pieces. This holds for the p+ ring and the n+ ring alike.

A cell without LO lines, such as the doublet, is checked with ``--lo ""``, which prints that no LO net was asked for and skips the shields. Without that option lop and lon are asked for, and a cell without their labels fails. The quad still runs with the command line of ``make checks`` (``python -m dubsy.checks.ring_shield build/gds/dubsy_quad.gds --cell dubsy_quad``) and passes in about 0.2 s.

The tests in ``tests/test_ring_shield.py`` draw their layouts with klayout.db at test time. The cases for the n+ ring and for a cell without LO are these:

.. list-table::
   :header-rows: 1

   * - layout
     - expected
   * - closed n+ ring inside the well, and one around it
     - pass, gap 0.000 um
   * - n+ ring closed by two abutting bars
     - pass, gap 0.000 um
   * - n+ ring with a gap of one database unit
     - fail, gap 0.001 um
   * - gaps of 0.2 um and 0.4 um on the two sides, in both orders
     - fail, gap 0.400 um in 2 pieces
   * - PMOS without an n+ ring
     - fail
   * - n+ ring labelled other
     - fail, ring on net other
   * - n+ ring labelled vcc, checked with ``--supply vcc``
     - pass
   * - a third PMOS in a well of its own
     - fail, gate outside every closed n+ ring
   * - NMOS array without PMOS
     - pass, no n+ ring needed
   * - NMOS without a p+ ring
     - fail
   * - cell without LO, ``--lo ""``
     - pass
   * - the same cell with lop and lon asked for
     - fail, both labels missing
   * - LO list with an empty name (``lop,,lon``)
     - fail
   * - missing GDS, missing cell, garbled file, with ``--lo ""``
     - fail, one line each

The kit's KLayout LVS deck (``run_lvs.py``, deep mode) compares the GDS with a CDL view of the same jinja2 template, in which the switches are M devices, because the deck reads kit MOS devices only in that form. ``run_lvs.py`` exits 0 on a mismatch too, so ``python -m dubsy.checks.klayout_lvs`` reads the comparison back from the lvsdb and fails on any unmatched circuit, device, net or pin. The deck names the lvsdb after the layout file up to its first dot, not after the cell, and the check reads it under that name. A database left by an earlier run in the same folder is removed before the deck starts, and a run folder that can't be made fails the check with a line.

``signoff run signoff/mixer.toml`` runs the kit's DRC, Magic extraction with netgen LVS, and RC extraction of the quad.

Extracted wiring
----------------

``signoff extract signoff/mixer.toml dubsy_quad`` writes the RC-extracted netlist to ``build/extracted/dubsy_quad.spice``, and ``python -m dubsy.wiring build/extracted/dubsy_quad.spice`` reduces it net by net. It finds the resistance from each port to every device terminal on its net by nodal analysis of the extracted resistors, and sums the extracted capacitors to vss and to other nets. Values carry the SPICE suffixes f to g, meg among them; a value that is not a positive finite number stops the reduction with the line that holds it. The table was made by those two commands on the layout of the first-cut sizes, and ``--matrix`` adds the capacitance between every pair of nets.

.. list-table::
   :header-rows: 1

   * - net
     - terminals
     - port to terminal (ohm)
     - to vss (fF)
     - to other nets (fF)
   * - ifp
     - 8
     - 20.8 to 23.0
     - 2.46
     - 13.90
   * - ifn
     - 8
     - 20.9 to 23.5
     - 3.02
     - 12.45
   * - lop
     - 8
     - 30.6 to 33.8
     - 7.42
     - 1.60
   * - lon
     - 8
     - 29.4 to 33.5
     - 7.01
     - 1.60
   * - sp
     - 8
     - 19.3 to 21.6
     - 1.95
     - 11.14
   * - sn
     - 8
     - 19.5 to 21.7
     - 1.68
     - 12.63

Most of the resistance sits in single vias, which Magic's extraction rules give 9 ohm each, and in the diffusion and poly contacts. The straps therefore carry two Via2 where each net's whole current turns onto them. That took the source and drain terminals from 25 to 29 ohm down to about 20 ohm. The four fingers of a switch share the load, so one switch sees roughly a quarter of this in series, small against the 1/gm of the switch. The LO lines see about 32 ohm per gate, which with a few fF of gate capacitance a finger is far below a picosecond. In the run of ``signoff run signoff/mixer.toml --only drc,lvs,pex`` on this layout the area figure was 326.84 um², and LVS matched 16 devices and 7 ports.

IF loads
--------

``dubsy_loads`` holds what hangs on the IF nodes: the two rppd loads from vdd, the IF capacitors and the PMOS bleed units (8 a side in the first-cut sizes). The cell is drawn mirror-symmetric about x = 0 with ifp on the left, and every size comes from ``design/sizes.yaml`` through the same context that renders ``cells/dubsy_loads.spice`` (the bleed unit and its count a side are read from the ``bias.mirror`` block). With the first-cut sizes it is 47.20 um x 61.25 um, as printed by ``python -m dubsy.layout dubsy_loads``.

From the bottom up the cell contains three parts:

- The loads. Rload_p and Rload_n (w = 2 um, l = 15.98 um, b = 0) stand upright side by side, 2 um apart, with one dummy of the same size outside each. The dummies have both contacts on the p+ ring. The top contacts go straight up to the n+ ring on Metal1, and the bottom contacts come up to Metal2 and across to the risers.
- The bleed array, two rows in one n-well inside a closed n+ ring on vdd. Each row alternates the sides (ABABABAB above, BABABABA below, A on ifp) and ends in a dummy whose gate, source and drain are tied to the ring, so the mirror about the axis maps every ifp unit onto an ifn unit. The gates of both rows face a shared channel, where one Metal1 strap on pbias covers every gate bar. Sources run out to the ring, and drains run out to two Metal2 tracks a side, in the same order (ifp nearest the row) in both channels.
- The capacitors above the p+ ring, all bottom-aligned: Cif on the axis, with Cif_p to its left and Cif_n to its right. The top plates leave on TopMetal1 tabs and come down through TopVia1 and Via4 onto two Metal4 buses, ifp on the left and ifn on the right. Cif's bottom plate (ifn) comes down the same way on a Metal5 tab. The bottom plates of Cif_p and Cif_n reach the p+ ring through a stack from Metal5 to Metal1 at their outer edges.

Two Metal3 risers just outside the n-well carry ifp and ifn from the bottom edge up to the buses, and pick up the bleed tracks and the load contacts on the way. A closed p+ ring on vss surrounds the loads and the n-well. It is the substrate tie of the cell and the body contact of the rppd loads.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - ifp
     - Metal3
     - bottom edge at x = -2.0 um, under Rload_p
   * - ifn
     - Metal3
     - bottom edge at x = +2.0 um, under Rload_n
   * - pbias
     - Metal2
     - left and right edges at y = 26.75 um, across the gate channel
   * - vdd
     - Metal2
     - left and right edges at y = 28.7 um, from the n+ ring
   * - vss
     - Metal1
     - bottom side of the p+ ring, at x = 0

The quad's drains are meant to come up to the ifp and ifn stubs from below. The vdd and pbias lines can be reached from either side, and the whole p+ ring can serve as vss.

Cif is not symmetric by itself, because its bottom plate (on ifn) is a 23.55 um square of Metal5 over the substrate. The extraction below puts 3.8 fF more on ifn to vss than on ifp. Most of that comes from this plate: in a trial extraction of an earlier version, with Cif taken out of both the layout and the schematic, the difference fell from 5.4 fF to 1.2 fF. Splitting Cif into two halves with opposite plates would cancel it, but that is a netlist change.

The kit's KLayout LVS deck passes Cif in either orientation, so only signoff's netgen LVS checks that the top plate sits on ifp. We tried this with Cif's nodes swapped in a copy of the schematic: netgen failed on both plates and the KLayout deck still passed. The CDL rendering of rppd and cap_cmim needed no change for that deck.

Extraction of the loads
~~~~~~~~~~~~~~~~~~~~~~~

The loads are extracted with ``parasitics = "c"`` in ``signoff/mixer.toml``, because Magic's resistance extraction can fail on such cells. ``signoff extract signoff/mixer.toml dubsy_loads`` followed by ``python -m dubsy.wiring build/extracted/dubsy_loads.spice --matrix`` gave the following wiring capacitance (fF). The drawn cap_cmim devices are not included.

.. list-table::
   :header-rows: 1

   * - net
     - ifp
     - ifn
     - pbias
     - vdd
     - vss
   * - ifp
     -
     - 10.06
     - 2.41
     - 5.35
     - 11.27
   * - ifn
     - 10.06
     -
     - 2.61
     - 5.21
     - 15.08

The sum over every extracted capacitor that touches the net is 29.34 fF on ifp and 33.17 fF on ifn. This includes about 0.25 fF and 0.21 fF to the floating resistor bodies, which Magic reports as nets of their own. An earlier version without the dummies ran the two channels in opposite orders (the pair swapped in the lower channel, as in the quad). Magic then gave ifp 3.17 fF to pbias and ifn 1.75 fF, and ifp 4.18 fF to vdd and ifn 5.26 fF. With one order in both channels the same layout gave 2.36 fF and 2.55 fF to pbias, so we kept one order. We did not find which shapes made the difference. On the final layout the two sides agree within 0.2 fF to pbias and to vdd.

``signoff run signoff/mixer.toml --only drc,lvs,pex`` passes DRC, LVS (21 devices and 5 ports) and extraction on this layout, with an area figure of 2891 um². The kit's KLayout LVS (``python -m dubsy.checks.klayout_lvs dubsy_loads``) matches 7 devices, 5 nets and 5 pins, since it merges the parallel bleed units into one device a side and drops the dummies.
