Benches
=======

Five benches of the specification run on ``dubsy_mixer`` inside ``signoff run``: conversion, twotone, ifband, supply and transconductance. Each is a plain ngspice deck in ``benches/`` that instantiates the block by name and is fed from ``{vdd}``. signoff calls ``python -m dubsy.benches NAME`` once for each corner (the ``command`` form of ``[[bench]]`` in ``signoff/mixer.toml``). The command puts the corner's model header and the cells that signoff hands it (``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``) after the deck's title line, adds the trim bits and the levels of the target sheet as ``.param`` lines, runs ngspice with one thread in ``$SIGNOFF_DIR`` beside the kit's ``.spiceinit``, reads the files that the deck wrote and prints each figure as ``name = value``. Until the block is laid out, signoff holds the schematic to each row as the item ``ROW/schematic``. The same deck will run on the extracted netlist once it exists, because every figure is read at the block's ports.

============ ======================================= =============================== =====================
bench        analysis                                figures                         row
============ ======================================= =============================== =====================
conversion   .tran, one tone at 2.09 GHz             gain_db, bin30_dbc              gain
twotone      .ac with the LO frozen, then .tran with iip3_dbm, iip3_raw_dbm,         iip3
             tones at 2.08 and 2.09 GHz              p1_dbv, p2_dbv, p3_dbv,
                                                     g10_db, g20_db, g30_db
ifband       .ac with the LO frozen, each polarity   f3db_mhz (twice), f3db_lop_mhz, if_corner
                                                     f3db_lon_mhz
supply       .tran, LO running, no RF                idd_ma                          current
transconduc- .ac at 2.09 GHz with the LO frozen and  gm_ms, gm_error_pct,            gm
tance        the IF nodes held                       gm_phase_deg
============ ======================================= =============================== =====================

Every bench also prints ``trim_code``, the code it ran with.

Set-up
------

The RF source is 25 ohm in each leg around rfcm, and the LO is a 2.1 GHz sine of 0.3 V in each leg around locm. rfcm and locm are followed by ideal voltage-controlled sources, as an LO buffer or a balun centre tap would follow them in the receiver, so the block's reference outputs carry no load. The frequencies, the LO amplitude and the source resistance come from ``targets/mixer.yaml``. A tone of -30 dBm is 20 mV of differential EMF (P = Vs^2 / (8 x 50 ohm)), which the deck splits into 10 mV in each leg.

ifp and ifn carry no load in the conversion, twotone, ifband and supply benches, and the IF corner row is met for that load. The transconductance bench holds the IF nodes through 10 nF, because it reads the current into the ports. An ordinary load on the IF ports counts against the IF capacitor. 30 fF on each IF node lowers the corner by 1.5 % at fast_hot_high_res (Sizing, room for extraction), more than the 1.30 % by which that corner clears the window's bottom (Gain budget study, with the trim step's codes), so the input of the stage that follows, a pad or a probe would pull it under the row.

The trim code of a corner is looked up by its process and resistor corner (``SIGNOFF_PROCESS``, ``SIGNOFF_RES``) in ``design/trim_table.csv``, which ``make trim`` writes from the transconductance bench on the whole block (``doc/sizing.rst``, trim). A corner with no row is an error and never code 8, and so are a garbled code, a code outside 0 to 15 and two codes for one row. The sizer's own code stays in ``reports/sizing.csv`` as its prediction.

The conversion and twotone transients run at a 5 ps step to 160 ns and are read on the 100 ns window that starts at 60 ns. The window holds 210 LO periods and one, two and three periods of the 10, 20 and 30 MHz IF tones, so every tone falls exactly on a bin. The supply transient is read over 20 LO periods after 25 ns, sampled 1,000 times (9.52 ps a step). ifband drives a differential current into the IF port and reads the -3 dB frequency of the differential IF voltage relative to its value at 1 MHz, once with lop high and once with lon high. Both corners are printed under ``f3db_mhz``, and signoff judges each.

Readings
--------

``dubsy.waveform`` reads a record that ngspice's ``linearize`` wrote. Its span is the window, and the closing sample is left out, so a record of N + 1 points holds one period of the window in N points. The amplitude of a tone is the magnitude of the coherent DFT bin at its frequency, 2 mean(v exp(-j 2 pi f t)). A step that is not uniform, or a window that does not hold a whole number of periods of the frequency read (within 1e-4 of a period), stops the reading.

The intercept follows the measurement conventions of the specification. With P1 and P3 the levels of the 10 MHz tone and the 30 MHz product in dB, taken as 10 log of the squared amplitude, and G10 and G30 the IF response at the same frequencies from the bench's own .ac run,

    IIP3 = Pin + (P1 - P3 - G10 + G30) / 2.

