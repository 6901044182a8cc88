Gain budget study
=================

The core that the sizer will solve is a folded core. The multi-tanh doublet works into PMOS loads of its own, and its RF current reaches the switching quad through two cap_cmim coupling capacitors, while the quad draws its DC current from NMOS sinks. Each path is then three devices high from the 1.08 V supply instead of four. Point ``f8_chosen`` meets the conversion gain, IIP3 and current rows at all six corners of the specification on the schematic, with every device in the signal path a kit device, and leaves 0.40 mA of the 3 mA budget for the bias cell. No stacked core that we tried came close on IIP3.

Point f8_chosen
---------------

=====================  ===============================================================
group                  devices and bias
=====================  ===============================================================
doublet                K = 5, 18 um (ng 9) and 90 um (ng 45), L = 0.13 um
tails                  2 x 388 um (ng 97), L = 0.3 um, 1.12 mA each by mirror ratio
                       from a 50 uA reference, 0.88 mA in the operating point at tt
fold loads             PMOS 128 um (ng 16), L = 0.2 um, gates at the drain common
                       mode through two rppd of w = 0.5 um, l = 40 um (about 20 kohm)
coupling capacitors    cap_cmim 48 um x 48 um (3.5 pF, 22 ohm at 2.09 GHz), one a side
quad sinks             2 x 97 um (ng 24), L = 0.3 um, 0.22 mA each at tt
quad                   16 um (ng 8), L = 0.13 um
loads                  rppd w = 2 um, l = 11.55 um (1.53 kohm at tt, 1.37 kohm at bcs
                       and -45 °C, 1.69 kohm at wcs and 85 °C)
IF capacitors          one cap_cmim 26.8 um x 26.8 um between ifp and ifn, and one of
                       8 um x 8 um from each IF node to ground
rfcm                   diode replica of the small doublet device (1.8 um) standing on
                       a level of 0.16 V x T / 300 K, 0.67 V to 0.79 V
locm                   diode replica of one switch finger at the quad's DC current
                       density standing on 0.16 V, 0.62 V to 0.78 V
LO                     0.3 V a leg
=====================  ===============================================================

The fold loads are diodes for the common mode and current sources for the signal, because their gate node sits at the midpoint of the two rppd resistors and is a virtual ground for the differential signal. The drain common mode therefore settles one VSG below vdd without an amplifier, and each load carries exactly the DC current of its side. The coupling capacitors are sized against the switch-source impedance, which the exploration's probes (not kept) read as about 255 ohm at 2.09 GHz with the LO frozen, 253 to 265 ohm over the corners. At 22 ohm they add about 9 % in series, and the pair takes 4,608 um². The kit's cap_cmim model has no bottom-plate capacitance, so the layout must put the bottom plate on the switch-source side, where the impedance is low.

The two small capacitors from the IF nodes to ground take the common-mode LO ripple off the switch drains, which the differential IF capacitor cannot do. They bought 0.7 dB at slow_hot and 0.9 dB at fast_hot_high_res (``f6_centred`` against ``f7_if_cm``).

================= ====== ===== ========= ======== ======== ============ ======= =========
corner            vdd    temp  gain (dB) idd (mA) IIP3     IIP3 IF-     step    IF corner
                  (V)    (°C)                     raw      corrected    (dB)    (MHz)
                                                  (dBm)    (dBm)
================= ====== ===== ========= ======== ======== ============ ======= =========
tt                1.2    27    11.15     2.41     -1.7     -2.5         -0.01   43.6
slow_hot          1.08   85    11.16     2.50     -2.8     -3.8         -0.03   34.9
slow_hot_high     1.32   85    11.71     2.57     -1.2     -2.1         0.03    35.8
fast_cold         1.32   -45   10.90     2.25     -2.2     -2.7         -0.03   55.0
slow_cold_low_res 1.08   -45   10.76     2.08     -3.5     -4.0         0.04    54.8
fast_hot_high_res 1.08   85    11.01     2.60     -2.6     -3.6         -0.03   34.4
================= ====== ===== ========= ======== ======== ============ ======= =========

The worst corners are slow_cold_low_res for gain (10.76 dB) and IIP3 (-4.0 dBm IF-corrected) and fast_hot_high_res for current (2.60 mA). The IF corner stays inside 45 MHz ±25 % with about 2 % to spare at each end, although that row was not part of this study. The step column is the IIP3 read at -24 dBm a tone less the one read at -30 dBm.

