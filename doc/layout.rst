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

Doublet
-------

``dubsy_doublet`` holds the multi-tanh doublet with its two tails, the PMOS fold loads with their sense resistors, the two coupling capacitors and the quad's two sinks. From the bottom up the cell has one NMOS block (tails, doublet, sinks) in a p+ ring on vss, the two sense resistors, the fold PMOS in an n-well with an n+ ring on vdd, and the two coupling capacitors side by side. Every net that leaves a block runs on a Metal3 column at the side, the p net on the left and its n twin on the right at the mirrored place, so the two halves of each differential path see the same wiring. With the sizes of ``design/sizes.yaml`` the cell is 125.10 um x 162.60 um, as printed by ``python -m dubsy.layout dubsy_doublet``.

The MOS devices are drawn from the kit's ``nmos`` and ``pmos`` PCells at the finger width and length of the sizes file. The four input devices are split into units of one finger. The tails, the sinks and the fold loads use units of two fingers that share their drain between two source strips, which halves the drain strips of those nodes, and fall back to one finger when a device has an odd finger count. Each row of every array ends in a dummy on both sides, with gate, source and drain tied to the tap strips above and below it. A tap strip (Activ, implant, a contact row and Metal1) runs between every two rows and joins the ring's sides, so every transistor sits within a few um of a tie. The kit's DRC asks for a p+ tie within 20 um of every n+ Activ (LU.b), which a ring alone would not give.

The four input devices share one array. Ma1 and Mb2 have ``doublet.unit_fingers`` units each and Ma2 and Mb1 have K times as many (K = ``doublet.ratio``). The units are placed so that slot i and its point mirror (the last slot less i) always hold the same device, so every device with an even unit count has its centroid exactly on the array centre. Devices with an odd count give up one unit each to a pair of slots next to the centre, one on either side. The generator prints the centroid of each device. With the committed sizes (K = 7, 96 units in two rows of 48) all four sit at 0.000 um. With ``tests/cases/doublet_sizes_k5.yaml`` (K = 5, 9 and 45 units) the worst is Ma1 and Mb2 at 0.55 um from the centre, against a unit pitch of 1.10 um.

In the tails, the sinks and the fold loads the two devices of a pair alternate along every row, with the first device swapped from row to row. Rows are split to stay within 100 um, and an odd row count is raised to an even one where the unit count allows it. The gate channel under each row and the source and drain channel over it carry one Metal2 track per net at a 1.0 um pitch. The tracks of a pair (rfp and rfn, drain_p and drain_n, tail_a and tail_b, sp and sn) swap order from row to row, and every track spans its whole row, so the two nets of a pair have the same track length and see the same neighbours. Sources on vss or vdd go straight up to the tap strip on Metal1 and take no track.

.. list-table::
   :header-rows: 1

   * - array
     - devices
     - rows of units
     - unit
   * - doublet
     - Ma1, Ma2, Mb1, Mb2
     - 2 x 48
     - nmos, 1 finger of 2.5 um / 0.13 um
   * - tails
     - Mtail_a, Mtail_b
     - 6 x 25
     - nmos, 2 fingers of 2.5 um / 0.3 um
   * - sinks
     - Msink_p, Msink_n
     - 2 x 19
     - nmos, 2 fingers of 2.5 um / 0.3 um
   * - fold
     - Mfold_p, Mfold_n
     - 2 x 25
     - pmos, 2 fingers of 2.5 um / 0.2 um

The sense resistors are drawn from the ``rppd`` PCell with ``b = 0``, laid along x one over the other and centred on the cell's axis. Rsense_p has its drain_p end on the left and Rsense_n its drain_n end on the right, so each drain end faces its own column. They sit on the substrate between the two blocks, so their third terminal is vss. Each coupling capacitor is a ``cmim`` PCell of ``coupling.side_um``. Its top plate (TopMetal1) reaches the fold node's column through a TopMetal1 tongue, TopVia1, Via4 and Via3 near the bottom corner, and its bottom plate (Metal5) reaches the sink's column through a Metal5 tongue near the top corner. The top plate is therefore the first terminal in both LVS decks, as in the schematic.

Beside the blocks the columns run, outermost first, as sp, nbias, rfp, drain_p, tail_a, fold_gate on the left and sn, nbias, rfn, drain_n, tail_b, fold_gate on the right. nbias and fold_gate have a column on both sides, which closes a loop on each net but keeps the two halves alike. The capacitors are wider than the blocks, so the drain and sp (sn) columns step out on Metal4 just above the fold block and go on up beside the capacitors. The tracks below then end close to the blocks.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place (um, cell centre at x = 0)
   * - sp, sn
     - Metal3
     - top edge, x = -62.05 and +62.05
   * - rfp, rfn
     - Metal3
     - bottom edge, x = -36.01 and +36.01
   * - nbias
     - Metal3
     - bottom edge, x = -37.31
   * - vss
     - Metal1
     - left edge, on a bar from the p+ ring at y = 0.2
   * - vdd
     - Metal1
     - left edge, on a bar from the n+ ring at y = 85.2