``iip3_raw_dbm`` leaves out the G terms and is printed beside it. The reader stops when the two tones reach the IF more than 3 dB apart or when the product lies below -120 dBc, so a run that lost a tone can not report an intercept. ``bin30_dbc`` of the conversion bench is what lands in the 30 MHz bin with one tone alone, the third harmonic of the tone mixed by the third LO harmonic, against the fundamental. It read -73 dBc at tt, so it sits about 15 dB under the product of the two-tone run at -30 dBm.

Settling
--------

The window first started at 30 ns, six time constants of a 35 MHz pole. The independent check below read 0.21 dB low with it, because the start-up of the IF node still reached the 30 MHz bin. The twotone deck of the block was run at three window starts (one ngspice run each, outside signoff):

================= ============ ============ ============
corner            30 ns (dBm)  60 ns (dBm)  100 ns (dBm)
================= ============ ============ ============
tt                -1.899       -1.833       -1.831
slow_hot          -5.941       -5.964       -5.964
fast_hot_high_res -5.462       -5.511       -5.511
================= ============ ============ ============

From 60 ns on the reading moves by 0.002 dB at most, so both transient benches start their window at 60 ns.

The transconductance bench
--------------------------

``benches/transconductance.sp`` freezes the LO with lop 0.3 V above locm and lon 0.3 V below it, so one switch of each pair is fully on, and holds each IF node with a 10 nF capacitor through a zero-volt source, which reads the current into that port. The RF drive is 1 V of differential EMF, 0.5 V a leg in antiphase, from 25 ohm a leg around rfcm, and the single .ac point at 2.09 GHz reads

    gm = (i(Vhold_n) - i(Vhold_p)) / (v(rfp) - v(rfn)),

the differential current into ifp and ifn per volt at the block's RF ports, so the same deck serves the extracted netlist. At 1 MHz the coupling capacitors would block the doublet current (review case F2). The reading counts the division at the switch sources (review R3), and it is what the sizer's ``gm_target_ms`` predicts. The current through the coupling capacitors is not the figure: on point ``f8_chosen`` it read 4.82 to 5.10 mS over the corners, against 3.69 to 3.95 mS at the IF ports of the sized block (``doc/design_review.rst``, F2). ``gm_error_pct`` is the error against ``gm_target_ms`` of ``design/sizes.yaml``, one target for every corner (second review, case S4). A reading is taken as positive when it lies within 60° of the input's phase and as negative (a swapped LO or IF) within 60° of its opposite; between the two the bench stops, because such a reading is neither a gain nor an inversion. The block reads about -31° at 2.09 GHz.

The bench's one point is held against a hand calculation in ``tests/test_transconductance.py``. ``tests/cases/known_pair.spice`` puts an ideal transconductor of 3.823 mS on the block's ports with 1 pF across rfp and rfn. The 2 x 25 ohm source and the 1 pF make a pole at 3.183 GHz, so at 2.09 GHz the port voltage is 0.8359 of the EMF. The bench reads 3.823000 mS at a phase of 4e-5°, where a reading against the EMF would be 16.4 % low, and with the LO legs swapped it reads the negative figure. Twice the current reads twice gm, and a missing, garbled or off-frequency point file, a reading that is not a number, no current and a phase past the limit each stop the reading.

The independent check
---------------------

``tests/test_twotone_check.py`` runs a second simulation through the same reader. Its deck, ``tests/cases/twotone_cubic.sp``, keeps the sources and the control block of ``benches/twotone.sp`` (a test holds the control blocks equal) and replaces the block with behavioural sources: a cubic y = a1 v + a3 v^3 whose intercept lies at 0.632 V of EMF (0 dBm), an ideal mixer, and an IF node with one pole at 35 MHz. Behavioural sources appear in that test deck only. By hand, the pole lowers the 30 MHz product 2.05 dB more than the 10 MHz tone, so the uncorrected reading must land 1.03 dB above the intercept. The test asks for the corrected reading within 0.1 dB of 0 dBm and the uncorrected one within 0.1 dB of +1.03 dBm. The run read +0.005 dBm and +1.031 dBm.

The planted fault ``iip3_log`` turns the 10 log of the tone levels into 20 log, which doubles P1 - P3. The check then reads about +30 dBm and fails, and signoff's faults check holds that. ``tests/test_benches.py`` holds the reader against a synthetic two-tone record of a known cubic (-0.013 dBm by hand) and the IF correction with G10 above and below G30.

The shipped decks on a known block
----------------------------------

