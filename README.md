# dubsy

dubsy (double-balanced sizing) sizes, trims, lays out and signs off the downconversion mixer at the front of a 2 GHz-band wake-up receiver on IHP SG13G2 at 1.2 V. The block is a folded Gilbert mixer with a multi-tanh doublet transconductor, cap_cmim coupling into an NMOS switching quad, rppd loads with PMOS bleed sources on the IF nodes, a cap_cmim IF capacitor and a constant-gm bias with a 4-bit rppd trim ladder. Every device is drawn from the kit's sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim.

So far the switching quad (`dubsy_quad`), the doublet with its fold loads, coupling capacitors and sinks (`dubsy_doublet`) the IF loads with the bleed sources (`dubsy_loads`) and the constant-gm bias with its trim ladder (`dubsy_bias`) are drawn from source and pass DRC, LVS and extraction, `make tables` builds gm/ID tables of both MOS devices and a table of the passives from the kit's models (doc/gmid.rst), `make size` sizes the folded core and its bias cell from the target sheet `targets/mixer.yaml` (doc/sizing.rst), `make netlist` renders every cell of the block, and `make trim` picks the bias cell's trim code of each process and resistor corner with the transconductance bench. `signoff run` measures gain, IIP3, current, IF corner and transconductance of the block's schematic at every corner of the specification with the benches in `benches/` (doc/benches.rst), and `make predict` holds the sizer's figures against those readings. What is not built or not met yet is listed in `signoff/pending`, which CI prints on every run.

## Set-up

    make         # installs the Python environment, builds every layout and netlist, runs signoff and make predict
    make test    # unit tests, gm/ID tables, own layout checks, `signoff run signoff/mixer.toml` whole, then make predict

Both commands install what they need into `.venv` on first use, and both run one job a core without a `-j` flag (the Makefile asks `nproc` for the cores this shell may use, so `taskset -c 0,1 make` runs two). An explicit `make -jN` sets another count. The steps of `make` and `make test` still run one after another, and only the gm/ID sweeps and the sizer's search run side by side. On a fresh clone of commit ed580e9 on this 8-core machine, `make` took 442 s from an empty HOME (timed with bash's SECONDS around the command), of which the sizer took 38 s and `signoff run` 301 s. Only a last line of `SIGNOFF PASS` from `signoff run` means the block is signed off. `SIGNOFF OPEN` means every failing item is still on the pending list, and `SIGNOFF FAIL` fails the build.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: kit DRC, Magic and netgen LVS, extraction and the specification's benches |
| ngspice | simulation with the kit's PSP models (the kit's `.spiceinit` is copied beside each deck, with `PDK=ihp-sg13g2`) |
| KLayout | PCells of the kit's SG13_dev library, GDS writing, the kit's DRC and LVS decks |
| Magic, netgen | called by signoff for extraction and LVS |
| Python 3.11 | the `dubsy` package and its tests |

The Python packages are listed in `pyproject.toml`: jinja2, PyYAML, numpy, klayout, laygo2, pint (units in the target sheet) and pydantic (its schema), plus matplotlib, which laygo2 imports at start-up, and psutil, which the kit's PCell library asks for. pytest is in the optional group `test`, which `make unit`, `make signoff` (its faults check runs a test) and so `make` and `make test` install.

Every package that `make venv` installs, dependencies of dependencies too, is pinned to one version in `constraints.txt`, which pip reads on every install, and the build backend is pinned in `pyproject.toml` (`setuptools==84.2.1`). So a new release on the registry changes no result until a pin is moved. To move one pin, edit its line in `constraints.txt`, then run `rm .venv/.installed .venv/.installed-test; make venv` and the CI script `.ci/run`. `make pins` rewrites the whole file from a fresh environment of the newest releases that `pyproject.toml` allows (it asks the registry), and `tests/test_environment.py` fails when an installed package is missing from the file or sits at another version.

## Steps

| make target | what it does now |
|---|---|
| tables | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at mos_tt, mos_ss and mos_ff and at -45, 27 and 85 C, the rppd and cap_cmim table, all into `build/gmid/`, the plot `doc/gmid_27c.png` and `reports/gmid_check.txt` (lookups against ngspice runs of sized devices). The model corners and temperatures are the lists `corners.process` and `corners.temp` of the target sheet, which `python -m dubsy.gmid corners` writes into `build/gmid/corners.mk` for make |
| size | `design/sizes.yaml`, `reports/sizing.csv` (predicted figures at every corner of the specification) and `reports/doublet_ratio.csv` from `targets/mixer.yaml` and the tables, by `python -m dubsy size --targets targets/mixer.yaml` |
| layout | GDS of each drawn cell into `build/gds/` from `design/sizes.yaml` |
| netlist | `cells/*.spice` for dubsy_bias, dubsy_doublet, dubsy_quad, dubsy_loads and the top cell dubsy_mixer from the jinja2 templates, and CDL views into `build/cdl/` |
| checks | ring and LO shield check, LU.b and the space beside wide metal measured by our own scripts on every drawn cell, and the kit's KLayout LVS (deep mode), into `reports/layout_checks.txt` |
| substitute | extracts the drawn cells with `signoff extract` and runs the conversion, twotone and ifband benches at tt, slow_hot and fast_hot_high_res on the block's schematic and again with the extracted doublet and loads in place of their schematics (`reports/extracted_benches.csv`), then with the extracted quad as well (`reports/extracted_benches_all.csv`), by `python -m dubsy.substitute`; outside CI |
| trim | `design/trim_table.csv` (the code of each row of cornerMOSlv tt, ss, ff against cornerRES typ, bcs, wcs) and `reports/trim_search.csv` (gm at every code, supply and temperature), by `python -m dubsy.trim`, which runs the transconductance bench on the whole schematic in one ngspice process a row and prints each row that no code brings inside the window and each difference between the search and the exhaustive sweep |
| signoff | `signoff run signoff/mixer.toml`, whose spec check runs `python -m dubsy.benches NAME` for each bench and corner |
| predict | runs signoff, then writes `reports/prediction.csv` from `reports/sizing.csv` and the schematic readings that the run left in `build/signoff/mixer/spec/values.csv`, with the sizer's trim code and the bench's code of each corner beside each figure and each miss printed |
| views, datasheet | not built yet, each prints its row in `signoff/pending` |

The studies behind the design are outside make and CI, and each writes its figures into its own folder: `study/gain_budget` (the choice of the folded core, doc/gain_budget.rst), `study/closure` (the hot, low-supply corners, the wiring budget and the IF spread) and `study/gm_mismatch` (gm under mismatch, doc/sizing.rst). `cd study/closure; ../../.venv/bin/python closure.py POINT` runs the project's bench decks on a variant of the rendered cells (points in `points.toml`), one ngspice thread a run and eight runs at a time, and merges its readings into `results.csv`; `if_spread.py` and `bleed_ratio.py` read the sizer's model at every corner. `study/gm_mismatch` runs the transconductance bench on 40 mismatch samples at tt, with mismatch in one group of devices at a time, a larger reference pair and every code a sample (`.venv/bin/python study/gm_mismatch/gm_mismatch.py`, four ngspice runs at a time unless `--jobs` says otherwise), and writes `results.csv` and `report.txt` beside it.
