Design review findings
======================

The plan was reviewed before design work. Each finding below has the case that breaks the plan, how bad it is, what the plan does about it, and the test or run that covers it. Where that test is not built yet, the row of ``signoff/pending`` that holds it open is named instead.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 gain budget
     - At fast_cold and slow_cold_low_res the load is about 0.89 of typical and trim can leave gm 5 % low, so 8.0 to 8.7 mS with 2 to 3 dB of losses gives 8.9 to 9.9 dB against the 10 dB row.
     - high
     - The sizer solves gain at the bcs, -45 °C corners with gm 5 % low and every loss counted, and bleed, load and overdrive are solved together. The tt gain after losses must come out near 11.5 dB or more.
     - ``make size``: the search sets the loads for 11 dB at the worst corner with the coupling capacitors' bottom plates, gm 5 % low and every loss in ``doc/sizing.rst`` counted, and ``reports/sizing.csv`` holds the predicted gain at every corner. ``tests/test_size_model.py`` (gain just past the row with gm 5 % low, the worst corner in both orders, the model against the study). The conversion bench reads the schematic at every corner in signoff (11.75 dB at slow_cold_low_res with its trim code 2, the least; 11.85 dB at fast_hot_high_res with the sizer's codes), and ``make predict`` holds the prediction against it. The extracted block waits for ``mixer:spec:gain``.
   * - R2 current and stack at 85 °C
     - At slow_hot and fast_hot_high_res the constant-gm bias raises the current about 14 %, so 2.7 mA becomes 2.9 to 3.08 mA, and the stack needs 1.09 to 1.13 V against 1.08 V.
     - high
     - Current and stack are checked at every 85 °C corner with the load at wcs and the trim code of that corner. The tt current comes down to about 2.6 mA and the bleed fraction rises to about 0.58.
     - ``make size``: current and stack margin at every corner of the specification with the load and the bias cell's trim code of that corner, in ``reports/sizing.csv``. The supply bench reads the schematic at every corner in signoff (2.743 mA at fast_hot_high_res with its trim code 12, the most; 2.636 mA with the sizer's code 11), and ``make predict`` holds the prediction against it. The stack margin is read on the block by the margins deck of ``study/closure`` (``doc/sizing.rst``) but is not in the prediction table (``dubsy:sizing``).
   * - R3 what the gm bench reads
     - At tt the doublet current divides between the on switch and the capacitance at the switch source, so the bench reads 0.83 to 0.90 of the doublet gm and a perfect part reads -10 to -17 %.
     - high
     - The gm target is the sizer's prediction of what the bench reads on the whole block, and the trim step runs the same bench deck.
     - ``make size``: ``gm_target_ms`` in ``design/sizes.yaml`` is the predicted reading of the bench at 2.09 GHz (case F2) with the division at the switch sources, and ``bench_gm_ms`` in ``reports/sizing.csv`` is the same prediction at every corner. The transconductance bench (``doc/benches.rst``) reads the block at every corner in signoff, and ``make trim`` runs the same deck on the whole block for every row (``doc/sizing.rst``, trim). At tt with code 8 the bench reads 0.83 % below the target. The extracted block waits for ``mixer:spec:gm*``.
   * - R4 IIP3 read through the IF pole
     - The 10 MHz fundamental and the 30 MHz product see different IF gain, so the plain formula reads 0.76 dB high at tt and 1.04 dB high at slow_hot.
     - medium
     - Each tone is referred to the input with the corner's own ifband response. An independent cubic-plus-pole check must land within 0.1 dB.
     - The twotone bench (``doc/benches.rst``) refers the tone and the product with its own .ac response at 10 and 30 MHz, and ``tests/test_twotone_check.py`` runs a cubic with one pole at 35 MHz through the same reader: 0.005 dB from the intercept corrected, 1.031 dB high uncorrected against 1.03 dB by hand. The fault ``iip3_log`` fails that check in signoff's faults check. The conversion bench prints the 30 MHz bin of one tone (``bin30_dbc``, -73 dBc at tt).
   * - R5 picker_best escapes a window test
     - In a row whose gm spread is under 4 %, the best-corner and the worst-corner codes both stay inside ±5 %.
     - high
     - The trim test compares each code with the minimax code of the exhaustive sweep, computed separately, on a synthetic table in both orders.
     - ``tests/test_trim.py``: each row's code against the minimax code of the committed sweep, computed by the test's own code, for the table and for the product's picker, and two synthetic codes whose best corner and worst corner disagree, in both numberings. The window check is the second assertion and fails at ss_typ and ss_wcs (``dubsy:miss:trim_residual``). The fault ``picker_best`` fails the test in signoff's faults check.
   * - R6 mirror_ratio cancelled by trim
     - A 10 % mirror error moves gm about 5.9 %, which four trim codes remove, so the gm row still passes.
     - high
     - The planted ratio of 1.5 (about +27 % gm) lies beyond the ladder's reach, and a row that no code fits is pinned and marked while the trim step exits zero.
     - The fault ``mirror_ratio`` (24 nbias units in place of 16) in signoff's faults check: its trim step pins every row at code 0 and exits zero, gm stays 9.6 to 42.7 % high, and spec:gm fails. ``tests/test_trim.py`` runs a synthetic sweep with every row past the ladder's reach through the step's judge.
   * - R7 sign-off time
     - Seventy extracted transients of about 65 s each take 38 minutes on two cores before DRC, extraction, .ac and .noise.
     - high
     - Offset and supply read a short DC mean with a 10 ps step. The first issue that extracts the whole block times one run and one whole ``signoff run`` on two cores.
     - ``.ci/run`` prints the time of every stage on each landing. The supply bench reads a mean over 20 LO periods after 25 ns at a 9.52 ps step, and each bench was timed at tt on the schematic (``doc/benches.rst``). On the schematic the short supply reading lies within 0.59 uA of a 2 ps, 100 ns window at four corners (``doc/benches.rst``). The same comparison on the extracted block, the offset bench and the whole-block timing wait for ``dubsy:block:dubsy_mixer``.
   * - R8 gm over temperature
     - A weak-inversion reference makes the tail current follow T/R while the doublet sits at gm/ID near 10.5, so gm spans about 10 % over temperature inside one trim row.
     - high
     - The reference device is a scaled replica of a doublet device at the same L and current density, and the sizer prints the residual at -45, 27 and 85 °C.
     - ``make size`` prints the replica gm residual over -45, 27 and 85 °C and the three supplies for every trim row (``doc/sizing.rst``, the bias cell), and ``tests/test_bias.py`` holds the loop against an ngspice run. The drawn cell waits for ``dubsy:cell:bias``.
   * - R9 trim switch width
     - At 0.1 mA the reference resistor is 0.5 to 0.67 kohm, so a switch below a tenth of the LSB needs 1.9 to 10.5 mm of width.
     - high
     - The bias branch runs at about 25 uA with a reference near 2 kohm, the switch on-resistance is modelled at every corner, and only its change within one row is budgeted at half an LSB.
     - ``make size`` sizes the branch at 43 uA (tt) and prints the switch on-resistance change of every trim row in LSB against the half-LSB budget. The drawn cell waits for ``dubsy:cell:bias``.

