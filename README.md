# lomnas

lomnas is a gm/ID sizing tool for sub-milliwatt, inductorless noise-cancelling LNAs on IHP SG13G2,
together with the blocks it sizes. Each block is drawn in xschem, laid out whole by a Magic Tcl
script and signed off. The LNA is the front end of a room-temperature reflectometry test receiver
for spin-qubit readout, and an SPDT switch behind it steers its output. Everything is simulated at
the kit's own temperatures (0 to 70 C); no cryogenic claim is made.

The LNA is sized by the tool from specs/lna.toml (doc/sizer.rst), on gm/ID tables that it builds
from the kit's models (doc/tables.rst). The sizer sizes it with each of three kinds of bias
reference and keeps the best (doc/reference.rst); doc/attempts.rst records the attempts on the
rows that still miss. Its first, hand-sized version is kept as the baseline in
doc/hand_sizing.rst, and the noise figure against supply current is in doc/frontier.rst. The
switch comes later. signoff/pending lists every part of the specification that is not built or
not met yet.

## Set-up and use

Two commands do everything on a machine with the tools below:

    make          # installs lomnas, builds the gm/ID tables, sizes the LNA and builds every view
    make test     # rebuilds all of that from scratch, runs pytest and sign-off

`make` writes the sizer's views in place (design/lna, benches, layout/lna_params.tcl); `make test`
sizes the block again into build/rebuilt, where signoff's rebuilt check compares the two. It then
prints signoff/pending and runs `signoff run signoff/lna.toml` whole. pytest runs
with `-rx`, so the listed misses (test cases that fail and stay in, marked xfail with their
reason) are printed too. CI (.ci/run) installs what it uses and runs `make test`.

## The lomnas package

lomnas is a Python 3.11 package (pyproject.toml) with one command, `lomnas` (also `python3 -m
lomnas`):

| Command | Does |
|---|---|
| `lomnas tables` | builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner of signoff/lna.limits.toml into build/tables/ |
| `lomnas plots` | draws gm/ID against ID/W and fT against gm/ID at tt from the tables into doc/ (another `--corner` into build/plots unless `--out` names a folder), once both tables have been read |
| `lomnas size specs/lna.toml` | sizes the LNA with each kind of bias reference, searched from seeds 1, 2 and 3 (`--reference` names one kind), prints a line as each search ends, and writes design/lna/sizing.toml, lna.sch, sheet.md and misses.txt, the benches and layout/lna_params.tcl (`make size`, `make size REFERENCE=threshold`) |
| `lomnas views design/lna/sizing.toml` | writes every view again from a sizing, with no search: the block follows the file's [choice], and the sheet's comparison of kinds follows the choices that its [search] tables record (`--root` names another folder). On the committed sizing it writes the committed views, the first line aside |
| `lomnas check design/lna` | measures the invariants (cancellation, table range, current budget, reference current) with ngspice and compares the predicted noise term by term at the band's ends and its geometric centre (`make check`); its runs go into build/check/NAME, NAME the specification's, unless `--out` names a folder |
| `lomnas frontier specs/lna.toml` | runs the sizer over current budgets (`--modes`, `--reference`) and simulates the noise of each result into build/frontier/ (doc/frontier.rst gives the command that wrote doc/frontier.csv and .png) |
| `lomnas wiring fit NETLIST... --sizing SIZING... --run TEXT` | fits the floorplan's wiring model (design/lna/wiring.toml) by least squares to extracted netlists that signoff simulated (build/signoff/lna/netlists/lna.spice), each with the sizing it drew; `lomnas wiring compare NETLIST` prints the model beside an extracted netlist, net by net and pair by pair (doc/sizer.rst, section Wiring) |
| `lomnas extracted VALUES --run TEXT` | records a whole sign-off run's extracted gain, bandwidth and S11 at tt and ss_hot (build/signoff/lna/spec/values.csv) in design/lna/extracted.toml, which the sheet sets beside the prediction |

Outside CI, `make mc300` runs the noise bench with 300 fixed-seed mismatch samples at tt on the
extracted layout and prints its mean, sigma, mean plus three sigma and yields
(doc/monte_carlo.rst), and `make crossings` has signoff extract the block and run every bench
at ss_cold and ff_hot, then runs each bench once on that netlist at the crossings of the
specification's range and at the kit's extreme temperatures, holding its two corners to
signoff's figures (doc/crossings.rst). `CORES` sets how many cores each uses (3 by default).