``signoff run signoff/mixer.toml --only drc,lvs,pex`` passes drc, lvs and pex on the doublet with an area figure of 20341 um², and ``python -m dubsy.checks.klayout_lvs`` matches 14 devices, 12 nets and 7 pins. The same checks passed on the layout of ``tests/cases/doublet_sizes_k5.yaml`` against its own schematic, and ``tests/test_doublet_layout.py`` runs the KLayout LVS of that layout at test time. No CDL template had to change, because the deck reads the ``R... rppd`` and ``C... cap_cmim`` lines as they are rendered.

The wiring of the doublet
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract signoff/mixer.toml dubsy_doublet`` on the layout of the committed sizes gives the capacitance below, summed over every extracted capacitor that touches a piece of the net. The coupling capacitors themselves are devices and are not counted, but the bottom plate's capacitance to the substrate is part of the sp and sn figures.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - largest parts (fF)
     - budget (fF)
   * - drain_p
     - 113.9
     - tail_b 23.6, vdd 23.4, vss 18.9, tail_a 18.0, drain_n 16.2, sp 7.3
     - 25
   * - drain_n
     - 114.2
     - tail_a 23.6, vdd 23.3, tail_b 17.9, vss 17.6, drain_p 16.2, sn 7.1
     - 25
   * - sp
     - 70.6
     - vss 52.5, drain_p 7.3, sn 7.1, nbias 3.1
     - 30
   * - sn
     - 71.1
     - vss 51.5, drain_n 7.1, sp 7.1, nbias 4.9
     - 30
   * - tail_a
     - 169.6
     - vss 74.2, tail_b 32.8, drain_n 23.6, drain_p 18.0, nbias 16.4
     - 30
   * - tail_b
     - 169.4
     - vss 74.1, tail_a 32.8, drain_p 23.6, drain_n 17.9, nbias 16.4
     - 30

Every figure is several times its budget. Most of it comes with the fingers, each drain strip running beside source strips on vdd, vss or the tail over the device and through its channel. Each fold node has 48 doublet drains and 25 fold drain strips, and each tail node has 75 tail drain strips and 48 doublet sources. The same extraction traced the steps that brought the figures down from a first cut of single fingers, 0.6 um tracks and columns beside the capacitors, which read 163 fF on drain_p, 85 fF on sp and 278 fF on tail_a. A 1.0 um track pitch halved the coupling within each pair (drain_p to drain_n from 39.4 fF to 18.5 fF), the two-finger units took drain_p to 121 fF and tail_a to 187 fF, and the stepped columns gave the table above. The coupling from a fold node to its own switch source lies in parallel with the coupling capacitor and does not count against the node. Wider fingers would cut the strips further but change the sizing, which the generator does not do.

What extraction costs
---------------------

The budget of ``doc/sizing.rst`` (room for extraction) allows 25 fF of wiring on each fold node and 30 fF on each switch source, IF node and tail drain, besides the coupling capacitors' bottom plates (27.9 fF on each switch source), which the sizer counts. The extracted cells hold far more. The figures are ``python -m dubsy.wiring build/extracted/CELL.spice --nets drain_p,drain_n,tail_a,tail_b`` on the extractions of ``signoff extract``, to ground plus to other nets, with the drawn capacitors left out:

=============== ================================ ============ =============================================
node            extracted (fF)                   budget (fF)  where it comes from
=============== ================================ ============ =============================================
drain_p, _n     113.9, 114.2                     25           doublet: 48 input drains and 25 fold drain strips a node
sp, sn          70.6, 71.1 in the doublet,       30 + 27.9    the bottom plate and the sink drains; the quad's
                25.1, 26.4 in the quad                        strips and straps
ifp, ifn        29.3, 33.2 in the loads,         30           the loads' risers, buses and Cif's bottom plate
                29.3, 28.4 in the quad                        (ifn); the quad's drain strips and straps
tail_a, _b      169.6, 169.4                     30           doublet: 75 tail drain strips and 48 input sources a node
=============== ================================ ============ =============================================

