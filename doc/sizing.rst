Sizing
======

``make size`` sizes the folded core of the gain budget study (``doc/gain_budget.rst``) and its constant-gm bias cell from the target sheet ``targets/mixer.yaml`` and the gm/ID tables. It runs ``python -m dubsy size --targets targets/mixer.yaml``, which writes ``design/sizes.yaml``, ``reports/sizing.csv`` (one line a corner of the specification) and ``reports/doublet_ratio.csv``, and prints the search, the bias cell's trim rows and the predicted figures. ``make netlist`` then renders every cell from ``design/sizes.yaml``.

The tool keeps the study's topology and device densities and solves for the currents, the doublet ratio K, the quad width, the loads and the three capacitors. It predicts every figure from the tables with its own model, and the prediction table of the next step (``make predict``) holds those figures against ngspice.

The target sheet
----------------

The sheet holds values with units (``3 mA``, ``45 MHz``, ``-5 dBm``), which ``dubsy.targets`` parses with pint and checks with a pydantic schema. A missing key, a unit that does not parse, a value out of its range and a limit looser than ``signoff/mixer.limits.toml`` each stop the tool with a message that names the key. The cases are in ``tests/cases/targets_*.yaml`` and ``tests/test_targets.py``.

============================ ===================== ==================================================
key                          value                 used for
============================ ===================== ==================================================
supply                       1.2 V, 10 %           corner supplies
current.budget, .bias        3 mA, 0.4 mA          the current row, and the part held for the bias
                                                   cell during the search
gain.minimum, .aim           10 dB, 10.5 dB        the gain row, and the gain the load is set for at
                                                   the worst corner with gm 5 % low
iip3.minimum                 -5 dBm                the IIP3 row
if_corner                    45 MHz, 25 %, 43 MHz  the IF window, and the first aim at tt
trim                         4 bits, 15 %, 5 %     ladder bits, ladder reach, gm window
lo, rf                       2.1 GHz, 0.3 V;       LO drive a leg, tones, source
                             2.09 GHz, 50 ohm
wiring                       30 fF, 30 fF          on each switch-source node and each IF node
                                                   (review cases F4 and F6)
corners                      tt ss ff, typ bcs     the corner set
                             wcs, 1.08 to 1.32 V,
                             -45 to 85 °C
============================ ===================== ==================================================

The expressions
---------------

We use the three expressions of the first reference paper (A 2 GHz Highly Linear Downconversion Mixer in 0.18-um CMOS, section IV):

- conversion gain 20 log((2/pi) gm RL),
- noise figure 10 log(2 + gamma 4 RL I / (pi A) + gamma 2 RL I / (VGS - VT)), in which 2 (VGS - VT) / (pi A) is the switch-to-transconductor ratio,
- IIP3 from (4/3) Vov (1 + theta Vov)^2 (2 + theta Vov) / theta, in volts squared, read as the square of the differential input amplitude at the intercept and turned into available power from 50 ohm.

They live in ``dubsy/size/expressions.py``, and tests/test_size_expressions.py holds each against a hand calculation (8 mS and 800 ohm give 12.20 dB, for example, and the intercept expression agrees with the third derivative of its own device law).

In a folded core the plain gain expression is far from the figure, because the doublet current passes two current dividers and an imperfect commutation before it reaches the loads. The sizer therefore keeps expression (1) as the reference (``expression_gain_db`` in its results, 16 to 17 dB) and predicts the gain from the chain below. Expression (2) is printed as ``nf_db`` with the unit device's noise factor, overdrive and tail current. It is the paper's approximation of a plain core, not the quasi-static noise figure of the specification, which waits for the noise bench (``dubsy:noise_model``).

Gain with every loss counted
----------------------------

The doublet's gm at zero input comes from a static sweep of the four devices in the tables, with each tail at the current of its mirror at its own VDS (review case F1). The rest is a small-signal network of the whole core at 2.09 GHz, built from the tables' gm, gmb, gds and capacitances at each device's operating point: the 25 ohm source legs, the doublet and its tail nodes, the fold PMOS with its sense resistors, the coupling capacitors, the sinks, the four switches, the 30 fF of wiring on each switch source and the loads with the IF capacitors. The tables carry no source junction, so each device's drain junction stands in for it.