The review also found the IF corner budget closing only if the pole is centred near 43 MHz at tt with the switch and wiring capacitance counted. ``make size`` computes the IF corner at every corner of the specification from a network that holds the switch drains, the 30 fF of wiring on each IF node and the capacitors to ground, sets the differential capacitor first for 43 MHz at tt and then for equal margin at both ends of the window, and writes the predicted corner to ``reports/sizing.csv``. ``tests/test_size_model.py`` holds that model against the study's ngspice reading of point ``f8_chosen`` within 2 %. The ifband bench reads the schematic at every corner in signoff: 34.19 to 55.32 MHz with the trim codes (34.39 to 55.32 MHz with the sizer's), inside the window but short of the 2 % margin that the target sheet asks at both ends (``dubsy:miss:if_corner_margin``).

Second reading of the plan
--------------------------

A second reading of the plan and the specification, with nothing simulated, raised five more cases. All five held for the plan, in the form given below. None of the parts they concern is built yet, so each is carried in the reason of the pending row of its part, and the short runs made for them are described after the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 start-up
     - Every bench starts the beta-multiplier from a DC operating point, which can return the 25 uA solution even when the start-up device never conducts. A part whose supply ramps from 0 V would then stay dead.
     - high
     - A transient that ramps vdd from 0 V with every node discharged, at every sign-off corner, must reach the normal bias current and show the start-up current stopping. The runs below show that reaching the current is not enough, so the bench must also see the start-up device conduct during the ramp.
     - Not built yet: ``dubsy:cell:bias``. Runs so far in ``study/bias_mismatch``.
   * - S2 bias mismatch
     - With 25 uA in 2 kohm there is only about 50 mV between the two gate voltages, so a 1 mV threshold offset moves the current about 4 % and gm about 2 %. Trim codes are set per process corner and do not remove it.
     - high
     - The gm and current benches also run on fixed-seed mismatch samples, and the bias is sized for them with a larger gate-voltage difference and more device area.
     - Run on the schematic: ``signoff sim signoff/mixer.toml transconductance --corner tt --schematic --samples 40`` with code 8 reads a gm error of -0.96 % mean and 6.36 % sigma (-13.24 to +9.69 %), so 3 sigma is 19.1 % against the ±5 % row. ``study/gm_mismatch`` finds the same 40 readings sample by sample and puts most of it on the reference pair (``doc/sizing.rst``, mismatch of the transconductance). The case holds, and the bias as sized does not answer it: ``dubsy:miss:gm_mismatch``. The supply bench on the same 40 samples reads 2.150 to 2.811 mA, 0.177 mA sigma, every sample under the 3 mA row. The cell is not drawn (``dubsy:cell:bias``).
   * - S3 gain budget
     - Ideal gain less 2 to 3 dB of losses gives 9.5 to 11 dB at tt, and the earlier probe reached 11.5 dB only with ideal 1.1 kohm loads and locm at 1.1 V, which a bias cell cannot make from 1.08 V.
     - high
     - Find one schematic point with real loads, bleed and locm below vdd that meets gain, IIP3 and current at all six corners, and rebuild the budget from it.
     - The study in ``doc/gain_budget.rst`` found no stacked core that meets IIP3 (the best reached -4.7 to -6.4 dBm IF-corrected, with 9.6 dB at the worst corner). The folded core ``f8_chosen`` meets all three rows at all six corners on the schematic, with 10.76 dB, -3.99 dBm IF-corrected and 2.60 mA at the worst corners. The case held for the plain Gilbert core and led to the topology change reviewed below. ``make size`` rebuilds the budget from that point (``doc/sizing.rst``), and the table of its predictions against ngspice waits for ``dubsy:sizing``.
   * - S4 one gm target
     - A target taken per corner lets two parts 8 % apart both read 0 % error, so the gm row would test the sizer and not the constancy of gm after trim.
     - medium
     - The target is one number, the prediction at tt, 27 °C and 1.2 V, stored in ``design/sizes.yaml`` and read by the trim step and the bench at every corner.
     - ``gm_target_ms`` in ``design/sizes.yaml``, written by ``make size`` at tt, 27 °C and 1.2 V.
   * - S5 trim after extraction
     - The trim codes come from schematic netlists, and sign-off reads extracted gm at six corners only, so a row that drifts 2 % with wiring resistance can leave a corner outside ±5 % unseen.
     - medium
     - After extraction the trim sweep runs again on the extracted netlist over all nine rows, supplies and temperatures, and the ±5 % test applies there.
     - The sweep and its ±5 % test run on the schematic (``make trim``, ``tests/test_trim.py``). The sweep on the extracted netlist is not built: ``dubsy:trim_table``.