Every node is over its budget: the fold nodes by 89 fF, the switch sources by about 13 fF in the doublet and 38 to 40 fF with the quad's share, the IF nodes by about 30 fF with both cells' shares and the tails by 140 fF. The table in ``doc/sizing.rst`` gives what each budget costs the rows on the schematic, and the benches below show what the drawn cells cost.

``make substitute`` extracts the three drawn cells with ``signoff extract`` and runs the conversion, twotone and ifband benches at tt, slow_hot and fast_hot_high_res through ``python -m dubsy.substitute``, once on the block's schematic and once with the extracted cells in place of their schematics, with the trim codes of ``design/trim_table.csv`` and KLU as the solver. The schematic column agrees with signoff's readings of the same corners within 0.001 dB and 0.001 MHz. The figures are in ``reports/extracted_benches.csv`` (doublet and loads extracted) and ``reports/extracted_benches_all.csv`` (the quad as well), from the run of that target on the committed layouts:

================= ============================ ============================= ==============================
corner            gain (dB)                    IIP3 (dBm)                    IF corner, lop / lon (MHz)
                  schematic / d+l / q+d+l      schematic / d+l / q+d+l       schematic / d+l / q+d+l
================= ============================ ============================= ==============================
tt                12.13 / 8.20 / 7.78          -0.89 / -0.93 / -0.64         43.61 / 43.19 / 42.29, 42.46
slow_hot          12.13 / 8.29 / 7.87          -2.17 / -1.24 / -1.00         34.72 / 34.71 / 34.05, 34.18
fast_hot_high_res 12.04 / 8.25 / 7.84          -1.61 / -0.43 / -0.18         34.19 / 34.35 / 33.71, 33.83
================= ============================ ============================= ==============================

d+l is the block with the extracted doublet and loads, q+d+l with the extracted quad as well (the IF corner of d+l is the same for both polarities). With the extracted doublet and loads the block misses the 10 dB gain row at all three corners, by 1.7 to 1.8 dB, and with the quad as well by 2.1 to 2.2 dB. IIP3 holds: with the doublet and loads it reads 0.04 dB lower at tt and 0.9 to 1.2 dB higher at the hot corners, and with the quad as well 0.2 to 1.4 dB higher. The IF corner holds with the doublet and loads, and with the quad as well the lop polarity at fast_hot_high_res reads 33.71 MHz, 0.04 MHz under the row's 33.75 MHz. Both misses are listed, as ``dubsy:miss:extracted_gain`` and ``dubsy:miss:extracted_if_corner``, and ``dubsy:miss:wiring_budget`` holds the node capacitances above.

The transconductance and supply benches ran the same way with the quad, doublet and loads extracted (``reports/extracted_gm_supply_all.csv``). The gm error reads -42.32, -43.07 and -42.17 % at tt, slow_hot and fast_hot_high_res against -0.83, -3.46 and -2.10 % on the schematic, far outside the ±5 % of the gm row, and the supply current falls from 2.497, 2.610 and 2.743 mA to 2.088, 2.214 and 2.313 mA. The current row still holds. A fall of 0.40 to 0.43 mA, about a sixth of the tails' and sinks' current, points at resistance in the sources of the tail and sink arrays, which the bias cell's nbias reference (still a schematic here) does not see. That is a reading of the figures, not yet a run that isolates it. The gm miss is listed as ``dubsy:miss:extracted_gm``.

Two probes at tt, made by hand on the conversion deck and not kept as scripts, split the gain loss of the doublet. With its extracted devices alone (the drawn junction areas and perimeters, every wiring resistor shorted and every wiring capacitor taken out) the block reads 11.90 dB, 0.23 dB under the schematic. With the wiring capacitors kept and the resistors shorted it reads 10.32 dB, 1.81 dB under. The whole rc extraction (with the loads) reads 8.20 dB, so the wiring resistance of the doublet costs about 2 dB on top of its capacitance. We have not yet found which resistances those are; the series path from each fold node through its column to the coupling capacitor's plate and the source wiring of the input array are the first to look at.

Floorplan
---------

The sizes below are those printed by ``make layout`` on the sizes of ``design/sizes.yaml``. Before the bias cell was drawn, ``study/floorplan/estimate.py`` put it at 6126 to 15373 um² from its devices' PCell footprints (2266 um²) and the ratio of drawn area to device area of the other cells (2.70 to 6.78). Drawn, it is 20027 um², a ratio of 8.84 (``study/floorplan/estimate.txt``): its 50 PMOS mirror units under their cascodes, the ladder and the replicas each sit in rows with their own routing channels, tap strips and dummies.