The check above carries its own copy of the source network, so it does not test the sources, LO, port names or IF reading of the shipped decks. ``tests/test_known_mixer.py`` runs the conversion, twotone, ifband and supply benches exactly as signoff calls them, ``python -m dubsy.benches NAME`` with ``SIGNOFF_NETLIST`` pointing at ``tests/cases/known_mixer.spice``. That case is a subcircuit named ``dubsy_mixer`` with the block's ports, built from behavioural sources and linear parts: a cubic y = v + a3 v^3 on the differential RF voltage with its intercept at 0 dBm, a multiplication by the value of the differential LO voltage (10 mA/V²), a load of 1200 ohm and 3.789 pF a leg (one pole at 35.0037 MHz) and a stated 2.090 mA from vdd. It is a test input and never a signed-off cell. The hand calculation is written out in the test; the readings of its run at tt, typ with the kit's ``.spiceinit``:

=========== ============ ============ ==========
figure      by hand      shipped deck tolerance
=========== ============ ============ ==========
gain_db     10.777       10.739       0.2 dB
iip3_dbm    -0.013       +0.005       0.3 dB
f3db_mhz    34.949       34.938       1 %
idd_ma      2.090        2.090        1 %
=========== ============ ============ ==========

The conversion reading lies 0.038 dB low. The same deck with a 1 ps step in place of 5 ps, run once by hand outside the test, read the 10 MHz tone 0.017 % below the hand value, so the shortfall is the 5 ps step of the transient, and it errs towards less gain. The test then changes a copy of the package and its decks and shows that each change moves the figure that it names out of its tolerance: the source EMF doubled in the conversion deck (gain reads 16.73 dB) and in the twotone deck (IIP3 -6.05 dBm), the LO amplitude halved (gain 4.72 dB), the IF read from ifp alone (gain 4.72 dB), the supply current read from the trim bit source (0.0012 mA) and read with the other sign (-2.090 mA).

No figure of these four benches can see the two LO legs swapped or the IF read the other way round, because each only flips the IF's sign. Nor does the intercept see the LO amplitude or a one-leg IF, since the tone and the product move together, nor the IF corner a one-leg IF, since it is read against its 1 MHz value. The test's text names these. The transconductance bench reads the sign (its known pair with the LO legs swapped reads a negative gm), and the offset bench will, when it is built.

Each IF response file must name the vector that its deck writes (``frequency gif``), so a file of another vector with two columns stops the reading (``tests/test_response.py``, ``tests/test_benches.py``).

A draw of one-token mutants of the readers left six alive that changed what they read. Each now has a case that fails on it: a conversion record with no tone at the IF must stop with "no tone at the IF", a conversion record whose 30 MHz bin is exactly zero reads no level, a two-tone record whose second tone is exactly zero stops on the tone balance, a negative or infinite amplitude has no level, a one-point sweep stops on its coverage, and a record one sample short names the count it needs. For the bench repairs each mutant was applied to a copy of the package and ``tests/test_benches.py``, ``tests/test_linearity.py`` and ``tests/test_waveform.py`` were run on it; each of the six, and a second form of the sample-count mutant, failed one case. That run is not kept as a script.

Planted faults
--------------

======================== ================================================= ===================================
fault                    patch                                             caught by
======================== ================================================= ===================================
load_halved              each load resistor rendered at twice its width,   spec:gain on the schematic, at
                         1723 ohm becoming 864 ohm at typ                  every corner (5.9 to 7.1 dB)
iip3_log                 10 log of the tone levels becomes 20 log          the independent check
picker_best              the trim picker ranks codes by their least error  tests/test_trim.py (15 cases)
                         instead of their largest
mirror_ratio             the bias mirror into nbias set to 1.5 of its      spec:gm on the schematic
                         ratio in design/sizes.yaml (24 units for 16),
                         past the reach of the ladder
======================== ================================================= ===================================

The block on its schematic
--------------------------

The figures below come from the whole signoff run (``make signoff``) of the trim issue on eight cores, on the sizes of ``design/sizes.yaml`` (s2_sized, ``doc/gain_budget.rst``) with the codes of ``design/trim_table.csv``. ``study/closure/closure.py s2_sized --codes design/trim_table.csv`` ran the same decks on the same cells and read the same figures.

================= ==== ========= ========== ======== ========= ========
corner            code gain (dB) IIP3 (dBm) idd (mA) IF corner gm error
                                                     (MHz)     (%)
================= ==== ========= ========== ======== ========= ========
tt                8    12.13     -0.89      2.497    43.61     -0.83
slow_hot          12   12.13     -2.17      2.610    34.72     -3.46
slow_hot_high     12   12.81     -0.58      2.732    35.66     -0.35
fast_cold         3    12.10     -1.14      2.361    55.32     +3.24
slow_cold_low_res 2    11.75     -2.98      2.104    55.10     +0.03
fast_hot_high_res 12   12.04     -1.61      2.743    34.19     -2.10
================= ==== ========= ========== ======== ========= ========