The LO is treated as quasi-static. At 25 phases over half an LO period the switch pair is solved from the tables for its common source voltage, the network is solved at 2.09 GHz with the switches at that phase, and the differential current into the IF nodes is taken. Its first Fourier coefficient over the LO period, halved, is the IF current per volt of source EMF. An ideal square-wave commutation gives (2/pi) gm there, so this one number counts the fold division, the coupling capacitor, the division at the switch sources (design review R3), and incomplete switching at a corner where the LO overdrive is small (R1). The IF current times the IF impedance at 10 MHz, from the same network with the LO frozen, is the conversion gain. The search sets the loads for the gain aim at the worst corner with gm 5 % low, that is 0.45 dB below the prediction.

The transconductance bench
--------------------------

The gm target is what the sizer predicts the transconductance bench reads at tt, 27 °C and 1.2 V with the tt row's trim code: the differential current into the IF nodes with the LO frozen (one switch of each pair on), the IF nodes held and the gates driven, per volt of differential input. It is read at 2.09 GHz, not at 1 MHz, because the coupling capacitors block the doublet current at 1 MHz (review case F2), and it includes the division at the switch sources (R3). It is written to ``design/sizes.yaml`` as ``gm_target_ms``, one number for every corner (second review, case S4).

IIP3
----

The sizer's intercept adds four cubic terms, each referred to the source EMF, as phasors: a3/a1 of the whole chain is the sum of the a3/a1 of each stage times the squared magnitude of the gain in front of it. A term whose third order is out of phase with its fundamental enters as a complex number. Each term's own intercept is printed (``iip3_doublet_dbm`` and so on), and ``iip3_dbm`` is the combination.

doublet
    a3/a1 of a fifth-order fit over ±0.1 V of the doublet's static differential current from the tables, drains at the fold node, tails on their mirror. This is expression (3) applied to the multi-tanh doublet by exact summation of its four devices rather than by one overdrive, because the offset pairs cancel most of each device's cubic term and no single overdrive describes what is left.

division
    The switch pair, frozen at the LO peak, is a nonlinear conductance f(v) = g1 v + g2 v^2 + g3 v^3 from its common source into the network, fitted from the tables over ±30 mV. The rest of the network shunts part of the RF current away from it. Two-tone Volterra analysis of that node gives the switch current a cubic ratio Y eps Z^3 / g1, with Z = 1 / (Y + g1) at 2.09 GHz and eps = g3 - (2/3) g2^2 (2 Z(10 MHz) + Z(4.18 GHz)), the second-order terms seen in common mode. This term is the largest at every corner. It is the starved quad of the plan's probes in small-signal form: the less current the switch carries, the higher its source impedance against the capacitance at its source, and the more of the RF current leaks past it.

quad
    The switch pair's steering, solved from the tables at each LO phase for a pair current of the sink current plus and minus half the signal current, fitted to the fifth power in the signal current, and taken at the first LO harmonic.

swing
    The output swing limit of the switches and loads: the conversion factor of the same steering with the two IF nodes displaced by ±50 mV each, whose change with the square of the differential swing is a cubic term of the output. Referred to the input through the conversion gain.

Expression (3) itself is printed for the unit device as ``iip3_expression_dbm``, with theta taken from the tables: the device law id = k Vov^2 / (1 + theta Vov) has gm/ID = (2 + theta Vov) / (Vov (1 + theta Vov)), so theta follows from the tables' gm/ID and the overdrive VGS - VTH at the operating point. That needs 1 < gm/ID x Vov < 2, and the unit device, near gm/ID 14 in moderate inversion, sits at the lower edge, so the figure is missing at some corners. It is the intercept of one device in a plain pair, and the doublet's own sweep replaces it.

The ratio K
-----------

Each K from 3 to 8 is swept at every corner of the specification at the same zero-input gm, on the middle candidate of the search, with the tail current of each K scaled by 4K/(1+K)^2 and the unit device kept at its density. ``reports/doublet_ratio.csv`` holds the tail current, the gm, the input range over which gm stays within 1 % of its value at zero input, and the doublet's intercept. K is not taken from this sweep alone, because a larger K needs more tail current for the same gm, and so a longer load or less headroom for the same gain. The search tries the K with the best intercept at its worst corner and its two neighbours, and keeps the one whose whole core does best.