================= ================= ===================================================================
cell              size (um)         place (lower left corner, um)
================= ================= ===================================================================
dubsy_doublet     125.10 x 162.60   (0, 0); sp and sn on its top edge, rfp, rfn and nbias on its bottom
dubsy_quad        28.25 x 17.80     (48.4, 167.6), centred above the doublet
dubsy_loads       47.20 x 61.25     (39.0, 190.4), centred above the quad, ifp and ifn facing it
dubsy_bias        121.83 x 164.39   (130.1, 0), right of the doublet
================= ================= ===================================================================

With 5 um between cells the block's bounding box is 251.9 um x 251.7 um, against the stretch row of 150 um x 150 um. No arrangement meets the row: the four cells' areas add up to 43,762 um² against 22,500 um², and the doublet and the bias cell are each taller than 150 um. The two coupling capacitors (55.3 um square each) are 6116 um² of the doublet's 20341 um². The doublet's sp and sn leave at its top corners (x = 0.5 and 124.6 um), about 48 um either side of the quad's straps, so the top level will add that run to each switch source. This is listed as ``dubsy:miss:floorplan_area``.

Times
-----

Wall times of the runs made for the doublet, loads and bias layouts, on the committed sizes. The two-core runs ran under ``taskset -c 0,1`` with nothing else on those two cores. The three-cell runs on eight cores had the machine to themselves, and during the three-cell two-core ``signoff run`` the first substituted benches below were pinned to the other six cores.

================================================ ===================== =====================
step                                             eight cores           two cores
================================================ ===================== =====================
``make layout``, quad, doublet and loads         2.4 to 2.9 s          2.3 to 2.8 s
``make layout``, with the bias cell              3.2 to 3.4 s          2.8 to 3.1 s
``make checks`` stage, three cells               10 to 11 s            11 s
``make checks`` stage, four cells                19 to 21 s            16 to 17 s
``make checks`` stage, with LU.b and wide space  19 to 20 s            19 to 21 s
``signoff run signoff/mixer.toml``, three cells  388 s                 889 s
``signoff run signoff/mixer.toml``, four cells   618 s                 975 s
================================================ ===================== =====================

With three cells signoff printed drc 83 s, pex 16 s, lvs 2 s, spec 163 s and faults 224 s on eight cores, and drc 22 s, pex 17 s, lvs 9 s, spec 443 s and faults 445 s on two. With the bias cell and its strap fault it printed drc 85 s, pex 90 s, lvs 2 s, spec 161 s and faults 456 s on eight cores, and drc 97 s, pex 81 s, lvs 16 s, spec 496 s and faults 478 s on two (its checks run side by side, so the parts add up to more than the whole). The four-cell runs on eight cores shared the machine for part of their time: the first with the bias cell's ramps and substituted benches, the second with the two-core ``make layout`` and ``make checks`` runs of the table, whose two-core figures in turn had the eight-core ``signoff run`` beside them. The two-core ``signoff run`` of four cells had CI pinned to the other six cores beside it. The two rows of ``make checks`` with LU.b and the space beside wide metal are two runs each on a quiet machine. Run alone, the two scripts took 0.5 to 0.8 s a cell together. Against the plan's budget on two cores (``Sign-off and CI`` of the architecture), ``signoff run`` takes 16.3 of its 35 minutes, and tables, sizing, trim and layout took 502 s of their 10 minutes in the trim issue's chain, to which the drawn cells add about 3 s.

Extraction changes that picture. ``signoff run`` still simulates the schematic, because the block is not laid out whole, but the benches on the extracted doublet (``make substitute``) are far slower. Each conversion and two-tone transient with the rc-extracted doublet (5741 wiring resistors) ran past ngspice's 1800 s limit in ``dubsy.spice`` with the default solver, on six cores at once, where the schematic takes about 65 s. A probe of the first 4 ns of the tt conversion deck took 62 s alone with the default solver and 16 s with ``.options klu``, so the substituted runs use KLU, which read the same IF corner at all three corners. With KLU each conversion or two-tone transient took 605 to 634 s with the extracted doublet and loads, and 655 to 676 s with the quad extracted as well, six at a time on eight cores, against 63 to 67 s for the same decks on the schematic in the same runs. The plan's figure of about a minute for an extracted transient of the whole block does not hold for an rc-extracted doublet, and the budget has to be set again when the whole block is extracted.

How the layout is built
-----------------------

Unit devices are variants of the kit's SG13_dev ``nmos`` PCell, created through klayout.db with parameters given as strings (``w = '2u'``). The generator places one variant in a scratch layout first and reads its Activ, gate and Metal1 strips, so the pitch and the routing points follow the PCell rather than numbers typed into the generator.