=================== ================ ================== ===============
corner              tail VDS / vdss  doublet VDS / vdss sink VDS / vdss
                    (V)              (V)                (V)
=================== ================ ================== ===============
tt                  0.170 / 0.132    0.451 / 0.154      0.186 / 0.132
slow_hot            0.169 / 0.151    0.297 / 0.169      0.164 / 0.151
slow_hot_high       0.202 / 0.150    0.501 / 0.164      0.192 / 0.150
fast_cold           0.155 / 0.107    0.623 / 0.133      0.202 / 0.107
slow_cold_low_res   0.117 / 0.104    0.331 / 0.129      0.168 / 0.104
fast_hot_high_res   0.192 / 0.154    0.377 / 0.178      0.178 / 0.154
=================== ================ ================== ===============

The tail VDS is the least over the conversion window with the LO running, and the other two are operating-point values with the LO at locm. The thinnest margins are 13 mV for the tails at slow_cold_low_res and 13 mV for the sinks at slow_hot, which is why rfcm and locm must follow the corner (attempt 1 below). The review of the folded core (``doc/design_review.rst``) holds what these margins mean for mismatch.

The figures come from::

    cd study/gain_budget
    ../../.venv/bin/python gain_budget.py f8_chosen

It needs ngspice and $PDK_ROOT, writes one folder a corner under runs/ (four ngspice processes at a time, one thread each, through ``dubsy.spice``) and updates results.csv. A six-corner point takes about 40 s of wall time on eight cores. The deck is core.sp.j2, and the points are in points.toml (stacked) and points_folded.toml (folded).

How the figures are read
------------------------

Gain is read at -30 dBm (a tone at 2.09 GHz), IIP3 from tones at 2.08 and 2.09 GHz at -30 dBm each, and current with the LO running and no RF, each on a 100 ns window after 30 ns, with a 5 ps step. The raw IIP3 is Pin + (P1 - P3)/2. The IF-corrected IIP3, the binding figure, refers the 10 MHz tone and the 30 MHz product to the input with the core's own IF response, Pin + (P1 - P3 - G10 + G30)/2. G10 and G30 come from an .ac run with the LO frozen (one switch of each pair on) and a differential current driven into the IF port. We drive the IF port because a folded core seen from its RF port is a band-pass that rises through the IF band, so its RF-to-IF response is not an IF response. On every stacked point the two responses agree, and so do the two corrected readings (``iip3_if_dbm`` and ``iip3_if_rf_dbm`` in results.csv). The IF corner is read from the same IF-port response as the -3 dB point relative to 1 MHz, by ``dubsy.response``.

Each point also runs the two-tone bench at -24 dBm, 6 dB above. A corner whose two corrected readings differ by more than 0.5 dB is marked ``step`` in the ``flagged`` column and does not count. The intercept formula and the agreement test are ``dubsy.linearity`` with their tests in tests/test_linearity.py.

At tt each point also sweeps the differential input over ±0.1 V with the LO at locm, once on the trim replica (drains held at 0.6 V) and once on the doublet inside the core, and fits a fifth-order polynomial. The static intercept is sqrt(4/3 abs(a1/a3)) as source EMF, turned into available power from 50 ohm. results.csv holds both (``static_replica_dbm``, ``static_core_dbm``). On a folded core the in-core sweep sees the drains loaded at DC by the common-mode resistors alone, so its figure is not comparable with the stacked ones.

What the bench holds ideal: the 50 uA reference and the per-corner servo that moves it until the replica doublet's gm equals its tt value (a stand-in for the constant-gm cell and its trim), the 0.6 V drains of that replica, the levels under the rfcm and locm replicas and the voltage-controlled sources that follow them, the LO and the RF source (25 ohm a leg). The measured current contains everything fed from vdd: loads, fold loads, tails, sinks, the reference, the PMOS bias line and both replicas. Its operating-point value agrees with the branch currents (``idd_op_ma``, ``tail_op_ma``).

Attempts
--------