Every row is met at every corner on the schematic. The least gain is 11.75 dB (slow_cold_low_res), the least IIP3 -2.98 dBm (slow_cold_low_res), the largest current 2.743 mA (fast_hot_high_res), the IF corner spans 34.19 to 55.32 MHz and the gm error -3.46 to +3.24 %. With the sizer's codes (11 at slow_hot, slow_hot_high and fast_hot_high_res, 3 at slow_cold_low_res) the same block read 11.85 to 12.59 dB, -2.95 to -0.55 dBm, up to 2.636 mA and 34.39 to 55.32 MHz; ``doc/gain_budget.rst`` gives the margins that the trim codes cost. The block before the bleed sources (4a36395) read 10.07 to 11.94 dB, -5.96 to -1.54 dBm, up to 2.772 mA and 31.24 to 55.70 MHz, missing IIP3 and the IF corner at slow_hot and fast_hot_high_res. The runs of the next sections were made on that earlier block.

The short supply reading
------------------------

The supply bench reads 20 LO periods at a 9.52 ps step, which keeps its run near 9 s. The same deck with a 2 ps step and the 100 ns window after 25 ns (210 LO periods) was run once at four corners outside signoff (one ngspice run each, on the schematic of 5e12faa):

================= =========== =========== ==========
corner            short (mA)  2 ps (mA)   difference
================= =========== =========== ==========
tt                2.61430     2.61409     0.21 uA
slow_hot          2.63896     2.63847     0.49 uA
slow_hot_high     2.77190     2.77167     0.23 uA
fast_hot_high_res 2.73696     2.73637     0.59 uA
================= =========== =========== ==========

The short reading is at most 0.59 uA (0.02 %) above the long one, so it serves the current row.

Input power
-----------

The twotone bench reads at one power, -30 dBm a tone, which must lie where IM3 grows by 3 dB a dB. The same deck was run at -36 and -24 dBm at three corners (outside signoff):

================= ============ ============ ============
corner            -36 dBm      -30 dBm      -24 dBm
================= ============ ============ ============
tt                -1.81        -1.83        -1.95
slow_hot          -6.09        -5.96        -5.51
fast_hot_high_res -5.67        -5.51        -4.99
================= ============ ============ ============

Between -36 and -30 dBm the reading moves by 0.16 dB at most, so -30 dBm lies in the region of slope 3. At the hot corners it reads 0.13 to 0.16 dB higher than at -36 dBm, and about 0.5 dB higher again at -24 dBm, where fifth-order terms start to count.

The 30 MHz bin of the two-tone run also holds the single-tone product of ``bin30_dbc``, 12.7 to 15.5 dB below the intermodulation product over the six corners. Both are third order, so the two-power check can not separate them. With the phasor of the single-tone run subtracted (a calculation on the files of the signoff run of 4a36395, not kept as a script), the intercept reads 0.05 dB (fast_hot_high_res) to 0.77 dB (fast_cold) higher. The binding figure keeps what lands in the bin, because the measurement conventions read the bin, so the reported IIP3 is the more pessimistic of the two.

Times
-----

One ngspice process a run, one thread each. Alone on the machine, one run at tt on the schematic took:

============ ========
bench        time (s)
============ ========
conversion   64.7
twotone      64.0
ifband       1.9
supply       8.5
============ ========

These are wall times of ``signoff sim signoff/mixer.toml BENCH --corner tt --schematic``, four at once on eight cores. The transconductance bench, one .ac point, took 2.1 to 2.3 s in three runs of the same command alone on the machine, most of it the loading of the models.

A whole ``signoff run`` of 5e12faa took 274 s on eight cores, of which the spec check took 139 s and the faults check 134 s. The faults check runs the gain row twice more at every corner, once on a clean copy and once with ``load_halved``. The same run of e36b774 under ``taskset -c 0,1`` (two cores) took 830 s, of which the spec check took 447 s and the faults check 383 s. That leaves about 45 of CI's 60 minutes for the other stages and for the slower extracted block. With the transconductance bench and the faults ``picker_best`` and ``mirror_ratio``, the ``make signoff`` of the trim issue took 399 s on eight cores, of which the spec check took 146 s and the faults check 252 s (the ``mirror_ratio`` copy runs the trim step again before its gm rows). It was not timed on two cores. The extracted block will run slower than its schematic, and the architecture's budget will be revised from the first timed extracted run.

What is not run
---------------

The benches have not run on an extracted netlist, at the crossings of the specification's ranges, or at more than one power inside CI. Mismatch ran outside CI for the transconductance and supply benches at tt with 40 samples (``doc/sizing.rst``, mismatch of the transconductance), and not for the other three. The offset and noise benches are not built.