Runs on the bias cases
~~~~~~~~~~~~~~~~~~~~~~

The decks in ``study/bias_mismatch`` hold a bare beta-multiplier with the sizes of case S2: a 1.25 um wide device and a 0.8 um narrow one at L = 0.13 um, an ideal 2 kohm reference resistor and a 4 um by 0.5 um PMOS mirror. Each deck runs with ``ngspice -b`` beside the kit's ``.spiceinit`` and ``PDK=ihp-sg13g2``.

``beta_multiplier.sp`` runs an .op at tt. The loop settles at 21.2 uA with 42 mV across the resistor, and the wide device has a gm of 226 uS (gm/ID of 10.7). A 1 mV offset in the gate of the wide device lowers the current by 1.96 % and its gm by 1.35 %, so about 3.7 mV of offset uses up the ±5 % gm window. That is below the sigma of about 7 mV that a 3 mV um matching coefficient gives for this area, so case S2 holds, although with about half the current sensitivity that the case estimated.

``startup_ramp_typical.sp`` and ``startup_ramp_slow_cold.sp`` leave out any start-up device. An .op from a discharged state returns zero current at tt and at ss, -45 °C, 1.08 V. Supply ramps from 0 V of 1 us, 100 us and 10 ms all reach the normal current anyway (21.2 uA at tt, 13.5 uA at ss, -45 °C), because subthreshold leakage in the models kicks the loop. A ramp bench that checks only the final current would therefore pass a cell whose start-up device never conducts, and case S1 holds in a stronger form than it was written.