`make bench-size` measures the sizer's speed on one core (`python3 -m lomnas.benchmark`): the
model on a fixed sample of choices, then one kind's search from one seed, with evaluations per
second, wall time and peak memory (doc/sizer.rst, section Speed).

lomnas.lookup reads a table and interpolates it by (L, gm/ID, VDS, VSB) or (L, VGS, VDS, VSB),
never outside its grid. It depends on numpy, scipy, pandas, spicelib, jinja2, scikit-rf and
matplotlib, all served by PyPI at the versions pinned in requirements.txt, so none is replaced;
pytest runs the tests. `make install` installs them and the package.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 | the gm/ID tables, benches and tests |
| Python 3.11 with pip | lomnas and its tests |
| xschem | the schematic and its netlist, the LVS reference |
| Magic 8.3 | the layout script, and signoff's extraction |
| KLayout | signoff's DRC with the kit's deck |
| signoff | the project's sign-off: DRC, LVS, extraction and the specification over corners |
| IHP SG13G2 in $PDK_ROOT | models, device generators, decks |

Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| specs/ | the LNA's specification for the sizer (lna.toml) |
| design/lna/ | the sizer's result: sizing.toml, the schematic lna.sch, sheet.md, misses.txt; the symbol lna.sym; the wiring model wiring.toml and the recorded extracted figures extracted.toml |
| layout/ | lna.tcl, the Magic script that draws the whole LNA, and its parameters lna_params.tcl (written by the sizer) |
| lomnas/ | the Python package: kit and corners, table builder, lookup, plots, specification reader, model, sizer, floorplan and wiring model, views and their templates, the recorded extracted figures, the ngspice runner and raw reader, check, frontier, benchmark |
| benches/ | ngspice decks dc.sp, ac.sp, noise.sp (written by the sizer), the dc driver dc.py, the start-up bench startup.sp with its driver startup.py, the two-tone deck iip3.sp with its FFT script iip3.py, the bench without M5 nc.py; outside signoff, startup_ramps.py (`make startup-ramps`), mc300.py, which reads the 300-sample Monte Carlo (`make mc300`), and crossings.py, the crossings study (`make crossings`) |
| signoff/ | the locked limits, lna.toml and pending |
| doc/ | the sizer, the bias reference and its frontier, the attempts on the unmet rows, hand sizing, layout, the gm/ID tables with their charts, the stretch benches, the Monte Carlo at 300 samples, the crossings study, the planted faults, and the design review |
| tests/ | pytest; tests/cases holds inputs written here (among them the table excerpts and the stand-in ngspice scripts), tests/faults the planted test bugs |

## Results

The sized block has the threshold-referenced bias that the sizer chose and the layout-aware
sizing of attempt 4. On the extracted layout at the six corners of the specification it meets
the supply current, the area, the follower share, the saturation margin and the start-up rows,
and the current and follower share under mismatch too. The cancellation condition holds on the
extracted block within +5.1 % at tt, against 10 % allowed. It misses the noise figure, S11, gain
and bandwidth, and the gain and bandwidth under mismatch (doc/attempts.rst).

Two crossings of the specification's range are corners of the project's own. At one of them (ss
devices with rppd and MIM at bcs, 0 C, 1.26 V) the supply current rises to 723 uA, over its
limit (doc/crossings.rst). Of the stretch rows, IIP3 is met at every corner (-8.1 dBm at worst).
The noise figure gained from M5 (0.08 to 0.36 dB) and the noise figure under mismatch are
missed (doc/stretch.rst, doc/monte_carlo.rst). These figures are from the whole `signoff run
signoff/lna.toml` that `.ci/run` made on a clean clone of f86f97e. In the same run every planted
fault of signoff/lna.toml was caught (doc/faults.rst).

design/lna/sheet.md sets the sizer's predictions beside the extracted figures that
design/lna/extracted.toml records. signoff/pending holds the open rows with their values,
doc/attempts.rst the attempts on them, and doc/frontier.rst the noise figure against supply
current.
