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
gain.minimum, .aim           10 dB, 11 dB          the gain row, and the gain the load is set for at
                                                   the worst corner with the plates and gm 5 % low
iip3.minimum                 -5 dBm                the IIP3 row
if_corner                    45 MHz, 25 %, 43 MHz  the IF window, and the first aim at tt
trim                         4 bits, 15 %, 5 %     ladder bits, ladder reach, gm window
lo, rf                       2.1 GHz, 0.3 V;       LO drive a leg, tones, source
                             2.09 GHz, 50 ohm
wiring                       30 fF, 30 fF          on each switch-source node and each IF node
                                                   (review cases F4 and F6)
margins                      1 dB, 0.5 dB, 2 %,    asked above the gain (with the plates), IIP3,
                             0.15 mA               IF window and current rows on the schematic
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

The LO runs in the model. The switch-source node holds about 240 fF (the coupling capacitor in series with the fold node, the sink, two switches, wiring and the bottom plate), so it cannot follow the LO: it swings only about 70 mV over a period, and the on switch sees the whole LO swing on its gate. The model finds that periodic trajectory with backward Euler on a 240-step grid over one LO period, with the pair current from the sink at its own VDS, and solves the IF level together with it, so the sink current is the period average (12 to 15 % above its value at the crossing). Each switch's conductance over the period then enters a conversion matrix at the switch-source node, with the even LO sidebands up to the eighth on either side of the RF, and the IF current per volt of source EMF comes out of that matrix. It counts the fold division, the coupling capacitor, the division at the switch sources (design review R3), incomplete switching (R1) and the on switch near triode at the LO peak, which cost the hot corners their gain.

The quad also loads the IF port while it switches: its odd sidebands, seen from the IF nodes, are a linear periodically varying conductance. The IF impedance at 10 MHz is therefore taken with the LO running, which read 1392 ohm at tt and 1311 ohm at slow_hot against 1624 and 1713 ohm with the LO frozen, and this was the 1 to 2.5 dB by which the first model overstated the gain. The IF current times that impedance is the conversion gain.

The coupling capacitors' Metal5 bottom plates are not in the kit's cap_cmim model, but extraction will see them on the switch sources. The sizer reads the plate's area and perimeter capacitance from the kit's Magic extraction rules (``dubsy/plates.py``, 7.136 aF/um² and 27.527 aF/um, the first style), 27.9 fF for a 55.3 um capacitor, and predicts the gain with them as well (``gain_plates_db``). The search sets the loads for the gain aim at the worst corner on that figure with gm 5 % low, that is 0.45 dB below it.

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

The IF corner is the -3 dB frequency of the IF impedance of the same network with the LO frozen at its peak, relative to 1 MHz, as the ifband bench reads it. It counts the loads at the corner's rppd and temperature, the IF capacitors at its cap_cmim, the bleed sources' drain capacitance and output conductance on each IF node, and the switch drains, which couple the capacitance at the switch sources, through the on switch and the coupling capacitors, onto the IF nodes (the more so when the on switch is near triode). The differential capacitor is set on the schematic, first for the target sheet's 43 MHz at tt and then for the same ratio of margin at both ends of the window over the six corners, because the IF margin covers the wiring.

Current and stack
-----------------

The supply current is two tails, two sinks and the bias cell, each tail and sink at its own VDS on the nbias line of the bias cell. The bleed current is part of the sinks' current, so it adds nothing. The stack margin is the least VDS above 2/(gm/ID) over the tails, the doublet, the fold PMOS, the sinks over the LO period, the switches at the LO crossing, where the pair steers as a differential pair, and the on switch over the LO period. For the bleed sources it is their VSD above 2/(gm/ID) less the IF swing of one node at the two-tone bench's level (both tones in phase at -30 dBm, the predicted gain times the source EMF, about 85 mV), because a bleed source that leaves saturation over that swing cost the first sized block 5 to 7 dB of IIP3 (``doc/gain_budget.rst``). The search asks for 25 mV at every corner.