Review of the folded core
-------------------------

The folded core of the gain budget study (``doc/gain_budget.rst``, point ``f8_chosen``) changes the plan's topology, so its description had one more review pass that saw only the requirements and that description, in the form it had at point ``f6_centred``. That pass ran no simulations. Eight cases came back. Each was then run on the study's deck where a run could decide it, with the figures below taken from ``study/gain_budget/results.csv`` and ``results_pin.csv``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1 supply current
     - Two tails of 1.12 mA and two quad sinks of 0.22 mA add up to 2.68 mA, more than the 2.40 mA that the description gave for the whole core at tt, so either the current was not measured whole or fast_hot_high_res draws about 3.06 mA.
     - high
     - The description was wrong, not the measurement. 1.12 mA is the tail's mirror ratio. The tail sits at 0.17 V against the reference diode's VGS, so it carries 0.88 mA at tt and 0.96 mA at fast_hot_high_res. The operating-point currents add up to the measured supply current, which holds every branch fed from vdd. The sizer must model the mirror at the tail's own VDS.
     - ``tail_op_ma`` and ``idd_op_ma`` of ``f8_chosen`` at every corner.
   * - F2 gm row on a 2.09 GHz bench
     - Gain times IF corner, which follows gm times the division at the fold, spreads -28 % to +23 % over the six corners, while the trim holds only the replica doublet, so the gm row cannot hold ±5 %.
     - medium
     - The estimate took cap_cmim as fixed, but every corner of the specification moves cornerCAP with cornerRES. The current through the coupling capacitors at 2.09 GHz (LO frozen) reads 4.82 to 5.10 mS over the six corners and the three crossings, ±2.8 % about its mean, against 5.73 to 6.06 mS from the doublet drains. That spread is still half the gm window, so the transconductance bench must read the current through the coupling capacitors, and the trim step must run that bench on the whole block rather than trim the replica.
     - ``gm_fold_ms`` and ``gm_rf_ms`` of ``f8_chosen``. The bench that was built reads the differential current into the IF ports (``benches/transconductance.sp``), the quantity that ``gm_target_ms`` predicts, and not the current through the coupling capacitors, which read 4.82 to 5.10 mS on ``f8_chosen`` against 3.69 to 3.95 mS at the IF ports of the sized block. It runs at 2.09 GHz on the whole block, and ``make trim`` runs it for every row. On the schematic with the trim codes it reads -3.46 to +3.24 % at the six corners. The extracted block waits for ``mixer:spec:gm*``.
   * - F3 resistor crossings
     - The gain at fast_hot_high_res has 0.13 dB of margin, so fast and hot at 1.08 V with the low rppd corner loses about 1 dB more than any corner run.
     - high
     - The six corners do carry cornerRES and cornerCAP (the load reads 1367 to 1693 ohm over them). The crossings fast_hot_low_res and slow_hot_low_res (1.08 V, 85 °C, rppd and cap_cmim at bcs) read 9.86 and 9.94 dB on ``f8_chosen``, which is below the row there. They are not corners of the specification, so they do not gate sign-off, but the plan's crossing study will meet them. No fix yet. The case is a listed miss.
     - Crossing runs of ``f8_chosen``. ``dubsy:miss:gain_crossing_low_res``.
   * - F4 IF corner window
     - Temperature, rppd and cap_cmim together use nearly the whole window, so extracted capacitance on ifp and ifn pushes fast_hot_high_res below 33.75 MHz.
     - high
     - The IF capacitor of ``f8_chosen`` is set for equal margin at both ends, 34.4 to 55.0 MHz against 33.75 to 56.25 MHz. 30 fF more on each IF node moved the low end of ``f6_centred`` by 1.1 % (34.16 to 33.79 MHz), which is about half the margin. Wiring on ifp and ifn is budgeted at 30 fF a node, and the IF capacitor is set again from the extracted block.
     - ``f6_if30``. Not built yet: ``mixer:spec:if_corner`` after extraction.
   * - F5 noise bench
     - The quasi-static noise figure is a frozen-LO .noise read at the IF frequency. Through the coupling capacitors the RF path is a band-pass there, so noise behind the fold is referred to the input about 3 times too high, and the PMOS loads and sinks add noise that the plain core does not have.
     - high for the stretch row, which gates nothing
     - The noise model must take the input path at RF and the output behind the switches, and it is built with the noise bench. No run yet.
     - Not built yet: ``dubsy:noise_model``.
   * - F6 quad slew at the fold
     - The switch-source node is pulled down only by its 0.22 mA sink, so it falls at about 1.1 V/ns against an LO edge of 4 V/ns, and extracted capacitance there costs more gain than the 0.13 dB margin of ``f6_centred``.
     - medium
     - Confirmed on ``f6_centred``: 30 fF on each switch-source node cost 0.57 dB at fast_hot_high_res (10.13 to 9.57 dB). Small caps from ifp and ifn to ground remove the LO ripple that the differential IF capacitor leaves on the switch drains, and bought 0.7 and 0.9 dB at slow_hot and fast_hot_high_res (``f7_if_cm``). ``f8_chosen`` with 30 fF on each switch-source node reads 10.41 dB at its worst corner. Wiring on sp and sn is budgeted at 30 fF a node.
     - ``f6_sp30``, ``f6_sp60``, ``f8_sp30``.
   * - F7 swing at the bench level
     - At -24 dBm a tone the signal current a side reaches about 0.18 mA against a quad current of 0.19 mA at slow_cold_low_res, and the tails swing ±27 mV against a 13 mV margin, so the two-power check may not sit on a slope of 3.
     - medium
     - The IF-corrected IIP3 of ``f8_chosen`` reads -4.02, -3.99, -3.94 and -3.87 dBm at -36, -30, -24 and -18 dBm a tone at slow_cold_low_res, and -2.72, -2.68, -2.70 and -2.90 dBm at fast_cold, so the product keeps a slope of 3 within 0.07 over the bench levels and the case does not hold for the reading. The tail swing is inside those runs. The tail margin is taken up again with mismatch in F8.
     - Power runs of ``f8_chosen`` at slow_cold_low_res and fast_cold in ``results_pin.csv``.
   * - F8 level stand-ins and mismatch
     - locm comes from a one-finger switch replica, whose threshold sigma of about 7 mV is half the 13 mV sink margin, and the 40-run offset Monte Carlo reads only the output offset, which an AC-coupled core keeps small whatever the sinks do.
     - medium
     - The replicas of the bias cell are sized for matching, and the mismatch bench also reads the least VDS less vdss of every tail and sink.
     - Not built yet: ``dubsy:cell:bias`` and ``mixer:spec:offset*``.