IF corner
---------

The IF corner is the -3 dB frequency of the IF impedance of the same network with the LO frozen, relative to 1 MHz. It counts the switch drains, which couple the capacitance at the switch sources onto the IF nodes (the more so when the on switch is near triode), the 30 fF of wiring on each IF node, and the two small capacitors from the IF nodes to ground that the study added against the LO ripple. The differential capacitor is first set for the target sheet's 43 MHz at tt and then for the same ratio of margin at both ends of the window over the six corners.

Current and stack
-----------------

The supply current is two tails, two sinks and the bias cell, each tail and sink at its own VDS on the nbias line of the bias cell. The stack margin is the least VDS above 2/(gm/ID) over the tails, the doublet, the fold PMOS and the sinks, and of the switches at the LO crossing, where the pair steers as a differential pair. The search asks for 25 mV at every corner.

The bias cell
-------------

The bias cell is a beta-multiplier whose wide device is two doublet unit fingers at the doublet's density and length (R8), on a 4-bit rppd ladder (a high trim bit shorts its segment, so a higher code lowers the resistance and raises gm). A cascode with its gate on rfcm holds the wide device's drain, and every PMOS unit has its own cascode, because the drain-induced barrier lowering of the 0.13 um device moved the replica gm by ±8 % over 1.08 to 1.32 V without them. The branch runs at 43 uA at tt (the wide device is two unit fingers at the doublet's density) with 141 mV between the two gate voltages (case S2 asked for more than the bare cell's 42 mV) and a 3.27 kohm reference at code 8. That is more current than the plan's 25 uA, and the ladder switches still change by at most 0.27 LSB within a row. A 1 mV offset on the wide device moves the replica gm by 0.67 %, so a threshold sigma near 9 mV for devices of this area would give the replica about 6 % of gm at one sigma, more than the ±5 % row holds at three sigma. That is an estimate, not a run, and the mismatch runs of the bias cell wait for ``dubsy:cell:bias``. The nbias device sits under a cascode of doublet fingers so that it runs at about the tails' VDS. rfcm and locm are one-finger replicas of a doublet unit and of a quad finger standing on rppd resistors that carry mirrored currents. A start-up device kicks the gate line while the loop sits at zero current and carries under 10 nA once started. Supply ramps from 0 V in 10 us on the cell as sized for the core of point ``f8_chosen``, run while the cell was built and not kept, showed the kick device conduct (1.3 uA peak at tt, 2.0 uA at ss, -45 °C, 1.08 V) and release, but at the three 85 °C corners leakage starts the loop before the kick device reaches 1 % of the branch current, so a start-up bench that asks to see the kick at every corner (review case S1) needs its criterion restated for the hot corners.

For each trim row (cornerMOSlv against cornerRES) the bias picks the code whose worst replica gm error over -45, 27 and 85 °C and 1.08, 1.2 and 1.32 V is smallest, and ``make size`` prints the residual over those nine points and the change of the trim switches' on-resistance within the row in LSB against the half-LSB budget (R9). The predicted figures of each corner use its row's code. The trim step of a later issue will pick the codes with the transconductance bench on the whole block instead.

The search
----------