The bias cell
-------------

The bias cell is a beta-multiplier whose wide device is two doublet unit fingers at the doublet's density and length (R8), on a 4-bit rppd ladder (a high trim bit shorts its segment, so a higher code lowers the resistance and raises gm). A cascode with its gate on rfcm holds the wide device's drain, and every PMOS unit has its own cascode, because the drain-induced barrier lowering of the 0.13 um device moved the replica gm by ±8 % over 1.08 to 1.32 V without them. The branch runs at 35.6 uA at tt (the wide device is two unit fingers at the doublet's density) with 132 mV between the two gate voltages (case S2 asked for more than the bare cell's 42 mV) and a 3.70 kohm reference at code 8. That is more current than the plan's 25 uA, and the ladder switches still change by at most 0.28 LSB within a row. A 1 mV offset on the wide device moves the replica gm by 0.82 %, so a threshold sigma near 9 mV for devices of this area would give the replica about 7 % of gm at one sigma, more than the ±5 % row holds at three sigma. That was an estimate when the cell was sized. The mismatch runs of the whole block are in the section on the mismatch of the transconductance below, and they read 6.36 % at one sigma. The nbias device sits under a cascode of doublet fingers so that it runs at about the tails' VDS. The bleed sources of the core are main devices of the same gate-line units, so their count (8 a side for 55 uA) is set here from the current that one main device carries into an IF node at the core's drop. rfcm and locm are one-finger replicas of a doublet unit and of a quad finger standing on rppd resistors that carry mirrored currents. A start-up device kicks the gate line while the loop sits at zero current and carries under 10 nA once started. Supply ramps from 0 V in 10 us on the cell as sized for the core of point ``f8_chosen``, run while the cell was built and not kept, showed the kick device conduct (1.3 uA peak at tt, 2.0 uA at ss, -45 °C, 1.08 V) and release, but at the three 85 °C corners leakage starts the loop before the kick device reaches 1 % of the branch current, so a start-up bench that asks to see the kick at every corner (review case S1) needs its criterion restated for the hot corners.

For each trim row (cornerMOSlv against cornerRES) the bias picks the code whose worst replica gm error over -45, 27 and 85 °C and 1.08, 1.2 and 1.32 V is smallest, and ``make size`` prints the residual over those nine points and the change of the trim switches' on-resistance within the row in LSB against the half-LSB budget (R9). The predicted figures of each corner use its row's code, which stays in ``reports/sizing.csv`` as the sizer's prediction. The benches run with the codes of the trim step below.

The search
----------

The search tries the ratios K next to the best doublet intercept (K = 7 and 8 for the committed sizes, since 9 is outside the sweep), three tail currents (0.8, 0.85 and 0.9 mA), one sink current (0.22 mA) and one quad width (eight fingers of 2.5 um), three bleed shares (0.25, 0.35 and 0.45 of the sink current) and two locm levels (0.04 and 0.1 V), 36 candidates in all. For each, the coupling capacitor is sized with its own bottom plate so that its reactance is 9 % of the switch-source impedance at tt, the IF capacitor and the load are set as above, and every figure is predicted on the schematic at the six corners with an ideal servo that holds the doublet gm at its tt value (the study's stand-in for the bias cell). A candidate must meet, at every corner, the gain with the plates 1.0 dB above its row, IIP3 0.5 dB above its row, current 0.15 mA under the budget with the bias part added, the IF corner 2 % inside the window at both ends (the target sheet's margins) and the stack margin. Among those that do, the one with the largest smallest margin is taken, with 1 dB, 1 MHz, 0.2 mA and 25 mV weighed alike. When none does, the tool takes the candidate with the largest smallest margin among those that meet every row itself, prints each margin that falls short with its figure (``MARGIN SHORT``), and goes on. When no candidate meets the rows, it stops and names the row that binds on the candidate that came closest, with its figure and corner. A current budget below the smallest core of the search stops it at once. The bias cell is then sized for the chosen core, and the figures of ``reports/sizing.csv`` come from the real bias cell at each corner's trim code.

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

