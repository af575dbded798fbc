# daeslope

daeslope turns a converter specification into sized SKY130 transistor netlists
and Magic layout. Its first block is the fine quantizer of a SAR-assisted
bidirectional digital-slope ADC, after "A Very Low Power 12 bit 64-MS/s 2 step
SAR Assisted Bidirectional Digital Slope ADC" (sections II and III). The cells
built so far are the continuous-time comparator `ct_comparator`, the slope
capacitor array `slope_array`, the delay line with its capacitor drivers
`delay_line`, the tap flip-flops `code_capture`, and the whole fine quantizer
`fine_quantizer`, laid out from the four (`doc/fine_quantizer.rst`).

## 1. Set-up

Two commands are used, both from the repository root.

| command     | what it does                                                                |
|-------------|-----------------------------------------------------------------------------|
| `make`      | sizes, renders and lays out `specs/fine_11b.toml`, then signs off           |
| `make test` | builds the views, runs the unit tests and the whole sign-off, as CI does    |

`make size` prints the sizing report alone, and `make views` builds the
netlists and the layouts without signing off. `make compare` runs the hand
predictions against ngspice at tt and writes `doc/sizing.md`. The crossed
corners are run outside CI with `signoff sim signoff/crossings.toml BENCH`,
the comparator's wake-up and decision delay with
`signoff sim signoff/fine.toml step`, its hold from SHIFT to START with
`signoff sim signoff/fine.toml hold`, and the delay line's taps alone with
`signoff sim signoff/fine.toml taps --corner CORNER`. `make characterise`
runs the comparator under the dense staircase (1/8 LSB), the full convert
bench with the part's calibrated last tap, and the transistor ramp of the
whole range with 200 mismatch samples of the behavioural model, at every
corner; CI runs the short forms of all three as part of the sign-off. In CI
the ramp takes the codes of the whole range from the behavioural model,
fitted on the convert bench's transient of the same corner, which the two
benches share, and holds the model with three transistor conversions of its
own. The dense ramp reads the comparator's offset from the values table of
the last sign-off run, so `make signoff` must have run first. `make last`
calibrates every corner, the energy row's 1.8 V points and the crossings,
and writes each point's DONE tap and top code to `daeslope/fine/last.toml`,
which the convert and ramp benches read; it must run again after every
change of the layout.

## 2. Tools

The project needs the tools below on PATH and the SKY130 kit under `PDK_ROOT`.
The tool itself runs on Python 3.11 with numpy, jinja2 and spicelib, and its
tests with pytest, which `.ci/run` installs; it asks for no package that it
does not import.

| tool      | use                                                    |
|-----------|--------------------------------------------------------|
| magic     | device generators, layout, GDS                         |
| openroad  | signal routing of the standard-cell rows               |
| ngspice   | benches, run through spicelib's simulator runner       |
| klayout   | geometry read-back of the generated devices            |
| netgen    | LVS, through the sign-off command                      |
| `signoff` | the sign-off command: DRC, LVS, extraction and benches |

`signoff run signoff/fine.toml` judges what the project has built. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI
prints at the end of every run.

## 3. Repository

The repository is laid out as below.

| folder        | contents                                                   |
|---------------|------------------------------------------------------------|
| `daeslope/`   | specification reader, sizing, layout planner, templates   |
| `specs/`      | converter specifications                                   |
| `benches/`    | ngspice testbenches                                        |
| `signoff/`    | sign-off configuration, the locked limits, `pending`       |
| `tests/`      | unit tests, own cases, planted faults                      |
| `doc/`        | datasheets, design review, plan changes, crossings         |

Everything under `build/` is generated and never committed.

## 4. Simulator Runs

Every ngspice deck is run in its own folder with one thread, which is set in
the `.spiceinit` of that folder because ngspice ignores `-D num_threads=1` on
its command line. A deck whose analyses all lie in a `.control` block is run
through spicelib's `NGspiceSimulator` (`daeslope.ngspice.run`), and the ramp
bench's conversions run through spicelib's `SimRunner`, several decks at a
time, and are read with its raw-file reader. The transient benches of the
whole fine quantizer use the KLU solver with a charge tolerance of 1e-15 C.
The convert bench's short-form transient of a corner is run once in a folder
beside the benches' own (`spec/shared/`), under a file lock, and the ramp
bench and the convert bench's 1.8 V run at tt read its log and waveforms.

The runs below call their tools directly, because spicelib cannot serve them.

| run                                      | tool          | reason                                                   |
|------------------------------------------|---------------|----------------------------------------------------------|
| decks with dot analyses or `.meas` lines | `ngspice -b`  | batch ngspice refuses `.measure` once a raw file is named, and spicelib always names one (the delay-line chain in `daeslope/fine/delay.py`) |
| `tests/test_benches.py`                  | `ngspice -b`  | the test calls ngspice itself                            |
| layout and extraction                    | Magic, netgen | not ngspice                                              |
| standard-cell routing                    | OpenROAD      | not ngspice (`daeslope/stdcell.py`)                      |