The search tries three ratios K, four tail currents, two sink currents and two quad widths, 48 candidates in all. For each, the coupling capacitor is sized so that its reactance is 9 % of the switch-source impedance at tt, the IF capacitor and the load are set as above, and every figure is predicted at the six corners with an ideal servo that holds the doublet gm at its tt value (the study's stand-in for the bias cell). A candidate must meet the gain aim with gm 5 % low, the IIP3 row, the current budget with the bias part added, the stack margin and the IF window at every corner. Among those that do, the one with the largest smallest margin is taken, with 1 dB, 1 MHz, 0.2 mA and 25 mV weighed alike. When none does, the tool stops and names the row that binds on the candidate that came closest, with its figure and corner. A current budget below the smallest core of the search stops it at once. The bias cell is then sized for the chosen core, and the figures of ``reports/sizing.csv`` come from the real bias cell at each corner's trim code.

Run time
--------

The search runs one candidate a worker, and ``make size`` starts one worker a core that the shell may use (``nproc`` without OMP_NUM_THREADS, which nproc would otherwise read as the core count). A cProfile run of one candidate's shaping at commit ed45aa3 took 45 s under the profiler, and 40 s of it went into 168,000 table interpolations. Most were calls for a single bias point, whose cost was numpy's per-call overhead, and 18 s came from solving the switch sources one LO phase at a time inside the 25-phase conversion. Four changes took that candidate to 7 s under the profiler, without touching the model:

- a lookup at one bias point runs in plain floats, with the same arithmetic in the same order as the array path, so both give the same bits (``tests/test_size_model.py`` holds them against each other on every quantity)
- the 25 LO phases of the conversion are solved in one vectorised bisection, and the doublet, tail and fold parameters, which do not move with the LO, are read once an operating point
- the doublet's operating point and static sweep are kept across the load and capacitor steps of a candidate, which rebuild the core but leave the doublet alone (only results that were reached are kept, so an error is raised again on every call)
- the nodal solver sums its stamps as Python numbers before one call into numpy

The outputs did not move. ``design/sizes.yaml``, ``reports/sizing.csv`` and ``reports/doublet_ratio.csv`` came out byte-identical to the committed ones in every run below.

=================================================== ======= ===== =========
command                                             code    cores wall time
=================================================== ======= ===== =========
``python -m dubsy size --workers 8``                ed45aa3 8     192 s
``taskset -c 0,1 python -m dubsy size --workers 2`` ed45aa3 2     614 s
``make size`` on a clean clone                      427cf62 8     40 s
``taskset -c 0,1 make size`` on a clean clone       427cf62 2     84 s
=================================================== ======= ===== =========

Each time is from ``time`` on this 8-core machine with the tables already built. The bias cell is sized after the search, in one process, and took 16 s of the 40 s on eight cores when it was timed apart with the committed core sizes.

The sized core
--------------

The figures below come from the run of ``make size`` whose outputs are committed (``reports/sizing.csv``, ``design/sizes.yaml``). The search kept K = 6, 0.90 mA tails and 0.22 mA sinks at its tt design point, a 20 um quad in eight fingers, loads of rppd 2 um x 13.06 um, a 24.81 um IF capacitor and 45.6 um coupling capacitors. The gm target is 3.866 mS. The doublet sweep gave its worst-corner intercept at the same gm as -3.3, -1.8, 0.0, +2.5, +1.1 and -0.3 dBm for K = 3 to 8, and the search tried K = 5, 6 and 7.

================= ==== ========= ========= ======== ========= ======== ======== ===========
corner            code gain (dB) IIP3      idd (mA) IF corner bench gm quad     stack (mV)
                                 (dBm)              (MHz)     (mS)     (mA)
================= ==== ========= ========= ======== ========= ======== ======== ===========
tt                8    11.71     -3.25     2.546    43.89     3.866    0.229    55 (tail)
slow_hot          11   11.89     -2.82     2.568    34.90     3.685    0.231    48 (tail)
slow_hot_high     11   12.36     -2.40     2.709    35.96     3.828    0.243    69 (tail)
fast_cold         2    10.96     -4.34     2.332    55.44     3.856    0.210    54 (tail)
slow_cold_low_res 2    10.94     -4.30     2.158    55.25     3.842    0.196    30 (tail)
fast_hot_high_res 11   11.87     -1.82     2.672    34.22     3.726    0.239    62 (tail)
================= ==== ========= ========= ======== ========= ======== ======== ===========

Every binding row is predicted met at every corner: worst gain 10.94 dB (slow_cold_low_res), worst IIP3 -4.34 dBm (fast_cold), largest current 2.709 mA (slow_hot_high, with 0.29 mA of bias cell), IF corner 34.22 to 55.44 MHz and the thinnest stack margin 30 mV on the tails at slow_cold_low_res. The quad column is the switch current of each side, which in the folded core is the sink current rather than a tail current less a bleed.

The model against ngspice
-------------------------

The rendered block itself, with its own bias cell at code 8, has one ngspice run so far: the .op of ``tests/test_netlist.py`` at tt, 27 °C and 1.2 V. It drew 2.545 mA with 0.9065 mA in each tail, 0.2291 mA in each sink, rfcm at 0.7099 V and locm at 0.7211 V, against 2.546 mA, 0.9069 mA, 0.2293 mA, 0.7097 V and 0.7210 V in the sizer's tt line. Its tails sat at 0.164 V against a vdss of 0.132 V.

The model was held against the study's ngspice runs of point ``f8_chosen`` (study deck, stand-in bias with its servo, no wiring capacitance), at the same sizes, the same servo target and the study's own rfcm and locm at each corner. ``tests/test_size_model.py`` checks the tt column within 1 dB, 2 dB, 2 %, 5 % and 5 %, and the tail VDS within 10 mV.

================= ============= ============= ============= =========== ===========
corner            gain (dB)     IIP3 (dBm)    IF (MHz)      tail (mA)   coupling
                  model / spice model / spice model / spice model/spice current (mS)
================= ============= ============= ============= =========== ===========
tt                11.42 / 11.15 -2.94 / -2.47 43.92 / 43.63 0.895/0.876 4.81 / 4.98
slow_hot          11.78 / 11.16 -3.09 / -3.79 35.49 / 34.94 0.936/0.922 4.67 / 4.86
slow_hot_high     11.75 / 11.71 -3.36 / -2.14 36.05 / 35.81 0.931/0.945 4.62 / 4.93
fast_cold         10.68 / 10.90 -4.71 / -2.67 55.28 / 55.00 0.801/0.802 4.80 / 5.08
slow_cold_low_res 10.72 / 10.76 -4.39 / -3.99 55.12 / 54.78 0.748/0.740 4.84 / 5.06
fast_hot_high_res 11.75 / 11.01 -3.39 / -3.63 35.13 / 34.40 0.969/0.963 4.65 / 4.86
================= ============= ============= ============= =========== ===========

The IF corner holds within 2.1 % and the tail current within 2.6 %, and the current through the coupling capacitors reads 3 to 6 % low. The gain is 0.2 dB low to 0.7 dB high, most high at the hot 1.08 V corners, and the IIP3 spreads from 2.0 dB low (fast_cold) to 0.7 dB high (slow_hot).

Two parts of the model miss their own comparison at tt, and both stay in ``tests/test_size_model.py`` as listed misses. The doublet term reads 6.1 dBm where the study's static sweep of its replica, at the same tail level, read 3.1 dBm (``dubsy:miss:sizing_doublet_intercept``). The doublet cancels most of each device's cubic term, and what is left is read from tables with a 20 mV VGS step and linear interpolation, which is coarse for a third derivative. The stack estimate 2/(gm/ID) puts the tail knee at 0.109 V where the model itself reports a vdss of 0.132 V (``dubsy:miss:sizing_stack_estimate``), so the tail and sink margins of ``reports/sizing.csv`` are about 20 mV better than the model's vdss would give.

The sized core was then run on the same study deck as point ``s1_sized`` (``study/gain_budget/points_folded.toml``), with the sizer's 30 fF of wiring and the mirror ratio set for its tt current. That run took its loads from an earlier ``make size`` (13.1 um, before the rppd width figure was corrected), 0.3 % longer than the committed 13.06 um. That run is not the sized block: its bias is the study's stand-in, whose tails carry 4 to 8 % more than the sizer's bias cell at the hot corners and whose locm differs by up to 60 mV. It read 11.48, 11.18, 12.03, 11.32, 11.17 and 10.87 dB, IIP3 of -1.84, -5.09, -1.52, -1.66, -3.30 and -5.16 dBm, and IF corners of 43.39, 34.00, 35.67, 54.81, 54.51 and 33.03 MHz at the six corners in the order of the table above. At slow_hot and fast_hot_high_res the IIP3 misses the -5 dBm row and at fast_hot_high_res the IF corner misses 33.75 MHz, where the sizer predicts -2.82 and -1.82 dBm and 34.22 MHz. The model misses a loss at 1.08 V and 85 °C, where the switches sit closest to triode at the LO peak (a mean switch VDS of 0.27 to 0.29 V in that run, against 0.40 to 0.60 V at the other corners). This is the listed miss ``dubsy:miss:sizing_hot_corners``, and the benches on the block with its own bias cell (``make predict``) will settle it. One attempt at the missing loss was made and not kept: the swing term taken from the whole network, with the LPTV conversion recomputed with the IF nodes displaced by ±50 mV, moved the IIP3 of ``f8_chosen`` by no more than 0.2 dB at any corner, so the loss is not the output swing as the model describes it.

Limits of the model
-------------------

- The switching is quasi-static: the capacitance at the switch sources is charged through the switch conductance of each LO phase, but the LO edge itself is not simulated, so the slew of the switch-source node at the fold (review case F6) is only partly counted.
- The division term freezes the LO at its peak, so the crossing, where the sinks sit closest to their knee, adds nothing to it.
- The stack margin uses 2/(gm/ID) for the knee, which reads about 20 mV below the model's vdss on the tails and sinks.
- The tables carry no source junction and are swept on 2.5 um fingers, which every device of the sized core uses. The sweep's per-device parts are counted once a device group, not once a finger.
- The noise figure is the paper's expression, not the quasi-static noise bench.

Tolerances of the prediction table
----------------------------------

``make predict`` holds the sizer's figures against the schematic benches at every corner. The tolerances were set here after the model was held against the study's point ``f8_chosen`` (above) and before any ngspice run of the sized core, and they are not moved:

=============== ===========
figure          tolerance
=============== ===========
gain            ±1.0 dB
supply current  ±5 %
IIP3            ±2.0 dB
IF corner       ±3 %
=============== ===========

A difference past its tolerance is a listed miss under ``dubsy:miss:``.

The prediction table
--------------------

``make predict`` runs ``signoff run`` and then ``python -m dubsy.predict``, which reads the predicted figures of ``reports/sizing.csv`` and the schematic readings that the run left in ``build/signoff/mixer/spec/values.csv``, and writes ``reports/prediction.csv`` with the difference and the tolerance of every figure at every corner. A relative difference is taken against the measured figure. A difference past its tolerance is printed as a miss, and the step still exits zero. A missing corner, figure or file, or a garbled number, stops it. The cases are in ``tests/test_predict.py``.

The committed table comes from the signoff run of 4a36395 (``doc/benches.rst``), with the sizer's trim codes:

================= ============== ============== ============== ==============
corner            gain (dB)      current (mA)   IIP3 (dBm)     IF corner (MHz)
                  model / bench  model / bench  model / bench  model / bench
================= ============== ============== ============== ==============
tt                11.71 / 11.49  2.546 / 2.614  -3.25 / -1.83  43.89 / 43.86
slow_hot          11.89 / 10.48  2.568 / 2.639  -2.83 / -5.96  34.90 / 32.58
slow_hot_high     12.36 / 11.94  2.709 / 2.772  -2.40 / -1.54  35.96 / 35.89
fast_cold         10.96 / 11.33  2.332 / 2.401  -4.34 / -1.61  55.44 / 55.70
slow_cold_low_res 10.94 / 11.15  2.158 / 2.223  -4.30 / -3.21  55.25 / 55.38
fast_hot_high_res 11.87 / 10.07  2.672 / 2.737  -1.82 / -5.51  34.22 / 31.24
================= ============== ============== ============== ==============

Seventeen of the 24 figures hold their tolerance. The current reads 2.3 to 2.9 % above the model at every corner. The seven misses are listed in ``signoff/pending``:

- gain at slow_hot (+1.41 dB) and fast_hot_high_res (+1.80 dB), against ±1.0 dB (``dubsy:miss:prediction_gain``),
- IIP3 at slow_hot (+3.14 dB), fast_hot_high_res (+3.69 dB) and fast_cold (-2.73 dB), against ±2.0 dB (``dubsy:miss:prediction_iip3``),
- IF corner at slow_hot (+7.1 %) and fast_hot_high_res (+9.6 %), against ±3 % (``dubsy:miss:prediction_if_corner``).

Every miss but one is at the two corners at 1.08 V and 85 °C, where the model is optimistic in all three figures, as the study deck had shown (``dubsy:miss:sizing_hot_corners``). At fast_cold the model is 2.7 dB pessimistic in IIP3. The gm bench prediction (``bench_gm_ms``) and the stack margin are not held against ngspice yet.