The closure work made each candidate about four times dearer (the LO-running trajectory, the conversion matrix and a second solve with the plates at every corner). The search gained the bleed share and the locm level but lost a tail current, a sink current and a quad width, so it tries 36 candidates against 48 before. On this machine with nothing else running, ``make size`` (the sizer and the bias cell) took 121 s on eight cores and 355 s under ``taskset -c 0,1``, timed with ``/usr/bin/time`` on the sizes of ``design/sizes.yaml`` as committed, which came out byte-identical in both runs.

The sized core
--------------

The figures below come from the run of ``make size`` whose outputs are committed (``reports/sizing.csv``, ``design/sizes.yaml``). The search kept K = 7, 0.85 mA tails and 0.22 mA sinks at its tt design point, a bleed of 0.055 mA a node (8 units a side), the 0.04 V locm level, a 20 um quad in eight fingers, loads of rppd 2 um x 15.98 um, a 22.35 um IF capacitor and 55.3 um coupling capacitors. The gm target is 3.823 mS. The doublet sweep gave its worst-corner intercept at the same gm as -3.1, -1.9, -1.0, -0.4, -0.1 and +0.2 dBm for K = 3 to 8, and the search tried K = 7 and 8. No candidate met every margin. The one taken falls short of the IF margin at both ends (``doc/gain_budget.rst``), and in the search's own reading, with the stand-in bias, its gain with the plates and gm 5 % low lies 0.005 dB under the 11 dB bound, because the sheet's gain aim equals that bound. The benches hold it: 11.48 dB with the plates at fast_hot_high_res, 11.03 dB with gm 5 % low (``dubsy:miss:sizing_gain_margin``).

================= ==== ====== ====== ====== ====== ======= ========== ========= ========
corner            code gain   gain   IIP3   idd    IF      stack      bleed     bench gm
                       (dB)   plates (dBm)  (mA)   corner  (mV)       margin    (mS)
                              (dB)                 (MHz)              (mV)
================= ==== ====== ====== ====== ====== ======= ========== ========= ========
tt                8    12.36  12.03  3.32   2.492  43.73   56 (tail)  98        3.823
slow_hot          11   12.18  11.82  1.44   2.494  35.01   49 (tail)  108       3.598
slow_hot_high     11   12.83  12.47  1.26   2.619  35.85   68 (tail)  117       3.723
fast_cold         3    12.32  12.02  3.58   2.366  55.40   58 (tail)  81        3.984
slow_cold_low_res 3    12.12  11.79  -2.47  2.145  55.23   31 (tail)  61        3.928
fast_hot_high_res 11   12.07  11.71  -0.02  2.626  34.48   65 (tail)  130       3.640
================= ==== ====== ====== ====== ====== ======= ========== ========= ========

The bleed margin is the bleed's VSD above 2/(gm/ID) less the two-tone IF swing of one node (80 to 88 mV). The columns ``gain_wired_db``, ``iip3_wired_dbm`` and ``if_corner_wired_mhz`` of ``reports/sizing.csv`` add the plates and the target sheet's 30 fF on each switch source and IF node: 11.32 dB of gain at the worst corner and 33.88 to 54.26 MHz of IF corner.

The model against ngspice
-------------------------

Before the benches existed, the model was held against the study's ngspice runs of point ``f8_chosen`` (study deck, stand-in bias with its servo, no wiring capacitance), and ``tests/test_size_model.py`` still checks that point at tt within 1 dB of gain, 2 dB of IIP3, 2 % of IF corner and 5 % of tail current. With the LO running in the model it reads 11.37 against 11.15 dB, 43.74 against 43.63 MHz and 0.895 against 0.876 mA. Three of its figures now miss and are listed: IIP3 (+0.67 against -2.47 dBm, ``dubsy:miss:sizing_study_iip3``), and the quad current and the current through the coupling capacitors (``dubsy:miss:sizing_study_quad_current`` and ``dubsy:miss:sizing_study_fold_current``), which the model now reports with the LO running, while the study read them with the LO at locm and at its peak.

