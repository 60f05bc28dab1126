# Viocomb

Viocomb sizes mm-wave amplifier stages that are built from many equal cells, after the modular approach for silicon power amplifiers. The designer states output power, gain and efficiency; the tool rates cell count, cascode or cascade and binary-tree or star combining from closed-form equations, writes the best option as an xschem schematic with a CACE datasheet, and proves it in ngspice 45. The tool is plain tclsh.

The first product is a 29.5 to 30 GHz driver for a Ka-band VSAT transmitter on IHP SG13G2, built from four npn13G2 cascode cells with sg13_lv bias mirrors, rppd and rsil resistors, cap_cmim capacitors and TopMetal2 spirals. The cascode cell (doc/cascode_cell.rst), its bias chain (doc/bias_chain.rst) and a spiral cell of the output shunt spiral's class (doc/spiral_cell.rst) are drawn, laid out and signed off today, with the project's own lumped models of the kit's inductor2 spiral and of TopMetal2 lines (doc/passives.rst); the rest of the driver follows. Every part is judged by the project's sign-off command against the locked specification in signoff/vsat_driver.limits.toml.

## Set-up and use

From the project's root, on a machine with the tools and the kit of the table under Tools and packages:

| Command | Does |
|---|---|
| `make` | the main job: runs the tool's writer on the VSAT driver's requirement (`bin/viocomb write specs/vsat_driver.tcl`), builds the netlists and layouts from source, signs the cells off and runs the driver's sign-off on its schematic |
| `make test` | the tests exactly as CI runs them: the Tcl tests, the width and via check of the cascode cell's out, vss and bias paths (`make vias`), the netlists and layouts, both sign-off runs, and the list of open items |

`make vias` runs the width and via check of the cascode cell's out, vss and bias paths on its own, at the currents that the Makefile gives (doc/cascode_cell.rst, section Current density).

`make` and `make test` write only under build/. The layouts are built one at a time (make without `-j`). On start-up the kit's PCell library writes preprocessed copies of its modules into Python's temporary folder under fixed names and deletes them after loading, and two KLayout runs that start together once crashed a test on them. The library takes that folder from TMPDIR, so every KLayout run of the project gets its own under build/ (build/tmp/ for the layouts, the run folder for the extraction, build/tests/tmp for the tests). A cell with a spiral is signed off on the project's own RC extraction (`make extracted`, into build/rc/), because Magic cannot extract inductor2. CI runs `.ci/run`, which installs the Debian packages a new machine lacks and then runs `make test`.

`bin/viocomb equations specs/vsat_driver.tcl` prints the tool's equation figures for the VSAT driver's requirement beside the technology data: the reference cell at every corner, and for 1, 2, 4 and 8 cells the predicted Zopt against the load-pull, the shunt spiral in parallel and series form, its efficiency, the resonance and the combined power (doc/tool.rst). A requirement is a Tcl dict under specs/.

`bin/viocomb explore specs/vsat_driver.tcl` rates every option of the modular approach, 1, 2, 4 or 8 cells, cascode or cascade, tree or star, at the drive its cells receive up to the requirement's pavs_max_dbm, at every corner of the technology data's drive tables and on one load shared by the corners, prints the table with the field each failing option misses, and picks the option that meets every field, with 1 dB of Psat and 15 % of peak PAE to spare, with the highest peak PAE (doc/tool.rst, section Explorer). For the VSAT driver it picks four cascode cells on a tree.

`bin/viocomb write specs/vsat_driver.tcl` draws the pick as cells/vsat_driver.sch, .sym and .params, on the pick's shared load and with every element sized by the tool's equations, and prints the element table (doc/tool.rst, section Writer; doc/vsat_driver.rst). The written files are committed, and the writer rewrites them only when their text changes. `--option "4 cascode tree"` writes a named option of the table in place of the pick, and says so when that option misses a field.

`bin/viocomb prove specs/vsat_driver.tcl` (or `make prove`) runs the written driver's benches at slow_low, slow_high and typical into build/prove/ and prints each of the tool's predictions beside its simulation, Psat, gain, peak PAE, Iq and the output resonance, each with its tolerance (doc/tool.rst, section Prover). It exits 1 while a comparison fails or cannot be made; today Psat, peak PAE and at the slow corners the gain lie past their tolerances (at slow_low 15.40 against 13.50 dBm and 26.65 against 17.17 %), because each cell of the written driver gives about 2 dB less than the load-pull cell at the same drive and load (listed miss `prover-vsat-power`).

`bin/viocomb classify [-output PORT] FILE` labels a combiner from its S-matrix (a Touchstone .sNp file or an ngspice wrdata file of an sp run) as symmetric or not, input-isolated or not, and even-mode or odd-mode (doc/classifier.rst).

`make characterise` runs the load-pull of the reference cell at every corner, and of two and four cells at slow_low, from -20 to +12 dBm a cell, and rewrites the committed technology data tech/sg13g2_cascode.tcl that the tool reads, with the figures at each optimum and the drive tables of one cell at every grid load and step (doc/characterisation.rst); after the cells sign-off, the characterisation of the committed data made 344 load-pull runs and 31 operating-point runs in 2826 s with four at once (`JOBS=4` on four cores, beside other jobs). It is not part of `make test`.

