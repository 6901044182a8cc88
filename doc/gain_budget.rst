Gain budget study
=================

The core below is the best schematic point we found for the gain budget. It is a
K = 2 doublet feeding a 16 um quad, with PMOS bleed taking most of the doublet
current before the switches, so the rppd loads can be large without a large drop.
Every device in the signal path is a kit device (sg13_lv_nmos, sg13_lv_pmos, rppd,
cap_cmim). It meets the gain row with 1.9 dB to spare and the current row at all six
corners with locm at 0.95 V. It misses the IIP3 row at every corner, and two of its
mirrors are not yet robust enough to stand as a design.

Point p5_rfcm_track
-------------------

=====================  ===============================================================
group                  devices and bias
=====================  ===============================================================
doublet                K = 2, 16 um (ng 8) and 32 um (ng 16), L = 0.13 um
tails                  2 x 80 um (ng 16), L = 0.5 um, 1.0 mA each at tt, 20:1 from a
                       50 uA reference into a 4 um diode
bleed                  PMOS 48 um (ng 8), L = 0.5 um, into each switch-source node,
                       0.8 of a tail by ratio from a 3 um diode on the same reference
quad                   16 um (ng 8), L = 0.13 um
loads                  rppd w = 2 um, l = 13.35 um, b = 0 (1.76 kohm at tt, 1.57 kohm
                       at bcs and -45 C, 1.95 kohm at wcs and 85 C)
IF capacitor           one cap_cmim 25 um x 25 um between ifp and ifn
rfcm                   diode replica of the small doublet device (1.6 um, 1/10 of its
                       current) standing on a 0.25 V level, 0.79 V to 0.92 V
locm                   0.95 V at every corner, 0.13 V below the lowest supply
LO                     0.3 V a leg
=====================  ===============================================================

The reference current is moved at each corner until the gm of a replica doublet
(drains held at 0.6 V) equals its tt value of 8.58 mS. This stands in for the
constant-gm cell with its trim. A fixed reference would raise gm at -45 C and flatter
exactly the corners the case is about. The tail currents it gives are in the table.

=================== ========= ========= ========= =========== ========= ============
corner              gain (dB) idd (mA)  IIP3      IIP3 less   tail (mA) tail VDS min
                                        (dBm)     spur (dBm)            / vdss (V)
=================== ========= ========= ========= =========== ========= ============
tt                  15.15     1.98      -8.8      -9.0        1.00      0.22 / 0.20
slow_hot            12.73     2.13      -8.3      -8.2        1.15      0.19 / 0.24
slow_hot_high       15.64     2.18      -8.1      -8.2        1.13      0.22 / 0.24
fast_cold           14.56     1.82      -10.9     -10.2       0.89      0.25 / 0.16
slow_cold_low_res   14.65     1.75      -9.3      -9.6        0.92      0.20 / 0.16
fast_hot_high_res   11.92     2.17      -8.7      -8.5        1.10      0.22 / 0.24
=================== ========= ========= ========= =========== ========= ============

Gain and IIP3 are read at -30 dBm (a tone), current with the LO running and no RF.
IIP3 is Pin + (P1 - P3)/2 and is not corrected for the IF response. The second IIP3
column subtracts the 30 MHz phasor of the single-tone run, which is the third
harmonic of the tone mixed by the third LO harmonic. It moves the figure by less
than 0.7 dB. The tail VDS is the minimum over the window with the LO running, and
vdss is the PSP saturation voltage at the frozen-LO operating point.

The figures come from::

    cd study/gain_budget
    ../../.venv/bin/python gain_budget.py p5_rfcm_track --benches gain,supply,twotone

It needs ngspice and $PDK_ROOT, writes one folder a corner under runs/ (four
ngspice processes at a time, one thread each) and updates results.csv. The deck is
core.sp.j2 and the points are in points.toml.

What the bench holds ideal
--------------------------

The 50 uA reference and its per-corner servo, the 0.6 V drains of the trim replica,
the 0.25 V level under the rfcm replica and the voltage-controlled source that
follows it, locm, the LO and the RF source (25 ohm a leg) are ideal. The measured
current contains the loads, bleed, tails, the 50 uA reference, the bleed reference
branch and the rfcm replica. The beta-multiplier itself, its start-up and the locm
generator are not in it, so they have 0.8 mA of the 3 mA row at slow_hot_high.

Points tried
------------

Each row is a full six-corner run with the deck as committed. The worst gain and its
corner, the highest current and the IIP3 range are given.