The mechanism of the loss at 1.08 V and 85 °C was found on the rendered block (``doc/gain_budget.rst``) and put into the model: the on switch near triode at the LO peak, the LO-averaged sink current and the quad's loading of the IF port. The model then read the committed benches of the block before this change within 0.21 to 0.58 dB of gain, 0.5 % of current and 1.0 to 1.5 % of IF corner at all six corners, where the earlier model had missed by up to 1.8 dB and 9.6 %.

The margins deck of ``study/closure`` reads the least VDS less vdss of each device over 20 LO periods on the block. Against the model's margins (2/(gm/ID) for the knee): the on switch at the LO peak reads 139 to 509 mV on the bench against 172 to 535 mV, and the bleed, without the swing, 100 to 172 mV against 142 to 210 mV, so the model's knee estimate is 36 to 45 mV optimistic on the bleed, as it is on the tails (``dubsy:miss:sizing_stack_estimate``).

Room for extraction
-------------------

The schematic has no wiring and no bottom plates. The table below is the cost of each, read with the project's conversion, two-tone and ifband decks on the rendered block with capacitance to ground added on both nodes of a pair (``study/closure``, points w0 to w5). w0 adds the coupling capacitors' bottom plates (27.9 fF on each switch source), a known part of the layout that the sizer counts, and the other rows add each node's budget on top of w0.

===================================== ===================== ===================== ================== ==============
added on each node of the pair        gain (dB)             IIP3 (dB)             IF corner (%)      worst gain, IF
                                      sh / fhhr / sclr      sh / fhhr / sclr      sh / fhhr / fc     (dB, MHz)
===================================== ===================== ===================== ================== ==============
plates, 27.9 fF on sp, sn (w0)        -0.38 / -0.37 / -0.33 +0.17 / +0.19 / +0.19 -0.1 / -0.1 / -0.1 11.48, 34.35
25 fF on the fold nodes (w1)          -0.35 / -0.35 / -0.32 +0.19 / +0.21 / +0.20 0.0 / 0.0 / 0.0    11.13, 34.36
30 fF on sp, sn, the sink drains (w2) -0.40 / -0.40 / -0.36 +0.22 / +0.23 / +0.23 -0.1 / -0.1 / -0.1 11.08, 34.32
30 fF on the IF nodes (w3)            0.00 / 0.00 / 0.00    +0.04 / +0.07 / +0.04 -1.6 / -1.5 / -1.9 11.48, 33.83
30 fF on the tail drains (w4)         +0.10 / +0.10 / +0.11 -0.15 / -0.19 / -0.16 0.0 / 0.0 / 0.0    11.58, 34.36
all four budgets (w5)                 -0.64 / -0.64 / -0.57 +0.31 / +0.33 / +0.32 -1.6 / -1.6 / -2.0 10.84, 33.80
===================================== ===================== ===================== ================== ==============

Each wiring row is the change against w0, at slow_hot (sh), fast_hot_high_res (fhhr) and slow_cold_low_res (sclr) for gain and IIP3, and at slow_hot, fast_hot_high_res and fast_cold (fc) for the IF corner, the two ends of the window. The plates row is against the schematic. These are the wiring budget that the layouts of the doublet, the loads and the whole block will be held to: 25 fF on each fold node, 30 fF on each switch source, IF node and tail drain. With the plates and all four budgets the block keeps 0.84 dB of gain above its row at fast_hot_high_res and its IF corner 0.15 % inside the window's bottom (33.80 against 33.75 MHz), so the IF capacitor will be set again from the extracted block. The drawn doublet, loads and quad hold several times this budget, and with them extracted the block misses the gain row by about 2 dB (``doc/layout.rst``, what extraction costs). Capacitance on the tail drains raises the gain slightly and lowers IIP3, because it shunts the doublet's common-mode tail node, which returns part of its cubic term.