`make characterise-band` runs the load-pull of one cell at slow_low, typical and slow_high at six frequencies from 24 to 40 GHz and rewrites tech/sg13g2_cascode_band.tcl, which the tool interpolates at the centre of a requirement's band, with drive tables at every grid load (774 load-pull runs and 57 operating points in 1844 s with eight at once, beside other jobs). `make characterise-band-check` runs it at 31.5 GHz into build/ and compares the load-pull with the interpolation: Po within 0.3 dB, gain within 0.5 dB and Zopt within 10 %. Neither is part of `make test`.

`make characterise-check` runs the load-pull on the extracted bias chain itself at slow_low, about the optimum of the committed data, and checks it against that data: Po within 0.2 dB and Zopt within 5 %.

`make power-long` runs the cascode cell's power bench in its long form (0.25 ps and 30 periods a step) at slow_low, through `signoff sim`. The cells sign-off runs the short form (0.5 ps and 25 periods a step), which reads Psat 0.04 dB above and peak PAE 0.05 points below the long form there (doc/cascode_cell.rst, section Power bench).

`make driver-power-long` runs the driver's power bench in its long form (0.25 ps and 80 periods at every step) and in the short form that the sign-off runs (0.5 ps, 20 periods a step and 40 at the top three steps) at slow_low, and holds the short form's Psat and peak PAE within 0.1 dB and 0.5 points of the long form's. `make driver-power-hold` does the same at slow_low and fast_high against a run whose top three steps are held 500 periods (16.8 ns) longer, until the devices have heated (doc/vsat_driver.rst, section Power). Neither is part of `make test`.

`make yield` runs 300 mismatch samples of the driver's schematic at typical_low with seeds 1 to 300 and at most `JOBS` samples at once, each the sp bench and the power bench over -2 to +6 dBm, and rewrites the committed report doc/vsat_driver_yield.txt: the pass count, the one-sided 95 % lower bound of the yield, each failing sample with its figures and the spread of each figure. It is not part of `make test`; the sign-off runs 40 of these samples, and 40 more at each of slow_low and fast_low.

`make mismatch` runs after `make` and prints the spread of the extracted cascode cell on the extracted bias chain over mismatch samples at typical_low (Ic, S21, S11, mu, Psat and PAE), with seeds 7301 to 7340 (20 for the power bench) and at most `JOBS` ngspice runs at once (default 4).

## Sign-off

`signoff` is a required tool (`signoff help`). It runs DRC with the kit's KLayout deck, LVS, extraction and the benches at every corner, and holds every figure against its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, the one list of what is not met or not built yet, which `make test` prints.

| Configuration | Covers | Expected now |
|---|---|---|
| signoff/cells.toml | cascode_cell, spiral_cell and bias_chain with their own rows; the cascode cell's benches take their bias from bias_chain | PASS |
| signoff/vsat_driver.toml | the driver against the locked specification, on its written schematic until its layout exists | OPEN, the driver is not laid out yet |

## CI time

`make test` prints the time of each of its steps. The plan's budget against the measured steps of `.ci/run` on a fresh clone with an empty HOME:

| Step of `make test` | Plan's budget | 8 cores | 2 cores (taskset) |
|---|---|---|---|
| install (apt and the tool check) | 3 min | not timed alone | not timed alone |
| Tcl tests and the prover (`tcltest`) | 6 min | 11 min 1 s | 10 min 37 s |
| layouts and `make vias` (`vias`) | 3 min | 16 s | 15 s |
| cells sign-off, with netlists and extraction (`signoff-cells`) | 5 min | 3 min 39 s | 11 min 30 s |
| driver sign-off, 6 corners and 40 samples at each of typical_low, slow_low and fast_low, with its fault (`signoff-driver`) | 15 + 5 min | 6 min 32 s | 21 min 46 s |
| RLC benches | 8 min | not built | not built |
| CACE | 5 min | not built | not built |
| whole `.ci/run` | 50 min | 21 min 30 s | 44 min 10 s |

Both runs are of commit 236b67e, one after the other on an 8-core machine with nothing else running; the 2-core run was pinned to cores 6 and 7. The Tcl tests run in one process, so they take as long on 8 cores as on 2. The prover's three corners take about 90 s of the Tcl tests, and the driver's power bench about 31 s a corner on one core. On 2 cores the driver sign-off is 1 min 46 s over its lines of the plan: the 80 mismatch samples at slow_low and fast_low take about 12 minutes of it (the step took 9 min 41 s with 40 samples at typical_low alone, at commit 5915612). The plan's line for the RLC benches counts 40 samples; the yield row at three corners triples them.

## Tools and packages

| Used | From |
|---|---|
| xschem, ngspice 45, KLayout with the kit's SG13_dev PCells, Magic, Netgen, OpenVAF, signoff | installed on the machine and on its PATH; no registry serves them, and .ci/run stops when one is missing |
| IHP SG13G2 kit | $PDK_ROOT/ihp-sg13g2 (default /opt/pdk) |
| tclsh 8.6 with tcltest, tcllib, make | Debian (tcl8.6, tcllib, make) |
| scikit-rf | PyPI, only for `make fixtures`, which makes build/venv, installs scikit-rf and rewrites the committed Touchstone fixtures of the classifier's tests; `make test` and CI read the committed files and run no Python |
| CACE | PyPI, in a virtual environment that .ci/run will make once the datasheet needs it; not used yet |

Every package named by the plan is served here, so no substitute is used.
