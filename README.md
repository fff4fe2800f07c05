# athwartcap

athwartcap is a 2.45 GHz differential cascode driver on the open IHP SG13G2 process, and the
Python tool that sizes it. The block, `cascode_driver`, is built of sg13_hv_nmos devices with
cap_cmim and rppd passives. Each half has an AC-coupled input, a replica-biased common-source
stage in legs, a common-gate cascode on a shared bias, RC feedback, a shunt resistor at the
output and a neutralisation capacitor cross-coupled to the other half. LOWPWR switches one leg
of nine off at its common-source gate and lowers the current density of the others, which
gives the low-power mode. The block must keep Rollett mu above one in both modes after layout.

| Path | Contents |
|---|---|
| `design/cascode_driver.json` | every device size and passive value |
| `athwartcap/` | design file reader, netlister, stability figures, bench post scripts, Routh-Hurwitz test, lookup tables, operating point, half-circuit model, device form study, back-annotation of the extraction and its VSS source shift |
| `xschem/` | schematic and symbol, written by `athwartcap.schematic` from the design file |
| `layout/` | device generators, the place-and-wire script and the latch-up reach check |
| `benches/` | ngspice testbenches (sparam, compression, supply) |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `doc/` | datasheet, design review, sizing report, lookup tables, second simulation runs, reproduction of the negative-resistance example, stability figures against scikit-rf, the compression bench's solver, back-annotation of the extraction, layout of the sizing grid |

## Tools

The project needs the sign-off command `signoff`, ngspice 45, xschem, Magic, Netgen, KLayout
with its Python module, and the ihp-sg13g2 kit in `$PDK_ROOT` (default `/opt/pdk`). Python
packages are in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

## Fresh machine

Build every netlist and layout from source and run the sign-off (the main job):

    python3 -m venv .venv && . .venv/bin/activate && pip install -r requirements.txt && pip install --no-deps -e . && PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python} make signoff