The IF corner's spread by cause
-------------------------------

``study/closure/if_spread.py`` splits the sizer's IF corner at each corner into factors against an RC pole of the loads and IF capacitors at tt: the rppd corner, the loads' temperature coefficient, the cap_cmim corner, the bleed sources on the IF nodes, and the rest, which is the path through the on switch and the coupling capacitors. The model's figure is within 0.4 % of the ifband reading at every corner (``study/closure/if_spread.txt``), both at the sizer's codes (the bench column is the closure run of ``study/closure/results.csv``).

================= ====== =========== ======== ====== ============ ======= =======
corner            rppd   temperature cap_cmim bleed  switch path  model   bench
                                                                  (MHz)   (MHz)
================= ====== =========== ======== ====== ============ ======= =======
tt                1.000  1.000       1.000    0.988  0.936        43.73   43.61
slow_hot          0.910  0.990       0.910    0.989  0.913        35.01   34.89
slow_hot_high     0.910  0.990       0.910    0.989  0.935        35.85   35.75
fast_cold         1.109  1.009       1.111    0.988  0.955        55.40   55.32
slow_cold_low_res 1.109  1.009       1.111    0.989  0.951        55.23   55.05
fast_hot_high_res 0.910  0.990       0.910    0.989  0.900        34.48   34.39
spread            1.218  1.019       1.221    1.001  1.061        1.607   1.609
================= ====== =========== ======== ====== ============ ======= =======

Every corner of the specification moves cornerRES and cornerCAP together, so rppd and cap_cmim multiply to 1.49 of the spread, and the switch path adds 1.06 because the on switch loads the IF node most at 1.08 V and 85 °C. The window allows 1.67, and 1.60 with the 2 % margin at both ends, so the passives and the switch path leave no room for the margin whatever the IF capacitor is.

Limits of the model
-------------------

- The switch-source trajectory is solved with the LO running, but the conversion matrix takes each switch's small-signal conductance along it, so the large-signal slew of that node at the LO edge (review case F6) is counted only through the trajectory.
- The IIP3 terms do not hold on the block: the sizer is 3.4 to 4.7 dB optimistic at tt, slow_hot and fast_cold and within 1.8 dB elsewhere. The bleed's own distortion, which cost the first sized block 5 to 7 dB, enters the model only as a headroom margin.
- The division term freezes the LO at its peak, so the crossing, where the sinks sit closest to their knee, adds nothing to it.
- The stack margin uses 2/(gm/ID) for the knee, which reads about 20 mV below the model's vdss on the tails and sinks and 36 to 45 mV below ngspice's vdss on the bleed.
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

The committed table comes from the signoff run of ``make signoff`` on the sizes of this section and the codes of ``design/trim_table.csv``, made for the trim issue, and ``python -m dubsy.predict`` on its values. The model predicts each corner at the sizer's code and the bench runs at the trim step's code; the two differ at four corners:

================= ===== ============== ============== ============== ==============
corner            code  gain (dB)      current (mA)   IIP3 (dBm)     IF corner (MHz)
                  model model / bench  model / bench  model / bench  model / bench
                  bench
================= ===== ============== ============== ============== ==============
tt                8/8   12.36 / 12.13  2.492 / 2.497  3.32 / -0.89   43.73 / 43.61
slow_hot          11/12 12.18 / 12.13  2.494 / 2.610  1.44 / -2.17   35.01 / 34.72
slow_hot_high     11/12 12.83 / 12.81  2.619 / 2.732  1.26 / -0.58   35.85 / 35.66
fast_cold         3/3   12.32 / 12.10  2.366 / 2.361  3.58 / -1.14   55.40 / 55.32
slow_cold_low_res 3/2   12.12 / 11.75  2.145 / 2.104  -2.47 / -2.98  55.23 / 55.10
fast_hot_high_res 11/12 12.07 / 12.04  2.626 / 2.743  -0.02 / -1.61  34.48 / 34.19
================= ===== ============== ============== ============== ==============