Review of the bleed sources and the lower LO common mode
--------------------------------------------------------

The topology change of the closure work (``doc/gain_budget.rst``, closure of the hot, low-supply corners) was reviewed by a reader whose brief held only the requirements of the specification, a description of the change with the runs on ideal bleed sources (l3, l4 and l6), and the house style, and who reported reading nothing else. The description gave the bleed as whole gate-line units, a main device under a cascode, 16 a side at 0.11 mA. The reader simulated nothing. The findings below are in the reader's order, with what the block as now sized does about each and the run or row that covers it. Where a row names no other point or script, its runs are point s2_sized of ``study/closure`` (the block of ``design/sizes.yaml``, 8 single-device units a side, 0.055 mA) at all six corners. The wiring points w1 to w5 ran at four corners, and the probes x1 to x4 ran on the first sized block at tt, slow_cold_low_res and fast_hot_high_res.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1 ideal sources
     - The runs behind the change used ideal bleed sources, which have no drain capacitance, noise, mismatch or compliance limit.
     - must cover
     - Confirmed. The first block sized with real units lost 5 to 7 dB of IIP3 (-6.97 to -9.12 dBm) that ideal sources did not show (T3). The bleed is now single devices with their headroom in the sizer's stack margin, and the block was run with its real units.
     - The four benches and the margins deck on s2_sized at six corners, and the probes x1 to x3. After extraction: ``mixer:spec:*`` rows of the extracted block.
   * - T2 IF corner at the window's edge
     - l6 reached 56.19 MHz against 56.25 MHz, and the bleed drain capacitance does not track rppd or cap_cmim.
     - must cover
     - The sizer counts the bleed's drain capacitance and output conductance in its IF network. s2_sized reads 34.39 to 55.32 MHz with the sizer's codes, inside the row but 1.65 and 1.90 % inside its ends against the 2 % asked, and 34.19 to 55.32 MHz with the trim step's codes, 1.30 % inside the bottom (``doc/gain_budget.rst``). The bleed moves the IF corner by 1.1 to 1.2 % and spreads it by 0.1 % (``study/closure/if_spread.py``).
     - ifband on s2_sized, the wiring points w1 to w5 (``doc/sizing.rst``), ``dubsy:miss:if_corner_margin``. The crossings that the reader named (rppd low, ff, 1.32 V and rppd high, ss, 1.08 V at both temperatures) are not run: ``dubsy:crossings``. Extracted: ``mixer:spec:if_corner``.
   * - T3 bleed compliance
     - The bleed's VSD is only the load drop, so the upward IF swing can push it out of saturation, which is a third-order source that ideal sources cannot show.
     - must cover
     - Confirmed, and it was the largest effect found: at a 0.27 V drop the cascoded unit sat -7 to +1 mV above vdss and IIP3 fell to -7 to -9 dBm, and a main device alone did no better at that drop (x3). The sizer now keeps VSD less vdss less the two-tone swing of one IF node at least 25 mV at every corner, and the search moved to a smaller bleed with a larger drop.
     - Margins deck on s2_sized: the bleed's least VSD less vdss over 20 LO periods is 100 mV (slow_cold_low_res) to 172 mV, and IIP3 -0.55 to -2.95 dBm at six corners, with the sizer's codes; with the trim step's codes 96 to 181 mV and -0.58 to -2.98 dBm (``study/closure/results_trim_codes.csv``). The check at a second tone level (slope 3) is not run on s2_sized.
   * - T4 bleed mismatch and offset
     - Bleed mismatch goes into the output offset as a current times the load.
     - must cover
     - The block has half the bleed current on half the gate area that the reader assumed, so by the usual area law its bleed offset is about 0.7 of the reader's estimate of 10 to 12 mV (3 sigma). It was not simulated.
     - Not built yet: ``mixer:spec:offset*`` (the mismatch bench must put mismatch on the bleed units).
   * - T5 sink margin with LO ripple
     - The lower locm leaves the sinks little VDS, and the switch-source node carries LO ripple, so the sinks may dip into triode on each LO cycle.
     - must cover
     - The margins deck reads the sink's least VDS less vdss over the LO period, ripple included: 45 mV at slow_hot and fast_hot_high_res, 57 to 89 mV elsewhere. The current fall from l4 to l6 (50 uA) is the sinks' lower VDS through their output conductance at L = 0.3 um, not triode, since their least margin stayed 69 mV or more in l6.
     - Margins deck on s2_sized and l6. The cold crossings at 1.08 V are not run (``dubsy:crossings``). Mismatch on the sinks: ``mixer:spec:offset*``.
   * - T6 bleed against the sinks' share
     - The bleed and the sinks come from devices of different L, so their ratio drifts over corners and codes, and a bleed near the sinks' share would starve the loads.
     - must cover
     - The ratio of bleed to sink current of one IF node, from the sizer's model with the bias cell at every code, is 0.203 to 0.239 over six corners and all 16 codes, far from the 0.7 that the reader gave as a bound.
     - ``study/closure/bleed_ratio.py`` (``bleed_ratio.txt``). Not held against ngspice at every code.
   * - T7 start-up with more load on the gate line
     - The bleed units add gate capacitance to the bias cell's gate line, which slows start-up.
     - must cover
     - The 16 main devices (80 um²) add about 11 % to the gate area on the gate line (50 units of 15 um²). The ramp bench runs the bias cell alone, so it does not see them yet.
     - Not run: ``dubsy:cell:bias`` (start-up from a supply ramp with the loads on the gate line).
   * - T8 the model with the bleed
     - The sizer must count the bleed's output resistance in the load and its drain capacitance on each IF node to ground, not across the IF capacitor.
     - must cover
     - The core model puts both on each IF node to ground (``dubsy/size/core.py``, ``bleed_elements``).
     - ``make predict`` (``reports/prediction.csv``) and ``study/closure/if_spread.py``: IF corner within 0.4 % of the bench at every corner.
   * - T9 bleed noise
     - The bleed's drain noise enters the IF nodes directly and may cost several dB of noise figure.
     - should cover
     - With 0.055 mA instead of 0.11 mA the bleed's gm is about half the reader's estimate. Not simulated.
     - Not built yet: ``dubsy:noise_model``.
   * - T10 supply rejection
     - Above the frequency where pbias stops following vdd, supply ripple reaches the IF nodes through the bleed.
     - should cover
     - No requirement row holds it. Not run.
     - Not run.
   * - T11 LO ripple on pbias
     - Ripple on the IF nodes couples through the bleed devices' gate-drain capacitance into pbias, which also sets the tails and sinks.
     - should cover
     - Part of it seen: on the first sized block, buffering the bleed gates from pbias gave 1.5 to 1.6 dB of IIP3 back with the cascoded units (x1) and 0.6 dB with main devices alone (x4). The block's units are main devices alone, with a quarter of the cascodes' gate-drain width. No decoupling capacitor is placed yet.
     - x1 in ``study/closure/attempt_cascoded_bleed.txt``. Not run on s2_sized.
   * - T12 layout
     - The bleed units bring PMOS wells next to the quad and need matching, ties and the ring and shield check.
     - should cover
     - The loads cell is drawn, with its bleed units in an n-well and an n+ ring. ``make checks`` measures LU.b and the space beside wide metal on it and runs the kit's KLayout LVS. The ring check does not run on it, because it holds no NMOS gate and the check asks for one.
     - ``reports/layout_checks.txt`` (``make checks``), ``tests/test_loads_layout.py``. The whole block is not drawn yet: ``dubsy:layout_check``, ``dubsy:klayout_lvs``.
   * - T13 locm level
     - At a 0.04 V level locm rests almost wholly on the replica's VGS and moves with temperature and trim.
     - note
     - locm reads 0.517 to 0.661 V over the six corners in the margins deck with the sizer's codes, and 0.523 to 0.658 V with the trim step's codes.
     - Margins deck on s2_sized (``locm_v`` in ``study/closure/results.csv``).
   * - T14 IF common mode
     - The IF common mode now depends on a current difference and moves more over the corners.
     - note
     - The IF node reads 0.647 to 0.988 V over the six corners (mean over the LO period) with the sizer's codes, and 0.634 to 0.988 V with the trim step's codes.
     - Margins deck on s2_sized (``if_mean_v``).
   * - T15 planted faults
     - The faults must still fail with the bleed present.
     - note
     - ``load_halved`` still halves the loads and must fail the gain row. The mirror and picker faults were written with the trim step.
     - signoff's faults check (``load_halved``, ``iip3_log``, ``picker_best``, ``mirror_ratio``).