The layout scripts run under `$PYTHON_EXE`, a Python that imports KLayout's `klayout` module
(`/opt/eda/bin/python` on the project's machines). The virtual environment's Python cannot stand
in for it, because it has no `klayout` module.

Pass the tests, which also build everything, run `signoff run` and print the pending list:

    .ci/run

`.ci/run` makes the virtual environment and `$HOME/.xschem`, then calls `make test`.

## Latch-up reach

Rule LU.b of the kit (section 7.2, Latch-up, of its KLayout rule table) keeps every part of
N+Activ in PWell within 20 um of a substrate tie. The kit's KLayout deck flags an N+Activ shape
only when no part of it comes within reach, and the sign-off's DRC passes a layout in which the
far end of a device lies out of reach. `make all` therefore runs `layout/latchup.py` on every GDS
that it builds. The check measures the farthest part of N+Activ from a tie, writes
`BUILD/gds/cascode_driver.latchup` and stops the build past 20 um. In the driver the farthest
parts are the far ends of the cascodes and of the CG replicas, reached from the tap diffusion
under the VSS spine.

## Other designs

The layout generators draw every value of each sizing axis between the least and the greatest
of the drawable ranges (`DRAWN` in athwartcap/screen.py), and the screen's grid stays inside
them. The designs in `tests/cases/grid_ends` are written from those ranges by

    python3 -m athwartcap.gridends --write tests/cases/grid_ends

and `make ends`, which `make test` runs, builds each into `build/ends/NAME` and passes it through
`signoff run --only drc,lvs`. One design is built and judged in its own folder with

    make DESIGN=tests/cases/grid_ends/least.json BUILD=build/ends/least all
    signoff run signoff/cascode_driver.toml -D build=build/ends/least -D variant=-ends-least --only drc,lvs

which checks the design against the drawable ranges (`python3 -m athwartcap.gridends --check
DESIGN`, from the tables), writes its schematic into `BUILD/xschem`, netlists it there and builds
the devices and the GDS there. The run is named `cascode_driver-ends-least` and logs in
`build/signoff/cascode_driver-ends-least`. Without DESIGN and BUILD, `make all` builds the
committed schematic into `build/` and a plain `signoff run` judges it as before. `--sample COUNT`
with `--write FOLDER` writes designs drawn at random inside the ranges, with a fixed seed
(doc/grid_ends.rst).

The benches take the design's reference current from `BUILD/bias.spice`, which `make netlist`
writes from the design file (`python3 -m athwartcap.design --bias DESIGN --output FILE`) and the
configuration includes from its build folder.

The first driver, `tests/cases/first_layout.json`, with the divider bias, and the second layout
of the wiring's scaling, `tests/cases/second_layout.json`, are built into `build/first` and
`build/second` and passed through `--only drc,lvs,pex` by `make first` and `make second`, which
`make test` runs, so that their back-annotation tables (tests/cases/backannotation.csv and
tests/cases/backannotation_second.csv) are held to their extractions.

## Sizing tool

`pip install -e .` in the virtual environment gives the `athwartcap` command.

    athwartcap routh negres --plot doc/negres_region.png

reproduces section 3 of "Stability Analysis and Stabilization of an Amplifier with Nonlinearity
Compensation" (doc/negres_reproduction.rst) and overwrites the committed plot of its stable
region, doc/negres_region.png. Its ngspice run folders go to `build/negres`.

    athwartcap stability compare tests/cases/stability_*.s?p
    athwartcap plot sparam RUN --out doc/sparam_tt.png

compare the stability figures with scikit-rf and plot a sparam run folder
(doc/stability_figures.rst). RUN is the folder of one sparam run, for example
`build/signoff/cascode_driver/spec/sparam/tt` after a sign-off run. The plot reads the bench's
sweeps `sweep_high.txt` and `sweep_low.txt` there, and the command as written overwrites the
committed doc/sparam_tt.png. The sparam post script writes the same sweeps as Touchstone files,
`sweep_high.s4p` and `sweep_low.s4p`, into the same folder. `make datasheet` rewrites the results
table of doc/cascode_driver.rst from the last sign-off run in `build/signoff/cascode_driver`.

`make tables` writes the device and passive lookup tables of every corner into `build/tables`
(about a minute on one core; `make test` builds them first, doc/lookup_tables.rst).

    athwartcap model neutralisation
    python3 -m athwartcap.variants --write tests/cases/second_simulation.csv --cn-side-um 3.32
    python3 -m athwartcap.variants --supply tests/cases/supply_bench.csv
    taskset -c 3 athwartcap model compare --write-report

print C_N per leg from the neutralisation condition, run the sparam bench on the first driver
and its study variants and the supply bench on the first driver at every corner
(doc/second_simulation_runs.rst) and overwrite the committed tables named after `--write` and
`--supply`, and compare the half-circuit model with those runs, rewriting its block in
doc/sizing_report.rst. The compare block is written only from a clean tree, and it times one
sparam run beside the model.

    taskset -c 6,7 python3 -m athwartcap.deviceform
    python3 -m athwartcap.backannotation --cells build/signoff/cascode_driver/netlists/cascode_driver.spice --run COMMIT [--layout COMMIT] --write tests/cases/backannotation.csv

compare one leg's Y-parameters in the schematic's and the extractor's device forms and overwrite
the committed tests/cases/device_form_leg.csv (it needs the extracted netlist of `signoff run
signoff/cascode_driver.toml --only pex`; "Sizing report", Device form), and sum the wiring
capacitance and resistance of the last sign-off run's extraction per net class and side into the
committed tests/cases/backannotation.csv, where COMMIT names the commit of that run and
`--layout` the older commit whose layout it drew. The same table holds the source shift that the
VSS wiring puts on the legs' gates per ampere drawn (doc/backannotation.rst).

    python3 -m athwartcap.supplyshift --run COMMIT --corners tt ss_hot ff_cold --write tests/cases/supply_shift.csv

runs the supply bench through `signoff sim` on that cells file with only the VSS net's wiring
and with no wiring, beside the model with and without the source shift, and overwrites the
committed table (from a clean tree only; doc/backannotation.rst, Second simulation).

    python3 -m athwartcap.residual --write tests/cases/model_residual.csv

compares the model, in the schematic's device form and in the extracted form with the
back-annotated wiring, with the layout figures of the sign-off run in tests/fixtures/signoff_run
at three corners and overwrites the committed table, from which the screen's allowances are
taken (`--run FOLDER` reads another sign-off run; "Sizing report", Back-annotated model).

    python3 -m athwartcap.prediction --write-design tests/cases/second_layout.json
    python3 -m athwartcap.prediction --design tests/cases/second_layout.json --write tests/cases/second_layout_prediction.csv
    python3 -m athwartcap.prediction --prediction tests/cases/second_layout_prediction.csv --run build/signoff/cascode_driver-second --write tests/cases/model_residual_second.csv

write the second layout's design file, record the model's prediction of a layout's sign-off
before that layout is built, and compare a recorded prediction with the layout's sign-off run
(bounds of 0.1 dB on S21, 0.03 on each mu row and 0.3 mA on the supply current; "Sizing
report", Second layout).

    taskset -c 4-7 python3 -m athwartcap.confirmation --write tests/cases/confirmation_form.csv
    python3 -m athwartcap.confirmation --report

run the sparam and supply benches on the first driver at every corner in three netlist forms and
overwrite the committed tests/cases/confirmation_form.csv, four signoff sim runs side by side
(`--jobs`). The schematic form is the drawn netlist, the extracted form writes every finger as its
own instance with pre_layout = 0 as Magic does, and the third adds the lumped wiring of
tests/cases/backannotation.csv. The report prints each form's gap to the sign-off run in
tests/fixtures/signoff_run. The table is written only from a clean tree.

    athwartcap screen run --ceiling --write-report
    athwartcap screen agreement [--corner C]
    athwartcap model benchmark --count 2000

screen the sizing grid at every corner of the limits file, rank the survivors into
`build/screen/ranked_full.csv` and rewrite the top 20 and the gain ceiling per corner in
doc/sizing_report.rst (`--grid small` screens a grid of 64 candidates instead, into
`build/screen/ranked_small.csv`), and compare the screen's mu verdicts with ngspice on the fixed
candidates of `tests/cases/screen_agreement.csv` at a corner (`--run` runs signoff sim on them
again), and time the batched model on a sample of the grid.