Twenty-one of the 24 figures hold their tolerance. Where the codes agree (tt, fast_cold), gain reads 0.22 to 0.23 dB high, current within 0.2 % and IF corner within 0.27 %. Where the bench runs one code higher, it draws 4.1 to 4.5 % more current than the model at the code below, still inside the 5 % tolerance, and the gain difference falls to 0.02 to 0.05 dB. At slow_cold_low_res, one code lower, current reads 1.9 % below and gain 0.37 dB. With the sizer's codes (the run of the closure issue, ``study/closure/results.csv``) gain read 0.22 to 0.24 dB high and current within 0.8 % at every corner. IIP3 misses at tt (+4.21 dB), slow_hot (+3.61 dB) and fast_cold (+4.72 dB), against ±2.0 dB (``dubsy:miss:prediction_iip3``), and slow_hot keeps ``dubsy:miss:sizing_hot_corners`` open for that figure alone. The gm bench prediction (``bench_gm_ms``) is not held against ngspice yet.

Trim
----

``make trim`` picks the bias cell's code for each trim row with the transconductance bench on the whole block, because the sizer's code comes from the replica doublet, while the bench reads the current that reaches the IF ports through the coupling capacitors and the switches (review case F2). ``python -m dubsy.trim`` runs one ngspice process a row (cornerMOSlv tt, ss, ff against cornerRES typ, bcs, wcs, with cornerCAP following cornerRES as in every corner of the specification), one thread each and the nine rows side by side. Each process loads the models and the cells once and runs the measurement of ``benches/transconductance.sp`` at every code and at each of the nine supplies and temperatures of the target sheet, 144 .ac points a row. Between points the control block sets the temperature with ``option temp`` and the supply and trim-bit sources with ``alter``, so no ``reset`` is needed. We tried ``alterparam`` with ``reset`` first, but it took about 0.65 s a point against 0.35 s, and ``reset`` drops the ``option temp`` setting. The step refuses a deck in which anything other than a plain source follows vdd or a trim bit, because ``alter`` would leave it behind. A point of the sweep reads the same gm as the deck run alone at that point within 1e-6 (``tests/test_trim.py``), and the signoff run of this issue read the same figures at the six corners of the specification (-3.463 % at slow_hot, +3.243 % at fast_cold and -2.103 % at fast_hot_high_res, for example, are the ends of their rows).

