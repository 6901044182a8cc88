gm/ID tables
============

The sizer takes its device data from tables swept out of the kit's PSP models. There is one table for each device (sg13_lv_nmos, sg13_lv_pmos), each model corner of cornerMOSlv (tt, ss, ff) and each temperature of the corner set (-45, 27 and 85 °C), so 18 in all. Each table comes from a single ngspice process that loads the models once and walks L, VSB and VDS with ``alter`` in a control loop, with a dc sweep of VGS at every step. ``make tables`` writes them to ``build/gmid/`` as ``DEVICE_CORNER_TEMPC.npz``, and nothing under ``build/`` is committed. The model corners and temperatures are the lists ``corners.process`` and ``corners.temp`` of the target sheet. ``python -m dubsy.gmid corners`` reads them through the sheet's own checks and writes them into ``build/gmid/corners.mk``, which the Makefile includes, so a temperature added to the sheet adds six sweeps (``tests/test_makefile.py`` runs ``make -n tables`` on a sheet with 0 °C added).

Grid
----

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - L
     - 0.13, 0.14, 0.15, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.3, 0.36, 0.43, 0.5, 0.6, 0.72, 0.85, 1, 1.25, 1.5 and 2 um
   * - VGS
     - 0 to 1.32 V in 20 mV steps
   * - VDS
     - 0.05 to 0.5 V in 25 mV steps, 0.55 to 1.3 V in 50 mV steps, and 1.32 V
   * - VSB
     - 0 to 0.8 V in 0.1 V steps (the quad's sources reach about 0.65 V at the LO peak)

For the PMOS tables the three voltages are source-referred magnitudes (VSG, VSD and VBS), so both devices read the same way.

The unit device
---------------

Every point is swept on two devices in parallel, with 2.5 um fingers, one with 2 fingers (5 um) and one with 4 (10 um). The per-width quantities are the slope between the two, and the ``_0`` capacitances are the part that stays when the width goes to zero. We need both because the kit's devices do not scale with width alone:

- The current density depends on the finger width. In a single operating-point run at VGS 0.6 V and VDS 0.4 V (tt, 27 °C, not kept), ID/W was 19.5 uA/um with 2.5 um fingers, 18.6 uA/um with 2 um fingers and 16.1 uA/um with one 1 um finger. A table is therefore only good for its own finger width, and the sizer must draw 2.5 um fingers (an even count, so that drain areas follow the table).
- The overlap capacitances carry about 0.5 fF per device that does not grow with the finger count (``cgd_0`` is 0.498 fF for sg13_lv_nmos at L = 0.13 um). Read as per-width values of the 2-finger device alone, cgd would be 10 % high for a 10 um device in 4 fingers. ``Table.capacitance(name, W, ...)`` returns ``W`` times the slope plus the fixed part.

Contents
--------

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - id_w
     - A/m (equal to uA/um)
     - drain current per width
   * - gm_id
     - 1/V
     - transconductance over drain current
   * - gds_id
     - 1/V
     - output conductance over drain current
   * - cgg_w, cgs_w, cgd_w
     - F/m
     - gate capacitances per width, overlaps included (PSP reports the intrinsic part and cgsol, cgdol apart)
   * - cdb_w
     - F/m
     - drain junction plus intrinsic drain-bulk capacitance per width
   * - cgg_0, cgs_0, cgd_0, cdb_0
     - F
     - the part of each capacitance that does not grow with width
   * - vth
     - V
     - the model's threshold at the point
   * - gamma
     - 1
     - channel thermal noise factor S_id / (4 k T gm)

Each file also records its device, corner, temperature, finger width and counts, the model files with their SHA-256 sums, the ngspice version and the command that made it.

Passives
--------

``build/gmid/passives.csv`` holds rppd and cap_cmim from single-device runs, one ngspice process for each of the corners typ, bcs and wcs. The sheet resistance and the end resistance come from a straight line through four rppd resistors of 2 um width (the width of the mixer loads). The temperature ratio is taken on one 2 um x 10 um resistor, ends included. cap_cmim area and fringe capacitance come from four plates.

.. list-table::
   :header-rows: 1

   * - corner
     - rppd rsh at -45 / 27 / 85 °C (ohm/sq)
     - R(85 °C) / R(27 °C), 2 um x 10 um
     - cap_cmim area (fF/um²)
     - cap_cmim fringe (aF/um)
   * - bcs
     - 230.2 / 232.6 / 235.2
     - 1.0093
     - 1.35
     - 40
   * - typ
     - 255.8 / 258.4 / 261.3
     - 1.0095
     - 1.50
     - 40
   * - wcs
     - 281.4 / 284.3 / 287.5
     - 1.0096
     - 1.65
     - 40

The end resistance is 35.0 ohm at 27 °C for a 2 um resistor and falls with temperature, while the body rises, so short resistors move less than rsh does. Note that the kit widens rppd twice: the subcircuit passes w + 0.006 um, and the r3_cmc card adds its own 0.006 um, so the sheet resistance of a 2 um resistor is 260 x 2 / 2.012 ohm/sq at typ. The fringe term of cap_cmim does not follow the capacitor corner. The sizer takes these figures from the table rather than from the model card.

Lookup
------

A lookup interpolates linearly in VGS, VDS and VSB, in 1/L along the length axis and in log(ID/W) for the current. A point outside the grid raises an error that names the quantity, the axis and the bound it passed, and nothing is ever extrapolated. The inverse call finds VGS for a gm/ID on the falling side of the gm/ID curve, at a given L, VDS and VSB, and a gm/ID that the table never reaches is an error too. A missing table names the file it wanted, and an unreadable or inconsistent file is rejected with its name.

For example::

    $ python -m dubsy.gmid lookup --device sg13_lv_nmos --corner tt --temp 27 --l 0.13u --vgs 0.6 --vds 0.4 --vsb 0
    id_w = 19.4878  A/m
    gm_id = 10.4701  1/V
    gds_id = 0.722934  1/V
    ...

``--gm-id 10`` in place of ``--vgs 0.6`` gives VGS = 0.613 V and ID/W = 22.3 uA/um at the same L and VDS.

How far the tables can be trusted
---------------------------------

``make tables`` ends with ``python -m dubsy.gmid check``, which holds the lookups against separate ngspice runs of sized devices and writes ``reports/gmid_check.txt``. The drain current comes from an operating point, gm and gds from 1 mV steps of gate and drain, the four capacitances from small-signal terminal currents at 1 MHz, and the noise factor from a .noise run, with the white part taken from 1 and 4 GHz as A + B/f and the gate-resistance noise removed. The points are W = 10 um in 4 fingers at L = 0.13 um, VGS 0.6 V, VDS 0.4 V for both devices at tt 27 °C, ss 85 °C and ff -45 °C, and one point off the grid on every axis for each device (20 um in 8 fingers, L = 0.145 and 0.21 um). In the run that made the committed report, every one of the 72 rows was inside its tolerance:

.. list-table::
   :header-rows: 1

   * - quantity
     - tolerance
     - largest deviation in reports/gmid_check.txt
   * - ID
     - 2 %
     - 0.17 %
   * - gm
     - 3 %
     - 0.41 %
   * - gds
     - 5 %
     - 0.97 %
   * - cgg, cgs, cgd
     - 2 %
     - 0.22 %
   * - cdb
     - 2 %
     - 0.51 %
   * - gamma
     - 3 %
     - 0.29 %
   * - vth (against the model's own value)
     - 5 mV
     - 0.3 mV

The unit tests in ``tests/test_gmid.py`` run the same comparison on tables cut down to L ≤ 0.24 um. Two cases written for them fail and are kept as listed misses. The model's threshold at L = 0.13 um lies 82 mV below a maximum-slope extrapolation at VDS = 50 mV, against the 80 mV we allowed between the two definitions (at L = 0.2 um it holds). The first form of the noise check, which read the drain noise at 1 GHz alone, put sg13_lv_pmos at ff, -45 °C 3.2 % above the table, because flicker noise still counts there.

Interpolation between grid lengths is where the lookup is weakest. While the L grid was being chosen, lookups in an earlier table with 11 lengths were held against operating points between them, and a straight line in log(L) read ID up to 2.7 % low at L = 0.3 um. The 20-length grid with 1/L interpolation read ID within 1 % and gm within 1.5 % on the points tried (sg13_lv_nmos, tt, 27 °C). Those runs are not kept. The check above is what is run on every build.

The plot below is made by ``make tables`` from the 27 °C tables. It shows gm/ID against ID/W at VDS = 0.6 V for L = 0.13 and 0.5 um at the three model corners.

.. image:: gmid_27c.png

Build time
----------

Each sweep takes about 16 s of processor time, and the 18 run in parallel under make, which takes one job a core by itself when no ``-j`` is given. Both times below are from a clean ``build/gmid`` and include the passives, the plot and the check.

.. list-table::
   :header-rows: 1

   * - command
     - wall time
   * - ``make -j8 tables`` on this 8-core machine
     - 57 s
   * - ``taskset -c 6,7 make -j2 tables`` (two cores, two jobs)
     - 165 s

Run each time with ``/usr/bin/time``. The plan gives tables, sizing, trim and layout 10 minutes together on two cores, and the tables take under 3 of them. Every ngspice run here holds one thread. ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, so ``dubsy.spice.run`` appends ``set num_threads=1`` to the copy of the kit's ``.spiceinit`` beside each deck. That cut one sweep from 12 s to about 5 s of processor time in a trial run.