laygo2 supplies the placement grid and the routing grids. A ``NativeInstanceTemplate`` wraps the PCell unit with the bounding box and the source and drain pins read from it. The rows sit on a ``PlacementGrid`` whose columns are half a unit pitch apart. Three ``RoutingGrid`` objects carry the wiring: Metal1 strips to Metal2 channel tracks with Via1, Metal3 straps to Metal2 tracks with Via2, and Metal1 gate stubs to Metal3 LO tracks with a stacked Via1 and Via2. laygo2's ``route`` places the wires and the via instances on these grids. Our own writer turns the laygo2 objects into klayout.db shapes, PCell instances and via stacks, and writes the GDS.

Some shapes do not fit a routing grid and are drawn with klayout.db directly: the poly gate contacts, the dummy ties, the guard ring, the ground plane with its openings, the bridges between landing pads of one net that sit closer than the Metal2 space, and the port labels. The top cell is flattened before it is written.

laygo2 did not stall, so the fallback to plain klayout.db was not needed. Two points came up on the way. laygo2 imports matplotlib at start-up, so matplotlib is a dependency of the project. The nmos PCell draws extra small Activ boxes inside the device when the ``model`` parameter is given, so the generator reads the merged Activ region.

Layout checks
-------------

``make checks`` runs three checks of our own and the kit's KLayout LVS deck on the drawn cells, and writes ``reports/layout_checks.txt``. Our own checks are the ring and shield check, on every cell with NMOS gates, and the two kit rules that the specification asks us to measure ourselves as well (LU.b and the space beside wide metal), on every cell.

Guard rings and LO shields
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring and shield check (``python -m dubsy.checks.ring_shield``) reads labels and shapes with klayout.db. It fails unless a closed p+ ring on vss encloses every NMOS gate, and unless every segment of lop and lon on its routing metal has vss shapes on the same metal within 1.0 um on both long sides over its whole run. It prints the ring gap and the shield coverage of each side in um. A failing side also prints the length that faces another net, and the length that has no shape within range, which is the run less the covered and facing lengths. A side fails only when more than one database unit of it is uncovered, so an uncovered stretch of one unit is not printed either (tests/test_ring_shield.py, test_empty_run_beside_a_facing_net).

A cell with PMOS devices also needs a closed n+ ring on the supply (``--supply``, vdd by default) around every PMOS gate. The doublet, with fold_p and fold_n in one n-well, is the first such cell, and ``make checks`` runs the check on it with ``--lo ""``: its p+ ring encloses all 508 NMOS gates and its n+ ring all 108 PMOS gates, both closed. The loads cell is not in the check, because it holds no NMOS gate and the check asks for at least one. A PMOS gate is GatPoly over Activ inside NWell with pSD. The n+ ring is Activ without pSD that touches the n-well or spans a PMOS gate, so a tie ring drawn inside the well counts as well as one drawn around it. nSD may be drawn but is not required, because the kit's ntap1 draws none. A cell without PMOS passes this part with the line ``gates: no PMOS gate, no n+ ring needed``, which is what the quad prints.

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

Substrate ties near N+ (LU.b)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every part of an N+ area outside an n-well must lie within 20 um of a substrate tie. ``python -m dubsy.checks.latchup GDS --cell CELL`` measures this on the flattened drawing shapes. N+ is Activ without pSD outside NWell, channels included. A tie is a merged piece of p+ Activ (Activ with pSD) outside NWell that holds a contact with Metal1 over it, so an n+ tap, a p+ area in a well or an uncontacted p+ area is no tie. The whole piece counts, however far it runs past its contacts. That length is the kit's LU.d1 (6 um), which signoff's drc checks. The distance is the Euclidean one from an N+ point to the nearest tie's Activ.

The script prints the farthest N+ point of the cell and its distance, and fails with one line for every N+ area that has a point beyond 20 um. It finds each area's farthest point by branch and bound. The area is cut into boxes, and because the distance to one tie box is convex, the largest distance over a box to that tie lies on a corner of the box. The least of these corner values over the ties bounds the box from above, and a corner's own distance to the nearest tie bounds the area's farthest point from below. Boxes are halved until every upper bound is within 0.1 nm of the best point found. An area that ends within that of 20 um is searched again against 20 um itself, so a point exactly at the limit passes and one a hair beyond it fails. A box is halved across the axis that lowers its bounds most, because N+ midway between two parallel tie bars has a ridge of equal distance along it that halving along the ridge would never close. Where a line midway between two tie edges crosses the box, the cut is made on that line rather than in the middle, so that N+ on such a ridge exactly 20 um from both ties is proven to pass. A box that would have to be cut thinner than 1 pm is left undecided, and the script fails. It also gives up and fails beyond 200,000 open boxes, and on a shape that is not Manhattan.