The picker takes for each row the code whose largest gm error over the nine points is smallest, the lower code on a tie. A row that no code brings inside ±5 % keeps that code and is marked, ``pinned`` when the code is 0 or 15 (past the ladder's reach) and ``spread`` when the spread over supply and temperature is wider than the window allows. The step exits zero either way, so that the trim test and the gm row give the verdict (review R6). The search sets the four bits one at a time from the top on the middle of each code's error range, then takes the better of the code it ends on and the one above. It needs 4 of the 16 codes at every row and found the exhaustive sweep's code at all nine (5 codes when the answer is code 0, as on the ``mirror_ratio`` copy). A difference would be printed as ``MISS``.

``design/trim_table.csv``, from the run of ``make trim`` that is committed with ``reports/trim_search.csv``:

====== ===== ========== ====== ============== ============== ========
row    code  sizer's    status lowest error   highest error  search
             code                (%)            (%)            codes
====== ===== ========== ====== ============== ============== ========
tt_typ 8     8          inside -3.733         3.429          4
tt_bcs 3                inside -4.523         1.968          4
tt_wcs 12               inside -4.633         3.083          4
ss_typ 7                spread -5.666         2.744          4
ss_bcs 2     3          inside -4.635         2.637          4
ss_wcs 12    11         spread -3.463         5.841          4
ff_typ 8                inside -1.433         4.743          4
ff_bcs 3     3          inside -2.432         3.243          4
ff_wcs 12    11         inside -2.103         4.432          4
====== ===== ========== ====== ============== ============== ========

``reports/sizing.csv`` holds the sizer's code only for the rows that a corner of the specification uses. Every row's lowest reading lies at 1.08 V and 85 °C and its highest at 1.32 V and -45 °C. At a fixed code gm falls about 5 % from -45 to 85 °C and rises about 2.3 % from 1.08 to 1.32 V, so a row spreads 5.7 to 9.3 %. On the schematic one code moves gm by 2.0 to 3.7 % (the step from code 7 to 8, where the top bit takes over from the three below, is the largest), and the ladder spans 48 % from code 0 to 15. ss_typ and ss_wcs spread 8.4 and 9.3 %, which leaves 1.6 and 0.7 % of the 10 % window for the step, so no code holds them inside and ``tests/test_trim.py`` lists both as expected failures (``dubsy:miss:trim_residual``). The six corners of the specification are not among those points: slow_hot and slow_hot_high take the ss_wcs code at 85 °C and read -3.46 and -0.35 %. A fifth bit would halve the step, and a smaller temperature slope of the bias loop would narrow the spread. Neither was tried. The drawn ladder's steps are uneven and larger, because its wiring adds resistance unequally to the unit segments, to their return to vss and to the strap from the ladder to the fixed segments. Its own sweep is the extracted trim sweep that ``signoff/pending`` lists (``dubsy:trim_table``).

The trim test (``tests/test_trim.py``) computes the minimax code of every row from the committed sweep with its own code and asserts that the table and the product's picker both agree with it. It also runs two synthetic codes, one with its best corner at 0.1 % and its worst at 4.9 %, the other at ±2 %, in both numberings (review R5), and synthetic sweeps of its own through the step's judge: one with every row pinned, and one with a notch at code 2 that the search misses and prints as ``MISS`` at every row. A sweep that lacks a supply or a temperature, a code past 15, a garbled or infinite reading, a code given twice, a missing row and a row that the target sheet does not hold each stop the step with a message. A missing row, a garbled table and a code past 15 in the trim table stop the benches (``tests/test_benches.py``).

The step's time, from the runs of this issue's last commit on a new clone: ``make trim`` took 53 s on eight cores with nothing else running, and 119 s under ``taskset -c 0,1``. The two-core figure comes from one chain of ``make tables``, ``make size``, ``make netlist trim`` and ``make layout``, each under ``taskset -c 0,1`` on a clone of its own, while the closure rerun, the mismatch study and two ``signoff sim`` sample runs ran pinned to the other six cores: tables 173 s, size 209 s, netlist and trim 119 s, layout 1 s, 502 s in all, inside the ten minutes on two cores that the plan gives these steps. ``make size`` alone took 74 s on eight cores. The chain wrote the same ``design/sizes.yaml``, cells and trim table as the ones committed.

Mismatch of the transconductance
--------------------------------

gm is trimmed by process corner, not by part, so what mismatch does to it stays after trim. ``signoff sim signoff/mixer.toml transconductance --corner tt --schematic --samples 40`` ran the bench on 40 fixed-seed mismatch samples at tt, 27 °C and 1.2 V with code 8. The gm error reads -0.96 % mean and 6.36 % sigma, -13.24 to +9.69 %, so 3 sigma is 19.1 % against the ±5 % of the gm row (-0.83 % without mismatch). This stays a listed miss, ``dubsy:miss:gm_mismatch``.

``study/gm_mismatch/gm_mismatch.py`` writes the same decks with the kit's mismatch libraries and seeds 1 to 40, and its 40 all-device readings equal signoff's sample by sample (the largest difference prints as 0 at six significant digits). It then holds mismatch to one group of devices at a time (``mm_ok=0`` on every other kit instance), offsets the narrow diode's gate by ±2 mV for the loop's slope, runs a larger reference pair, and sweeps all 16 codes on every sample by ``alter``. Its report is ``study/gm_mismatch/report.txt``, from the run committed with ``study/gm_mismatch/results.csv`` (483 ngspice runs, 2.6 minutes on three cores):

============ ======= ============ ==================================================================
group        devices sigma (%)    what it holds
============ ======= ============ ==================================================================
reference    3       8.48         the beta-multiplier's wide pair and narrow diode
replica      23      1.82         nbias's replica: 6 doublet units over 17 tail units
doublet      4       1.57         the four input devices
mirrors      53      0.63         the PMOS gate line's wide and narrow units, their cascodes and XK1
tails        2       0.35         the two tail devices
rest         64      0.36         the start-up devices and every other device of the core
levels       21      0.23         rfcm and locm, their feeds and resistors
resistor     21      0.21         the reference ladder, its fixed part and its switches
feed         32      0.19         the PMOS units and cascodes that feed nbias
============ ======= ============ ==================================================================


The reference pair carries most of the spread in every view. Inside the all-device samples its offset (the narrow diode's VGS shift less the wide pair's, from each device's printed threshold, mobility and geometry) has a sigma of 7.60 mV and explains 63 % of the variance at 0.67 %/mV. An offset at the narrow diode's gate moves gm by -0.80 %/mV at the nominal point, and the kit's Pelgrom coefficients give the pair a sigma of 8.75 mV, so about 7.0 % of gm from the pair alone. The one-group runs do not add up: their variances sum to 1.94 times the all-device variance, just past the 0.53 to 1.89 within which two 40-sample variances of one population fall at 95 %, and the reference group alone reads 8.48 % where the pair's part of the all-device samples is 5.06 %. Forty samples do not settle the shares better than that, and no larger run was made.

The remedies, each with its cost:

- Area of the pair. Every group but the reference pair gives 2.56 % at one sigma by itself, already past the 1.67 % that puts 3 sigma inside ±5 %, so no change of the pair alone reaches the row. With the replica and the doublet at four times their area (which also costs their capacitance at 2.09 GHz) the rest falls to 1.49 %, and the pair then needs 88 to 128 times its area (by Pelgrom or by the measured group). The wide device is two doublet unit fingers at the doublet's length and density (review R8); at that length and density its area scales its current, and 88 times the 35.7 uA of the wide branch is 3.1 mA, more than the whole block's 2.53 mA. Scaling W and L together keeps the current but not the tracking: a run with the pair at 10 times its width and length (``reference_area_x100``) reads 2.32 % sigma, but its nominal gm moves by -10.8 % and the block's supply current by -0.31 mA, because the long replica no longer follows the doublet, and the wide device keeps only 60 mV above its saturation voltage.
- Voltage across the reference resistor. The slope of gm on the pair's offset falls with the 132 mV across the resistor. 9 to 11 times that, 1.24 to 1.50 V, does not fit under the 1.08 V supply, and a larger share of it costs the wide device its 32 mV above saturation.
- Trim by part. With each sample's best code, the 40 samples end between -1.71 and +1.62 % (sigma 0.88 %) with codes 4 to 13, all inside ±5 %, so the ladder reaches the spread. This needs a code per part from a production test or a calibration at wake-up, and the specification's trim table is per corner, so it is not built.

The study runs at tt, 27 °C and 1.2 V only, and the corners' spread over supply and temperature (the trim table above) adds to the mismatch.

The supply current under the same 40 samples (``signoff sim signoff/mixer.toml supply --corner tt --schematic --samples 40``, code 8) reads 2.505 mA mean and 0.177 mA sigma, 2.150 to 2.811 mA, against 2.497 mA without mismatch. Every sample holds the 3 mA row, but the mean plus 3 sigma is 3.04 mA. The current row is set at the corners and not on samples, so this is no miss of the specification. Sample by sample the current and the gm error correlate at 0.97, so the same bias spread moves both.