Review of the layout steps and the bench repairs
------------------------------------------------

Before the doublet, loads and bias were laid out, one more reviewer read the requirements, the plan and the next four work items (bench repairs, doublet and loads layout, bias layout, the two own rule scripts), with nothing simulated but one short NumPy calculation, and reported five findings, L1 to L5. The rows below came with the items that answer them: L4 with the bench repairs, L2 and L3 with the doublet and loads layouts, L5 with the bias layout, and L1 with the two own rule scripts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1 the kit's LU.b is weaker than the rule we measure
     - The kit's deck flags only an N+ shape with no part inside a tie's grown zone, grown in steps. A 0.5 um x 25 um N+ strip tied at one end, whose far end lies 20.005 um from the tie, fails the specification's rule (every part) but passes the kit's. A test that asked the kit's deck to agree with our script would fail on a correct script, and running the deck ourselves would repeat signoff's drc.
     - high
     - ``python -m dubsy.checks.latchup`` measures the farthest point of every N+ area and is held against distances worked out by hand, one along an axis and one on a diagonal. The kit's deck is not run by the project. ``make checks`` runs the script on every drawn cell and fails on a violation, which is to be mended in the layout. ``doc/layout.rst`` says that our script is the stricter one.
     - ``tests/test_latchup.py``: ``test_strip_end_at_the_limit_passes`` and ``test_strip_end_one_grid_step_past_the_limit_fails`` (20.000 and 20.005 um along x), ``test_diagonal_corner_at_the_limit_passes`` and ``test_diagonal_corner_one_grid_step_past_fails`` (hypot(12, 16) and hypot(12.005, 16)), ``test_review_strip_cut_by_its_tie`` (the 0.5 um x 25 um strip of the failing case, 20.005 um), ``test_every_part_counts_not_only_whether_some_part_is_near``. ``tests/test_own_rules_faults.py`` with ``tests/faults/doublet_tap_strips.patch`` (a drawn doublet without its tap strips fails at 28.255 um). The figures of the four drawn cells in ``reports/layout_checks.txt``.
   * - L2 the fold nodes in the extracted doublet
     - ``dubsy.wiring`` reported port nets only and merged the pieces of port nets only, so drain_p and drain_n, internal to dubsy_doublet, got no figure, and under "rc" they come out split.
     - medium
     - ``python -m dubsy.wiring NETLIST --nets drain_p,drain_n`` names internal nets, merges their extracted pieces and gives their capacitance to ground and to other nets. A name with no piece in the netlist fails.
     - ``tests/test_wiring.py``: a net in three pieces merged (to ground, to a port and to another internal net, in the report and the matrix), the pieces left apart without the option, and two names that are not in the netlist. The doublet's figures: ``doc/layout.rst``, what extraction costs.
   * - L3 resistance extraction of a cell with no MOS
     - dubsy_loads holds two rppd and three cap_cmim, and Magic's resistance extraction can fail on a cell with no MOS, so parasitics = "rc" could fail pex for a reason that is not the layout's.
     - medium
     - ``signoff/mixer.toml`` gives dubsy_loads parasitics = "c" and dubsy_doublet "rc". The loads cell also holds the 16 bleed PMOS, so it is not a cell without MOS, but it keeps "c": wire resistance beside the kilohm loads at 45 MHz is negligible.
     - signoff's pex on dubsy_loads (90.56 fF and no resistors of wiring, in the run of ``signoff run signoff/mixer.toml --only drc,lvs,pex`` on the loads layout) and on dubsy_doublet with "rc".
   * - L5 the bias layout after the doublet and loads
     - The bias item reuses the substitution of an extracted cell into the schematic block, and narrows the KLayout LVS row as if the doublet and loads were drawn. Taken first, it has no target to call and would drop rows of cells still undrawn.
     - low
     - The bias layout followed the doublet and loads layouts. It runs its extracted benches through ``python -m dubsy.substitute`` (``make substitute``) and the ramp through ``python -m dubsy.benches.ramp --netlist``, and ``dubsy:klayout_lvs`` names only what is still not drawn.
     - The order of the commits on main: the doublet and loads layouts and ``make substitute`` come before the bias layout. ``signoff/pending``: ``dubsy:klayout_lvs``.
   * - L4 a square-wave LO in the known block
     - A known block that multiplies by the sign of the LO mixes the tone's third harmonic (6.27 GHz) with the third LO harmonic (6.3 GHz) into the 30 MHz bin at 1/9 of the IM3 product and opposite in sign, so P3 reads 1.0 dB low and IIP3 0.5 dB high on a correct deck, past the 0.3 dB asked. Swapping the LO legs or the IF sense only flips the IF's sign, which no magnitude figure sees.
     - medium
     - ``tests/cases/known_mixer.spice`` puts the cubic on the differential RF voltage and multiplies it by the value of the differential LO voltage, a pure sine in every shipped deck, so nothing but the IM3 product lands at 30 MHz. The sign swaps, and the changes that leave a figure as it is (the LO amplitude and a one-leg IF in the two-tone deck, a one-leg IF in the IF band deck), are named in the test's text. The sign is read by the transconductance bench, whose known-pair case runs with the LO legs swapped, and waits for the offset bench (``mixer:spec:offset*``).
     - ``tests/test_known_mixer.py``: the shipped decks on the known block read an intercept of +0.005 dBm against -0.013 dBm by hand (``test_shipped_deck_against_hand_calculation[iip3_dbm]``), and ``tests/test_transconductance.py::test_known_pair_with_lo_swapped_reads_negative``.