The plain Gilbert core of the earlier study, point ``p5_rfcm_track`` (below), met gain and current with IIP3 at -8.6 to -11.3 dBm IF-corrected. Its doublet is linear enough alone (+3.1 dBm static at tt for the K = 5 doublet of the folded core, -0.9 dBm for the K = 2 doublet of p5), so the loss is in the stack. The doublet works at or below vdss with its drain on the switch-source nodes, and the quad's DC current (tail less bleed, 0.10 to 0.23 mA a side) is close to the peak signal current. Three attempts followed.

Attempt 1: folded switching
~~~~~~~~~~~~~~~~~~~~~~~~~~~

================ ================================================ ============= ============== ======== ========
point            change                                           worst gain    IIP3 IF-       idd max  flagged
                                                                  (dB)          corrected      (mA)
                                                                                (dBm)
================ ================================================ ============= ============== ======== ========
f1_locm          first fold: K = 2, 2 x 0.8 mA, 0.3 mA sinks,     8.10 sh       -4.2 to -7.4   2.36     sh
                 locm 0.8 V
f2_k4            K = 4, wide tails, PMOS L = 0.2 um, locm 0.75 V, 9.74 fhhr     -3.5 to -5.1   2.51     fhhr
                 LO 0.25 V
f3_short_tail    tails at L = 0.3 um, rfcm level 0.21 V           8.94 fhhr     -2.7 to -4.5   2.39
f4_k5            K = 5, 1.12 mA tails, 3.5 pF coupling, LO 0.3 V  8.10 fhhr     -1.5 to -4.5   2.70     sh
f5_tracking      f4 with locm from a switch replica and a PTAT    10.11 fhhr    -2.4 to -4.4   2.59
                 level under the rfcm replica
f6_centred       f5 with the IF corner centred                    10.13 fhhr    -2.3 to -4.4   2.59
f7_if_cm         f6 with 8 um x 8 um caps from the IF nodes to    10.75 scl     -2.1 to -4.0   2.60
                 ground
f8_chosen        f7 with the IF capacitor trimmed for equal       10.76 scl     -2.1 to -4.0   2.60
                 margin at both ends of the IF window
================ ================================================ ============= ============== ======== ========

Corner abbreviations: sh is slow_hot, fhhr fast_hot_high_res, scl slow_cold_low_res. Every corner of every point is in results.csv. Points f2 to f5 came out of a separate exploration with many single-corner probes, run in a copy of the study outside the repository. Those probes are not kept, and what they taught is given here as that exploration recorded it.

What the fold taught:

* The largest loss is the division at the fold. The doublet drain node carries about 140 fF (fold load, common-mode resistors and the doublet's own drains), which takes 15 % of the RF current from the 255 ohm switch path. At 2.09 GHz the doublet drains give 5.73 to 6.06 mS and the coupling capacitors pass 4.82 to 5.10 mS. The division is also nonlinear and costs about 2 dB of IIP3 between the doublet current and the capacitor current.
* With the fold node shorted at RF the doublet returned to its static intercept, so the drain swing at the fold dominates the doublet's own distortion. At the ss corners the doublet needs about 0.31 V of VDS, not just vdss. The fold load needs about 110 um at L = 0.2 um to keep its VSG at or below 0.62 V, and a shorter L gives less capacitance but an output resistance near 2 kohm.
* The sinks cannot share a fixed locm with the switches. The switch VGS spreads by about 0.15 V between fast_hot_high_res and slow_cold_low_res, so a fixed locm starves the sinks at one end or pushes the switches into triode at the other (1.5 to 2.5 dB of conversion lost). locm from a one-finger switch replica at the quad's DC density puts the switch sources at the same level at every corner. In the same way the tails need a PTAT level under the rfcm replica, because their vdss runs from 0.10 V cold to 0.15 V hot. f4 and f5 differ in these two stand-ins and their levels only, and the worst gain moved from 8.1 to 10.1 dB.
* At a fixed load drop the quad current trades roughly dB for dB between IIP3 and gain, because it sets the switch-source impedance.
* K = 4 instead of 2 raised the doublet's static intercept by about 2.2 dB for 1.2 dB less gm, and K = 5 added another 0.8 to 2 dB.

The topology change had one review pass that saw only the requirements and the description of the folded core. The eight cases and the runs that settled them are in ``doc/design_review.rst``. Two of them changed the point: small IF capacitors to ground (f7) and the IF corner set for equal margin (f8).

Attempt 2: LO amplitude at the kit's limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's process specification (SG13G2 Process Specification, section 2.1, NMOS) limits VGS of the thin-oxide devices to 1.65 V at 125 °C. We apply that limit to the gate against every terminal, the bulk included, so with locm at 0.95 V (p5) the LO may reach 0.70 V a leg. The switch sources sit above ground and the drains near the IF level, so the bulk is the binding terminal, and the limit does not move with the supply. For the folded core, with locm at 0.62 to 0.78 V, the limit would be 0.87 V a leg. The target sheet will carry the LO amplitude a leg as an input.

=================== ========= ============ ============
corner              gain (dB) IIP3 IF-     IF corner
                              corrected    (MHz)
                              (dBm)
=================== ========= ============ ============
tt                  12.15     -5.5         97
slow_hot            10.90     -6.4         96
slow_hot_high       13.15     -5.6         77
fast_cold           12.92     -6.4         79
slow_cold_low_res   12.11     -5.7         104
fast_hot_high_res   10.18     -6.0         102
=================== ========= ============ ============

Point ``a2_lo70`` is p5 with the LO at 0.7 V. It moved IIP3 by 2.2 to 4.9 dB, to -5.5 to -6.4 dBm, and cost 1.6 to 3.0 dB of gain. The larger LO lifts the switch sources, so the mean doublet VDS over the window rose to 0.29 to 0.57 V, above vdss at every corner, but the on switch then sits in deep triode and exposes the IF node to the bleed PMOS, whose output resistance is low at the small VSD that is left. The same loading already put the IF corner of p5 at 42 to 84 MHz, and at 0.7 V it moved to 77 to 104 MHz. On the folded core, where the switch sources carry only the sink current, the exploration's probes found 0.45 V a leg worse than 0.3 V, and 0.3 V better than 0.25 V by 1.8 to 2.6 dB of IIP3 at the hot corners. LO swing alone does not close the row on either core.

Attempt 3: a smaller gain spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

p5 spread from 11.9 to 15.6 dB. IIP3 is referred to the input, so every dB above the worst corner costs IIP3 wherever the output side limits it. The spread of p5 has three causes:

* rppd: the load runs from 1.57 kohm at bcs and -45 °C to 1.95 kohm at wcs and 85 °C, which is 1.9 dB.
* temperature: the constant-gm servo holds the doublet gm, so temperature moves the gain only through the load's temperature coefficient, which is part of the rppd figure above.
* switch and stack losses: at ss, 85 °C, rppd wcs, the gain is 12.7 dB at 1.08 V and 15.6 dB at 1.32 V, so the squeezed stack costs 2.9 dB at the low supply. fast_hot_high_res at 1.08 V is the worst corner for the same reason, even with the largest load.

Point ``a3_short_load`` is p5 with the load shortened from 13.35 um to 8.5 um. The lower drop gave the 1.08 V corners back their headroom, so the gain spread fell from 3.7 dB to 1.3 dB (10.97 to 12.30 dB) with the worst corner at 11.0 dB, near the 10.5 dB that was aimed at. IIP3 improved by up to 2.1 dB at the hot corners, where the output side limits it, to -6.9 to -9.2 dBm away from fast_cold, but not at fast_cold (-11.3 dBm), where the starved quad limits it whatever the load. Its slow_cold_low_res corner is flagged, with the two readings 0.50 dB apart.

Attempts 2 and 3 together with more quad current (``a23_lo70_bleed70``: LO 0.7 V, bleed 0.7 of the tail, loads of 1.34 kohm) reached -4.7 to -6.4 dBm with the worst gain at 9.63 dB (fast_hot_high_res). That was the best stacked point.

Closure of the hot, low-supply corners
--------------------------------------

The block that the first search sized (``sizes`` of a227782) met every row at four corners but missed IIP3 and the IF corner at slow_hot and fast_hot_high_res, and held the gain there by 0.07 dB. We changed the core in two ways, and the search of ``make size`` now sizes the changed core.

The change
~~~~~~~~~~

**Bleed sources.** Each IF node gets a PMOS current source from vdd that carries part of the sinks' DC current past its load. The sources are main devices of the bias cell's gate-line units (5 um, ng 2, L = 1 um), repeated as separate instances in ``dubsy_loads`` with their gates on the bias cell's gate line, which is now a port (``pbias``) of ``dubsy_bias`` and ``dubsy_loads``. The load then drops less for the same length, so the search can buy gain with a longer load or switch headroom with a lower drop. The bleed current flows on through the switches into the sinks, so the supply current is still the tails, the sinks and the bias cell.

**Lower LO common mode.** The rppd level under the locm replica goes from 0.16 V to 0.04 V, which moves locm down by about 120 mV at every corner (0.52 to 0.66 V). The switch sources follow the LO common mode, so the on switch keeps its VDS at the LO peak while the sinks give up part of theirs.

The search of ``make size`` tries three bleed shares (0.25, 0.35 and 0.45 of the sink current) and two locm levels (0.04 and 0.1 V) on every K and tail current, and took a bleed of 0.055 mA a node (8 units) with the 0.04 V level, a 15.98 um load and a 22.35 um IF capacitor.

Why the hot corners lost
~~~~~~~~~~~~~~~~~~~~~~~~

The points below ran the project's four benches and a margins deck (``study/closure/margins.sp``: least VDS less vdss of each device over 20 LO periods) on variants of the rendered block, with the sizer's trim codes. The figures are in ``study/closure/results.csv`` and come from ``python study/closure/closure.py POINT`` (points in ``study/closure/points.toml``).

================== ================================ ====== ====== ====== ========= =========
point              change from the block            gain   IIP3   IF     switch    sink
                                                    (dB)   (dBm)  (MHz)  margin    margin
                                                                         (mV)      (mV)
================== ================================ ====== ====== ====== ========= =========
c0_block           none, at slow_hot                10.48  -5.96  32.58  -46       147
c0_block           none, at fast_hot_high_res       10.07  -5.51  31.24  -71       148
c1_locm_low        locm 60 mV lower, fhhr           10.89  -4.26  34.18  -2        107
c2_loads_high      loads on their own 1.32 V, fhhr  11.49  -1.33  35.44  145       166
================== ================================ ====== ====== ====== ========= =========

The switch-source node holds about 240 fF and swings only about 70 mV over the LO period, so the on switch sees the whole LO swing on its gate, while its drain sits a full load drop below the 1.08 V supply. At 85 °C it enters triode at the LO peak (margin -46 and -71 mV). Lifting the loads alone to 1.32 V gave back 1.0 to 1.4 dB of gain, 4 dB of IIP3 and 3 to 4 MHz of IF corner, so the loss is the switches' headroom at the LO peak and not the transconductor. The IF corner fell with it because a switch in triode loads the IF node, which the sizer's model now counts (``doc/sizing.rst``).

Attempts
~~~~~~~~

Every attempt ran at all six corners of the specification on the schematic. The first four used an ideal current source from vdd into each IF node in place of the bleed devices, and scaled the loads and the IF capacitor of the rendered block by hand.

=================== ===================================================== ===== ============== ============== ====
point               change                                                worst IIP3           IF corner      idd
                                                                          gain  (dBm)          (MHz)          max
                                                                          (dB)                                (mA)
=================== ===================================================== ===== ============== ============== ====
c0_block            the block of a227782 (issue figures at fc, sclr)      10.07 -5.96 to -1.54 31.24 to 55.71 2.77
l1_locm_law         locm falls 0.708 V/V with the supply below 1.32 V,    11.56 -3.89 to -1.63 34.69 to 54.76 2.77
                    loads 8 % longer, IF capacitor area 6 % smaller
l3_bleed_110        ideal 110 uA bleed, loads x1.2, IF area x0.8          12.47 -3.37 to -1.03 35.17 to 57.05 2.78
l4_bleed_130        ideal 130 uA bleed, loads x1.3, IF area x0.75         13.03 -3.29 to -1.04 34.38 to 55.82 2.78
l6_bleed_locm_lower l4 with locm 120 mV lower                             13.17 -3.43 to -1.09 35.41 to 56.19 2.73
first sized         make size with cascoded bleed units (0.110 mA a node, 12.24 -9.12 to -6.97 35.22 to 54.48 2.67
                    16 units), locm level 0.04 V, loads 15.42 um
s2_sized            make size with single-device bleed (0.055 mA a node,  11.85 -2.95 to -0.55 34.39 to 55.32 2.64
                    8 units), locm level 0.04 V, loads 15.98 um
=================== ===================================================== ===== ============== ============== ====

l1 showed that a locm that follows the supply closes the rows but leaves the sinks 25 to 27 mV above vdss at slow_hot, slow_cold_low_res and fast_hot_high_res, which mismatch would eat. The ideal bleed points l3 to l6 showed that a bleed buys gain and switch headroom together, but the IF spread (1.59 to 1.62 to 1) then sits at the edge of the window's 1.67. l6 was the first point that met every row and every margin asked below but the IF corner's at the window's top (56.19 MHz), on ideal sources.

The first sized block, with the bleed built from whole gate-line units (a main device under a cascode, as every branch of the bias cell has), lost 5 to 7 dB of IIP3 at every corner. Four probes at tt, slow_cold_low_res and fast_hot_high_res separated the cause (``study/closure/attempt_cascoded_bleed.txt``):

==================== ============================================================ ==================
probe                change from the first sized block                            IIP3 (dBm)
==================== ============================================================ ==================
first sized          none; the cascode keeps -7 to +1 mV above vdss               -7.91, -9.12, -6.97
x1_bleed_buffered    bleed gates driven from pbias through an ideal buffer        -6.33, -7.63, -5.50
x2_bleed_ideal       bleed devices replaced by an ideal 107 uA                    -1.26, -3.15, -1.00
x3_bleed_single      main devices alone, no cascode, at the same drop             -7.70, -8.79, -6.88
==================== ============================================================ ==================

The bleed devices themselves were the cause. At a 0.27 V drop neither the cascoded unit nor a main device alone stays in saturation over the IF swing of the two-tone bench, about 85 mV a node at -30 dBm a tone, and a source near triode is a strong cubic conductance on the IF node. What the bleed picks up and returns to the bias cell through its gate line costs another 1.5 to 1.6 dB with the cascoded units (x1 against the first) and 0.6 dB with main devices alone (x4_bleed_single_buffered against x3). The sizer now holds each bleed source's VSD less its vdss less that IF swing to the stack margin of 25 mV, with the swing taken from its own gain prediction at each corner, and the bleed unit is the main device alone, which needs less VSD than the stacked pair. The search then moved to a quarter of the sink current, and s2_sized, the block of ``design/sizes.yaml``, keeps its bleed 100 to 172 mV above vdss without the swing.

The chosen block against the margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search asks for these margins on the schematic at every corner (``margins`` in ``targets/mixer.yaml``): gain 1.0 dB above its row plus what the coupling capacitors' bottom plates cost, IIP3 0.5 dB above its row, the IF corner 2 % inside the window at both ends, and core plus bias current 0.15 mA under its row. The plates are the Metal5 bottom plates of the two 55.3 um coupling capacitors, 27.9 fF each on the switch sources from the kit's Magic extraction figures (``dubsy/plates.py``), and point w0_plates adds them to the schematic.

================== ====== ====== ====== ====== ====== ====== ====== ======
corner             gain   gain   plate  IIP3   IF     idd    switch bleed
                   (dB)   plates cost   (dBm)  (MHz)  (mA)   margin margin
                          (dB)   (dB)                        (mV)   (mV)
================== ====== ====== ====== ====== ====== ====== ====== ======
tt                 12.13  11.79  0.34   -0.89  43.61  2.497  327    140
slow_hot           11.94  11.56  0.38   -1.94  34.89  2.503  170    153
slow_hot_high      12.59  12.22  0.37   -0.55  35.75  2.621  383    167
fast_cold          12.10  11.78  0.32   -1.14  55.32  2.361  509    119
slow_cold_low_res  11.90  11.57  0.33   -2.95  55.05  2.162  311    100
fast_hot_high_res  11.85  11.48  0.37   -1.30  34.39  2.636  139    172
================== ====== ====== ====== ====== ====== ====== ====== ======

On the benches gain holds its margin at every corner, by 0.48 dB at fast_hot_high_res (11.85 against 10 + 1.0 + 0.37 dB, and still 0.03 dB with gm 5 % low), while the search's own reading with its stand-in bias lies 0.005 dB short (``dubsy:miss:sizing_gain_margin``), IIP3 by 1.55 dB at slow_cold_low_res, and current by 0.21 mA at fast_hot_high_res. The IF corner meets its row but not the whole margin. It sits 1.65 % inside the window's top at fast_cold (55.32 against 56.25 MHz, 55.125 MHz with the margin) and 1.90 % inside its bottom at fast_hot_high_res (34.39 against 33.75 MHz, 34.425 MHz with the margin). Its spread, 1.609 to 1, is larger than the 1.601 that the two margins leave, and rppd and cap_cmim alone take 1.49 of it (``doc/sizing.rst``), so no IF capacitor meets both ends. That shortfall is the listed miss ``dubsy:miss:if_corner_margin``.

With the trim step's codes
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table above was taken with the sizer's codes. ``make trim`` (``doc/sizing.rst``, trim) picks code 12 where the sizer picked 11 for the ss_wcs and ff_wcs rows, and code 2 where it picked 3 for ss_bcs, so slow_hot, slow_hot_high, fast_hot_high_res and slow_cold_low_res run at other currents. ``python study/closure/closure.py s2_sized --codes design/trim_table.csv --results study/closure/results_trim_codes.csv`` ran the four benches and the margins deck again on the schematic at the six corners with the codes of ``design/trim_table.csv``. Each cell gives the figure with the trim code and, after the slash, with the sizer's code (``study/closure/results.csv``). The plates' cost was not run again, and the gain limit below takes it from the table above.

================== ===== ============= ============= ============= ============= ========= =========
corner             code  gain (dB)     IIP3 (dBm)    IF (MHz)      idd (mA)      switch    tail
                                                                                 margin    margin
                                                                                 (mV)      (mV)
================== ===== ============= ============= ============= ============= ========= =========
tt                 8/8   12.13 / 12.13 -0.89 / -0.89 43.61 / 43.61 2.497 / 2.497 327 / 327 32 / 32
slow_hot           12/11 12.13 / 11.94 -2.17 / -1.94 34.72 / 34.89 2.610 / 2.503 153 / 170 30 / 23
slow_hot_high      12/11 12.81 / 12.59 -0.58 / -0.55 35.66 / 35.75 2.732 / 2.621 365 / 383 51 / 44
fast_cold          3/3   12.10 / 12.10 -1.14 / -1.14 55.32 / 55.32 2.361 / 2.361 509 / 509 38 / 38
slow_cold_low_res  2/3   11.75 / 11.90 -2.98 / -2.95 55.10 / 55.05 2.104 / 2.162 319 / 311 12 / 15
fast_hot_high_res  12/11 12.04 / 11.85 -1.61 / -1.30 34.19 / 34.39 2.743 / 2.636 122 / 139 44 / 37
================== ===== ============= ============= ============= ============= ========= =========

Against the margins of the target sheet, with the trim codes:

- Gain keeps its margin at every corner. The least is at slow_cold_low_res, 11.75 dB against 10 + 1.0 + 0.33 dB, 0.42 dB to spare (0.57 dB with the sizer's code). fast_hot_high_res gains 0.19 dB.
- IIP3 keeps it: -2.98 dBm at slow_cold_low_res is 2.02 dB above the row, 1.52 dB more than the 0.5 dB asked (1.55 dB with the sizer's code).
- Current keeps it, with less room: 2.743 mA at fast_hot_high_res, 0.257 mA under the row against the 0.15 mA asked, where the sizer's code left 0.364 mA. The three corners that moved to code 12 draw 0.107 to 0.111 mA more.
- The IF corner loses margin. fast_hot_high_res reads 34.19 MHz, 1.30 % inside the window's bottom against the 2 % asked (1.90 % with the sizer's code), and slow_hot 34.72 MHz keeps 2.87 %. At the top fast_cold is unchanged at 1.65 %, and slow_cold_low_res moves to 55.10 MHz, 2.04 % inside. This widens ``dubsy:miss:if_corner_margin`` at the bottom of the window by 0.60 % of margin, 0.20 MHz.
- The switch's margin at the LO peak falls by 17 mV at slow_hot and fast_hot_high_res (122 mV the least), and the tail's by 3 mV at slow_cold_low_res, to 12 mV, below the 25 mV stack margin that the sizer asks of the bleed, as it was with the sizer's code (15 mV, ``dubsy:miss:sizing_stack_estimate``).

The closure runs are schematic runs at the six corners of the specification with the sizer's trim codes and again with the trim step's codes. They were not run on an extracted netlist, at the crossings of the specification's ranges, with mismatch, at a second two-tone level on the chosen block, or for noise and supply rejection, and the start-up of the bias cell with the bleed sources on its gate line was not run either (``doc/design_review.rst``, review of the bleed sources).

Earlier points
--------------

These are the points of the first round of the study, run again with the present deck and benches. The worst gain and its corner, the highest current and the IF-corrected IIP3 range are given.

==================  ==========================================  ============  ======  ===============  ==============
point               change from the row above it or its base    worst gain    idd     IIP3 IF-         flagged
                                                                (dB)          max     corrected (dBm)
==================  ==========================================  ============  ======  ===============  ==============
p0_probe_real       probe sizes, real loads (1.1 kohm), locm    3.9 fhhr      2.15    -3.2 to -7.6     fhhr
                    0.95 V, rfcm 0.8 V
p1_wide             16/32 um doublet, 16 um quad, bleed 0.65,   -55.4 scl     1.81    -6.2 to -25.9    sh, shh, scl
                    1.2 kohm, rfcm 0.7 V
p2_rfcm             p1 with rfcm 0.85 V                         8.2 fhhr      2.13    -6.3 to -9.2     fhhr
p3_bleed75          bleed 0.75, 1.41 kohm                       10.1 fhhr     2.14    -7.0 to -10.2    scl
p4_bleed80          bleed 0.8, 1.76 kohm                        10.2 fhhr     2.14    -7.8 to -11.4    fhhr
p5_rfcm_track       p4 with rfcm from the diode replica         11.9 fhhr     2.18    -8.6 to -11.3
p6_wide_tail        p5 with 160 um tails, 0.28 V level          -40.3 fc      1.93    -7.7 to -25.7    fc
p7_narrow_doublet   8/16 um doublet, 120 um tails, bleed 0.75   9.0 fc        2.19    -6.6 to -12.2    fhhr
                    with L = 1 um PMOS, 1.41 kohm
p8_k3               p7 with K = 3                               8.8 fc        2.13    -6.3 to -11.7    fhhr
p9_probe_doublet    p7 with 12/24 um doublet at 1.15 mA         10.2 fhhr     2.50    -7.4 to -10.9    scl
p10_long_bleed      p5 with 120 um tails and L = 1 um bleed     6.2 fc        2.08    -7.4 to -17.5    fc, fhhr
==================  ==========================================  ============  ======  ===============  ==============

shh is slow_hot_high and fc fast_cold. The bleed of the stacked points takes part of the tail current before the quad so that the loads can be large at a small drop. Gain there is close to (2/pi)(gm/It)(D/(1 - f)), where D is the load drop that the stack allows and f the bleed fraction, and the bleed fraction was the lever that bought gain. It also starved the quad, and its mirror, whose drain voltages differ from its reference's, took 77 to 88 % of the tail over the corners of p5. With wider tails or a longer bleed PMOS (p6, p10) it took the whole tail current at fast_cold and the gain collapsed.

Where the distortion arises
---------------------------

The sizer's IIP3 expression (first reference paper, section IV) describes the transconductor alone, through its overdrive and modulation factor. On the folded core that term is the doublet's static intercept, +3.1 dBm at tt for ``f8_chosen``, while the core reads -2.5 dBm IF-corrected. Taking the two as cascaded intercepts, 1/P = 1/P_doublet + 1/P_rest, the rest of the core (the nonlinear division at the fold, the drain swing there and the quad's current against the signal current) sits near -1.1 dBm at tt. The sizer must therefore add a second term for the fold and the quad, set by the quad current, the switch-source impedance and the fold capacitance, and check it against these runs. On the stacked core the output side dominated, and the doublet's term alone (-0.9 dBm static for p5) would have predicted a pass by about 4 dB.

What was not run
----------------

Only the schematic ran, with the conversion, supply and two-tone benches and the frozen-LO .ac runs, at a 5 ps step with 30 ns of settling and a 100 ns window. The transconductance bench, extraction, mismatch and noise were not run, and the bias cell is a stand-in. The crossings of the specification's ranges ran only for ``f8_chosen`` and only at three crossings (review case F3). The power runs at -36 and -18 dBm ran only for ``f8_chosen`` at slow_cold_low_res and fast_cold (review case F7), and their rows are in results_pin.csv. The coupling capacitors' bottom-plate capacitance and all wiring are missing from the deck apart from the probe points with added capacitance. Single-corner probes made while choosing the attempts, including those of the exploration, are not kept.