Note that the kit's own LU.b is weaker. It grows the ties in 0.5 um steps and flags only an N+ shape with no part inside the grown zone, so a 0.5 um x 25 um strip tied at one end passes there while its far end is more than 20 um from the tie. Our script asks it of every part and is the stricter of the two. The kit's deck runs in signoff's drc, not here.

On the committed layouts (``make checks``) the farthest points are these:

.. list-table::
   :header-rows: 1

   * - cell
     - N+ areas
     - farthest N+ point from a tie
   * - dubsy_quad
     - 36
     - 5.900 um at (4.110, 7.500)
   * - dubsy_doublet
     - 304
     - 4.700 um at (-23.245, 45.900)
   * - dubsy_loads
     - 0
     - no N+ outside an n-well
   * - dubsy_bias
     - 37
     - 8.750 um at (5.640, 29.670)

A planted fault shows the script at work on a drawn cell. ``tests/faults/doublet_tap_strips.patch`` leaves the tap strips between the doublet's rows out of the generator, and ``tests/test_own_rules_faults.py`` applies it to a copy of the package, builds the doublet and reads a farthest point of 28.255 um on the block's centre line, the distance to the ring's sides. The unpatched copy passes in the same test.

``tests/test_latchup.py`` draws its layouts at test time and holds the script against distances worked out by hand:

.. list-table::
   :header-rows: 1

   * - layout
     - expected
   * - 0.5 um strip whose far end is 20.000 um from the tie along x
     - pass, 20.000 um
   * - the same strip 0.005 um longer
     - fail, 20.005 um at the strip's end
   * - N+ corner 12 um across and 16 um up from the tie's corner
     - pass, 20.000 um
   * - the same corner 0.005 um farther across
     - fail, 20.003 um (hypot(12.005, 16))
   * - strip on the ridge between two bars 40.000 um and 40.010 um apart
     - pass at 20.000 um, fail at 20.005 um
   * - strip reaching 24 um, tied at its near end
     - fail, 24.000 um
   * - 0.5 um x 25 um strip with a tie cut into it 4 um from one end
     - fail, 20.005 um (the kit's LU.b, as its deck reads, would pass it)
   * - N+ 40 um away inside an n-well
     - not counted
   * - only an n+ tap, a p+ area with no contact or no Metal1 over its contact, or a p+ tie inside an n-well
     - fail, no substrate tie
   * - two strips 21.000 um and 22.171 um out, in both file orders and mirrored
     - fail twice, farthest 22.171 um
   * - the ridge exactly at 20 um with no cut allowed under 1 um
     - fail, undecided
   * - missing or garbled GDS, missing or garbled layer table, missing cell, slanted Activ, a search past its box count
     - fail, one line each

Space beside wide metal
~~~~~~~~~~~~~~~~~~~~~~~

A line wider than a threshold needs more space to its neighbours where the two run side by side for more than a set length. The classes, kept once in ``WIDE_SPACE_RULES`` of ``dubsy/layout/tech.py``, are these:

.. list-table::
   :header-rows: 1

   * - layer
     - line wider than
     - parallel run above
     - space at least
   * - Metal1
     - 0.30 um
     - 1 um
     - 0.22 um
   * - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.60 um
   * - TopMetal2
     - 5 um
     - 50 um
     - 5 um

``python -m dubsy.checks.wide_space GDS --cell CELL`` measures them on the merged drawing shapes of each metal; pin and fill shapes are not read. The wide part of a layer is what is left after opening it with a square of the threshold's side, so a line exactly at the threshold drops out and one a database unit wider stays. From each stretch of the wide part's edge that lies on the metal's own edge, the script looks outward, nearest edge first, up to the space plus 2 um. An edge of the same layer facing back forms a pair, and any edge met hides what lies behind it, so a line behind a nearer one is not paired. Notches in one polygon count like spaces between two. A pair seen from both of its lines counts once. A pair whose run is above the class's run is measured, and one whose space is under the class's space fails.

The script prints, for every layer and class, the least space measured with its place and run, and fails with one line for every pair under the limit. It fails on a shape that is not Manhattan, and on a database unit that makes a threshold or half of it no whole number of units.

On the committed layouts (``make checks``) no pair is under its limit. The least spaces of the 0.22 um and 0.24 um classes are these, and where no line is wider than the threshold the class is left out of the table:

.. list-table::
   :header-rows: 1

   * - cell
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
   * - dubsy_quad
     - 0.770 um
     - 0.300 um
     - 0.400 um
     - no wide line
     - no wide line
   * - dubsy_doublet
     - 0.970 um
     - no wide line
     - 0.600 um
     - 0.500 um
     - 1.800 um
   * - dubsy_loads
     - 1.070 um
     - 1.000 um
     - no pair within 2.24 um
     - no pair within 2.24 um
     - 2.225 um
   * - dubsy_bias
     - 1.070 um
     - 0.600 um
     - 0.400 um
     - no wide line
     - no wide line

The only lines wider than 10 um are the two Metal5 bottom plates of the doublet's coupling capacitors (56.5 um x 56.5 um each), 1.800 um apart over their whole 56.5 um run against the 0.6 um of that class. No cell has TopMetal2.

On a drawn cell, ``tests/faults/quad_strap_space.patch`` widens the quad's Metal3 straps from 0.70 um to 0.88 um on their 1.10 um pitch. The 0.22 um between them is above the 0.21 um minimum Metal3 space but under the 0.24 um beside a wide line, and ``tests/test_own_rules_faults.py`` finds the script failing on three pairs of the patched copy after it passed on the unpatched one.

``tests/test_wide_space.py`` draws its layouts at test time. Every class (the 10 um class on Metal1 and Metal3, the narrow ones on Metal1 to Metal5, and TopMetal2) has four cases: width and run one 5 nm step past their thresholds with the space at the limit (pass) and one step under it (fail, and no other class fails), the width exactly at its threshold (not measured) and the run exactly at its threshold (not measured). A pair drawn by hand (0.5 um x 4 um and 0.2 um x 3 um, 0.23 um apart) reads 0.230 um, a 2.500 um run and its place (0.615, 2.750) as worked out in the test. The other cases are a notch of 0.220 and 0.215 um in a U, a shield line that hides a farther neighbour, two violations of 0.205 and 0.215 um in every order in the file and on the page (0.205 um is the least), the reach of 2.220 um, and missing or garbled inputs, a missing cell, a slanted edge, a coarse database unit and an internal error, which all fail.

The kit's LVS deck
~~~~~~~~~~~~~~~~~~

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

Bias cell
---------

``dubsy_bias`` holds the constant-gm bias with its trim ladder and the three outputs (nbias, rfcm and locm) besides pbias. Every device of ``cells/dubsy_bias.spice`` is drawn from the kit's ``nmos``, ``pmos`` and ``rppd`` PCells at the sizes of the ``bias`` block of ``design/sizes.yaml``, which the generator reads through the same context that renders the netlist. With those sizes the cell is 121.83 um x 164.39 um, as printed by ``python -m dubsy.layout dubsy_bias``. That is past the 78.3 to 124.0 um square of the floorplan estimate above, which has not been redone for the drawn cell.

The devices stand in rows, and every row has a channel of Metal2 tracks below it for the source, drain and resistor terminals and one above it for the gates and the upper resistor terminals. Each pin reaches its track on a Metal1 stub with one Via1. Nets that stay in one channel share tracks where their spans do not overlap. Nets that reach more than one channel, and every port, run to a Metal3 spine on the right of the cell, one spine a net at a 0.8 um pitch. Supply pins take no track: vss pins run on Metal1 straight onto the p+ strip or ring beside their row, and vdd pins onto the n+ strip or ring. A tap strip (Activ, implant, a contact row and Metal1) sits between every two rows and joins the ring's sides, for LU.b as in the doublet.

From the bottom up the cell contains:

- The ladder row: the 15 unit segments (w = 2.69 um, l = 0.5 um) of bits 0 to 3, LSB first, between two dummies of the same size with both contacts on vss. Bit b has 2^b units, so its resistance is its weight in units. The terminals alternate between the two channels, so the nodes inside a bit stay in one channel.
- The switch row, which opens with the matched group of the beta multiplier (dummy, W1, N1, W2, dummy, all at l = 0.13 um), placed first, so that W and N share one centroid. S0 to S3 and the cascode K1 follow.
- The replica row: R1, L1, the nbias stack (B1 to B6, T1 to T17), Y2 and Y3, then the fixed ladder segments F1 and F2 and the level resistors LR1, LR2 and LL1. None of these needs matching.
- The PMOS mirror array in one n-well with a closed n+ ring on vdd: five row pairs of ten units, each unit a main device (w = 5 um, l = 1 um) under its cascode (w = 20 um, l = 0.5 um) in one column, with a dummy at both ends of every row. The start-up PMOS Y1 has a row of its own at the top of the well.

A closed p+ ring on vss encloses all of it. The mirror columns are 7.94 um apart and the row pairs 20.6 um. Slot i and its point mirror (the last slot less i) hold one branch, so wide (6 units), narrow (20) and nbias (16) have their centroids on the array centre and a linear gradient moves every ratio by the same amount. The two odd branches, rfcm (3) and locm (5), share the two slots next to the centre, one each. The generator prints the centroids, which with the committed sizes are:

======== ===== ================ ================
branch   units x from centre    y from centre
======== ===== ================ ================
wide     6     0.000 um         0.000 um
narrow   20    0.000 um         0.000 um
nbias    16    0.000 um         0.000 um
locm     5     +0.794 um        0.000 um
rfcm     3     -1.323 um        0.000 um
======== ===== ================ ================

The pattern of the five row pairs, with W for wide, N for narrow, B for nbias, R for rfcm and L for locm, is::

    R N B L N B N W B N
    B L N B N B N W N B
    N W B N R L N B W N
    B N W N B N B N L B
    N B W N B N L B N R

Each segment of the ladder joins its switch through a strap, which is the Metal1 stub and Via1 from the bit's last unit onto the track of the switch node above the segment (t1 to t4). With the committed sizes these terminals all face the channel below the ladder row. The straps are drawn in ``BiasLayout.write`` by one call of ``_strap(out, bit)`` a bit, and nothing else draws them. Leaving out the call for bit 2 opens that segment, and both signoff's LVS and the kit's KLayout LVS then fail, which we ran once on such a GDS.

All ports leave on Metal3 at the bottom edge, at the foot of their spines:

======== ========= ====================================
port     layer     where
======== ========= ====================================
vdd      Metal3    bottom edge, x = 99.98 um
vss      Metal3    bottom edge, x = 100.78 um
trim0    Metal3    bottom edge, x = 101.58 um
trim1    Metal3    bottom edge, x = 102.38 um
trim2    Metal3    bottom edge, x = 103.18 um
trim3    Metal3    bottom edge, x = 103.98 um
nbias    Metal3    bottom edge, x = 104.78 um
pbias    Metal3    bottom edge, x = 105.58 um
rfcm     Metal3    bottom edge, x = 106.38 um
locm     Metal3    bottom edge, x = 107.18 um
======== ========= ====================================

``signoff run signoff/mixer.toml --only drc,lvs,pex`` passes DRC, LVS and extraction on this layout, with an area figure of 20027 um². Netgen matched 41 devices and 26 nets after merging and dropping the shorted dummies. The kit's KLayout LVS (``python -m dubsy.checks.klayout_lvs dubsy_bias``) matches 31 devices, 26 nets and 10 pins, and ``python -m dubsy.checks.ring_shield`` with ``--lo ""`` finds the p+ ring enclosing all 128 NMOS gates and the n+ ring all 601 PMOS gates. The extracted netlist (``signoff extract``) has not been put into the benches yet.

The extracted bias cell
~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract signoff/mixer.toml dubsy_bias`` (rc, 3923 wiring resistors and 2157 fF of wiring in the signoff run) was run once at tt, slow_hot and fast_hot_high_res in the schematic block, with the codes of ``design/trim_table.csv``: the ramp of ``python -m dubsy.benches.ramp --netlist ... --corner ...`` on the cell alone, which finds the devices it probes by their nets and sizes, and the transconductance and supply benches through ``python -m dubsy.substitute --cells dubsy_bias --benches transconductance,supply --klu`` (``reports/extracted_bias.csv``).

================= ================ ================ ================ ======================
corner            branch (uA)      gm error (%)     supply (mA)      kick device peak
                  schematic / ext. schematic / ext. schematic / ext. schematic / extracted
================= ================ ================ ================ ======================
tt                35.70 / 30.36    -0.83 / -10.52   2.497 / 2.189    1.265 uA / 9.4 nA
slow_hot          38.15 / 33.36    -3.46 / -10.79   2.610 / 2.345    0.97 nA / 13.3 nA
fast_hot_high_res 39.07 / 34.43    -2.10 / -9.29    2.743 / 2.483    9.0 nA / 17.7 nA
================= ================ ================ ================ ======================

The extracted cell starts at every corner and settles, and its kick device carries 0.18 to 9.0 nA afterwards, as the schematic's does. Its branch current is 12 to 15 % lower, so gm reads 9.3 to 10.8 % low, past the ±5 % of the gm row, and the block draws 0.26 to 0.31 mA less. At tt the kick device no longer rises above 1 % of the branch during the ramp (9.4 nA at most), so the loop starts from leakage there too, as it did on the schematic only at the 85 °C corners (``dubsy:cell:bias``). We have not yet traced the fall of the branch current to a part of the wiring. Both are listed, as ``dubsy:miss:extracted_bias``.