==================  ==========================================  ============  ======  ===============
point               change from the row above it or its base    worst gain    idd     IIP3 (dBm)
                                                                (dB)          max
==================  ==========================================  ============  ======  ===============
p0_probe_real       probe sizes, real loads (1.1 kohm), locm    3.9 fhhr      2.15    not run
                    0.95 V, rfcm 0.8 V
p1_wide             16/32 um doublet, 16 um quad, bleed 0.65,   -55.8 scl     1.82    not run
                    1.2 kohm, rfcm 0.7 V
p2_rfcm             p1 with rfcm 0.85 V                         8.2 fhhr      2.13    not run
p3_bleed75          bleed 0.75, 1.41 kohm                       10.1 fhhr     2.14    not run
p4_bleed80          bleed 0.8, 1.76 kohm                        10.2 fhhr     2.14    not run
p5_rfcm_track       p4 with rfcm from the diode replica         11.9 fhhr     2.18    -8.1 to -10.9
p6_wide_tail        p5 with 160 um tails, 0.28 V level          -40.3 fc      1.93    -7.2 to -25
p7_narrow_doublet   8/16 um doublet, 120 um tails, bleed 0.75   9.0 fc        2.19    -5.9 to -11.8
                    with L = 1 um PMOS, 1.41 kohm
p8_k3               p7 with K = 3                               8.8 fc        2.13    -5.6 to -11.2
p9_probe_doublet    p7 with 12/24 um doublet at 1.15 mA         10.2 fhhr     2.50    -6.6 to -10.5
p10_long_bleed      p5 with 120 um tails and L = 1 um bleed     6.2 fc        2.08    -6.8 to -17.1
==================  ==========================================  ============  ======  ===============

Corner abbreviations: fhhr is fast_hot_high_res, scl slow_cold_low_res and fc
fast_cold. Every corner of every point is in results.csv, with the operating-point
voltages beside the figures.

What it means for the budget
----------------------------

The gain budget closes at schematic level once the bleed carries most of the tail
current. Gain is close to (2/pi)(gm/It)(D/(1 - f)), where D is the load drop that
the stack at 1.08 V allows and f the bleed fraction. Neither the tail current nor
the load value alone buys gain at a fixed drop. Raising f from 0.48 to 0.8 let the
load go from 1.1 kohm to 1.76 kohm at a lower drop (0.30 V at tt instead of 0.66 V),
and that is the lever that bought the margin. Lowering locm to 0.95 V costs the
lower stack, not the load, and the fix there was an rfcm that follows the doublet VGS.
With a fixed rfcm, fast_hot_high_res starved the doublet between a high tail node and
a low IF node (p2 to p4), and the replica took it from 10.2 dB to 11.9 dB. The review's
"gm 5 % low" is not a separate run here. It would cost 0.45 dB and leave 11.5 dB
at the worst corner.

The case does not hold for gain and current, but the budget is not closed. Three
things stand against p5:

* IIP3 is -8.1 to -10.9 dBm against the -5 dBm row, and fast_cold is the worst
  corner at every point because the held gm leaves the doublet its lowest current
  and overdrive there. Trading gain for overdrive (p7, p8) reached -5.6 dBm at best
  and took fast_cold below 10 dB, so at this current we found no point that meets
  gain and IIP3 together. IIP3 is now the binding row.
* The bleed ratio of 0.8 has little margin. The tails sit at about 0.22 V while
  their reference diode sits at its VGS, and the bleed reference NMOS sits at the
  VSG of the PMOS diode, so the bleed takes about 0.83 of the tail at tt. With wider
  tails or a longer bleed PMOS (p6, p10) the bleed took the whole tail current at
  fast_cold and the gain collapsed. The tail and bleed mirrors need matched drain
  voltages (a cascode or a replica-biased reference) before this ratio can be used.
* The tails are below the PSP saturation voltage at the three 85 C corners
  (0.19 V against 0.24 V at slow_hot), so the saturation margin asked for is not
  there. Wider tails (p6, p10) fixed the margin and broke the bleed ratio as above.

What was not run
----------------

Only the conversion, supply and two-tone benches ran, on the schematic, with a
5 ps step, 30 ns of settling and a 100 ns window. The IF corner (.ac), the
transconductance bench, extraction, mismatch and noise were not run. The IF pole of
p5 is expected near 48 MHz from 2 x 1.76 kohm and about 0.94 pF before switch and
wiring capacitance, and it was not simulated. p0 to p4 ran the gain bench only.
