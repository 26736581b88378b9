# AMATS

AMATS sizes, lays out and signs off analog blocks on SKY130. Its first block
is `ota_fc`, a 1.8 V folded-cascode OTA with an nfet_01v8 input pair that
drives 2 pF. The block makes its own bias in a constant-gm core whose only
resistor, RS, is a res_high_po body, so the input pair's gm and the
unity-gain bandwidth follow 1/RS and hold over temperature. A start-up
circuit pulls the core out of its zero-current state. The cascode gates
VCP and VCN come from diodes of their cascode's own kind and length, sized
so that the current source under each cascode sits at its saturation
voltage plus a margin, which tracks the sources over process, supply and
temperature. The seed sizing
follows the folded-cascode design procedure of Performance Analysis of new
Swarm Intelligence based Algorithms in optimizing the design of CMOS Folded
Cascode OPAMP and Comparator Circuits (Sec. 3, part II) with square-law
constants fitted to the SKY130 models. The schematic netlist, the layout and
the sign-off are built from the committed sizing in `designs/ota_fc/`.

The block has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | the only substrate tie |
| INP, INN | input | non-inverting and inverting inputs, 0.90 V to 1.15 V |
| OUT | output | single-ended output, 2 pF load |

## 1. Commands

The two commands below are all that a run of the project needs. Each first
creates the virtual environment `build/venv`, installs the project and its
Python packages into it with pip, and builds the netlist and layout.

| Command | What it does |
|---|---|
| `make ota` | the main job: `signoff run signoff/ota_fc.toml`, then the specification table |
| `make test` | pytest, the rail check (`make rails`), then `signoff run signoff/ota_fc.toml` |

From a new clone, run as a new user would, `make ota` took 26.6 min on
2 cores in the review of the sized design. On the v2 design the
specification check alone took 1,305 s held to 2 cores (`taskset -c 6,7
signoff run signoff/ota_fc.toml --only spec` at e551d83, ten corners and
the range rows), against 691 s for the sized design's seven corners at
38ddda2 run the same way.

CI runs `bash .ci/run`, which calls `make test` and prints the sign-off
verdict and `signoff/pending`. Every make target runs Python and the `amats`
command from `build/venv`.

## 2. Tools

The project needs the tools below on PATH. They come with the machine and
are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners |
| ngspice | benches, process-constant extraction |
| Magic, netgen, KLayout | called by `signoff` |

The Python packages (numpy, scipy, pytest and the klayout module) are
declared in `pyproject.toml` and come from PyPI into `build/venv`. No ngspice
raw-file reader such as spicelib is among them, because the batched
evaluation of the sizer takes each candidate's figures from the values that
ngspice prints between that candidate's markers on one pseudo-terminal, next
to its read-back checks, and a raw-file reader would only be a second path
to the same figures.

## 3. Sign-off results

The last line that `signoff run` prints is its verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`, which lists what is not met or not built yet.
`make ota` prints the specification table after the verdict.

Every run empties `build/signoff/ota_fc/` first and writes the files below
into it.

| File | Contents |
|---|---|
| `report.json` | the verdict, the figures and every check with its items |
| `spec/table.md` | the specification table, with the worst corner of each row |
| `spec/values.csv` | every figure of every row at every corner |
| `spec/BENCH/CORNER/` | the deck (`run.sp`) and log (`run.log`) of one bench at one corner |

One bench can be run alone while designing, at one corner, with
`signoff sim signoff/ota_fc.toml BENCH --corner NAME` (for example
`signoff sim signoff/ota_fc.toml ac --corner ss_hot`). It simulates the
extracted netlist of the last `make build`, or `cells/ota_fc.spice` with
`--schematic`, and prints every figure of the bench and the rows that they
meet. Its table, values and run folders are written to
`build/signoff/ota_fc.sim.BENCH/spec/`, which leaves the sign-off's own
results in place. Such a run is not a sign-off.

## 4. Benches

Each bench is a plain ngspice deck under `benches/`, or a command, named in
`signoff/ota_fc.toml`. Every deck loads OUT with 2 pF, drives INP from an
ideal voltage source and takes VDD and VCM from the corner. A resistance in
series with INP lowers the phase margin. With 1 kOhm it falls below 60 deg
at fs_low_hot, and at ff_hot with INP at 1.15 V. The figures are those of
the power-up setting, since the block has no trim yet. The benches are
listed below.

| Bench | Circuit | Figures |
|---|---|---|
| ac | unity-gain loop broken by Tian's probe, load set by `cload` | dc_gain_db (10 Hz), ugb_mhz, pm_deg |
| op | unity-gain buffer, operating point | idd_ua, vcp_v, vcn_v, sat_margin_mv (post script `amats.satmargin`) |
| slew | unity-gain buffer, input stepped between 0.90 V and 1.15 V | sr_rise_vus, sr_fall_vus (20 % to 80 % of the settled step) |
| psrr | unity-gain buffer, ac ripple on VDD, then on VSS | psrr_vdd_db, psrr_vss_db (10 Hz) |
| cmrr | loop closed for DC by 1 GH, ac on both inputs, then on INP | cmrr_db (10 Hz) |
| noise | unity-gain buffer, `.noise` referred to the input source | vn_uvrms (1 kHz to 10 MHz) |
| offset | unity-gain buffer, 40 mismatch samples at tt | vos_mv |
| startup | supply ramped from 0 V in 1 us and in 1 ms, the core held dead until each ramp ends | iref_error_pct, st_release_v |
| area | command `python3 -m amats.area` on the simulated netlist | wl_um2 (dummies left out) |

The deck `benches/feedback.sp` is no bench of the sign-off. It closes the
loop of the ac bench through a divider from OUT to INN, and only
`amats loads` runs it.

The noise deck selects the sparse solver, because ngspice runs no noise
analysis under KLU, which the other benches use. `tests/test_bench_figures.py`
holds each new kind of figure against a second calculation at tt on the
schematic: slew by its steepest slope against I3 / CL and on a slew-limited
model with unequal edges, the rejection ratios against open-loop gains with
INN held at the buffer's level, noise at 1 kHz and 10 MHz against the sum of
the input pair's, the folding sources' and the mirror's own densities, each
from a run of that device alone, the offset sigma against a Pelgrom sum with
the kit's matching constants, and the area against the sizing file.

The specification's seven corners leave out crossings that lie inside its
ranges, so the project adds three corners of its own. The corner
ss_low_hot has ss transistors with res and cap low at 125 C and 1.62 V,
ff_high_cold has ff transistors with res and cap high at -40 C and 1.98 V,
and fs_low_hot has fs transistors with res and cap low at 125 C and
1.62 V, where the PMOS stack carries the most current in the least room.
The rows dc_gain_range (60 dB) and sat_margin_crossings (50 mV) run at
both supply ends, both temperature ends and both ends of the output range
at each of the ten corners. The row sat_margin keeps 100 mV at the
specification's seven corners at both output ends, and sat_margin_mc holds
100 mV over the 40 mismatch samples at tt. Every other row holds at all
ten corners. The trim code 111 raises every current by 21 %, and
calibration picks it only where the process is slow, so
`tests/test_code111.py` holds the margins and the gain at the ss corners and
their crossings with that current, emulated on the schematic until the trim
DAC exists.

Without mismatch the common-mode gain is a numerical residue, so the
project adds the rows psrr_vdd_mc, psrr_vss_mc and cmrr_mc, which hold the
rejection ratios over the 40 mismatch samples at tt. Like the specification's
rejection rows they are stretch rows.

## 5. Generators

All of the project's Python runs through one command, `amats`, whose
subcommands are listed below. Every error of the project is printed as one
line, `amats: FILE: message`, or `amats: message` where no file is
concerned, and the command exits with status 1.

| Subcommand | Make target | Writes |
|---|---|---|
| `amats extract` | `make extract` | `data/sky130_square_law.toml` |
| `amats extract` | `make build`, `make constants` | `build/data/sky130_square_law.toml` |
| `amats size` | `make size` | `designs/ota_fc/vector.toml` and `designs/ota_fc/sizing.toml`, then `make size` writes `cells/ota_fc.spice` |
| `amats seed` | `make seed` | `designs/ota_fc/sizing.toml`, from `designs/ota_fc/vector.toml` |
| `amats compare` | `make compare` | `doc/compare.md` (ALC-PSO, HBPSO and DE on ota_fc with one budget; gates nothing) |
| `amats batch-timing` | none | no file (the wall time of one population through the batched ngspice stages is printed) |
| `amats netlist` | `make netlist` | `cells/ota_fc.spice` |
| `amats netlist` | `make build` | `build/cells/ota_fc.spice` |
| `amats layout` | `make build`, `make layout` | `build/gds/ota_fc.gds` |
| `amats study temperature` | `make study` | no file (UGB at tt from -40 C to 125 C and its ratio are printed) |
| `amats rails` | `make rails` | no file (the supply drop between matched halves of the rc-extracted netlist is printed; over 0.1 mV at the input it fails) |
| `amats datasheet` | `make datasheet` | `doc/ota_fc.rst`, from the folder of the last sign-off run and `doc/loads.md` |
| `amats loads` | `make loads` | `doc/loads.md` (phase margin and loop gain of the rc-extracted netlist against load and feedback) |
| `amats check-seed` | `make check-seed` | `doc/seed_vs_op.md` (the seed model against the op, ac and slew benches at every corner of the limits; a miss not listed in `designs/ota_fc/seed_misses.toml` fails) |

The first three files and `doc/seed_vs_op.md` are generated and committed
with their generators. pytest holds the committed report equal to a fresh
run of `amats check-seed`, so a changed sizing, netlist or constants file
must be followed by `make check-seed` and a commit of the report.
`make build` writes the constants and the netlist into `build/` only. The
sign-off's rebuilt check requires the committed `cells/ota_fc.spice` to equal
`build/cells/ota_fc.spice`, which is why a changed sizing must be followed by
`make netlist` and a commit of the netlist. The same check compares
`data/sky130_square_law.toml` with `build/data/sky130_square_law.toml`, so a
change to the extraction or to the corners of
`signoff/ota_fc.limits.toml` must be followed by `make extract` and a commit
of the constants. The layout is not committed.

`make loads` runs `signoff extract` and then `amats loads`, which runs the
ac bench at loads from 0.5 pF to 2 pF and the feedback deck with five
networks at 2 pF on the rc-extracted netlist. It runs at every corner of
`signoff/ota_fc.limits.toml` and at ff_hot and fs moved to 125 C and
1.62 V, two ngspice runs at a time (90 runs in 5.0 min at 79d35aa), so CI
leaves it out. The datasheet's application notes are read from its report,
and pytest holds the report's schematic digest equal to that of the
committed netlist, so a changed sizing must be followed by `make loads` and
a commit of `doc/loads.md`.

`make size` runs ALC-PSO at the seed in the make variable SEED (2 unless
given, the seed whose plain-diode sizing the committed vector starts from)
with JOBS ngspice runs at a time (every core unless given), and takes
43 minutes with JOBS=2 on two cores of their own (SEED 2, at 0686b50), so no
CI target calls it. Its particle is the lead reference's
specification vector with three channel lengths and the core's K, in a box
whose SR, UGB, VIC(min), VOUT(min) and VOUT(max) edges come from the
specification's rows and ranges. The sizing problem in
`amats.optimize.problem` turns a particle into a seed vector. Stage one
simulates each candidate's operating point at the twelve named corners
(the specification's seven, the project's three and the held case at
ss and ff, 27 C), holding its margins, supply current, the gain at both
output ends and a slew estimate of each edge from that corner's currents;
a candidate that passes goes on to the 25 crossings of supply and
temperature ends (each phase runs one ngspice process for each process and
passive set, which changes temperature and supply between its corners
without a reset), then to its loop gain at six corners, and then to its
slew at the same six and its noise at two, before its area counts. The vector file names the optimiser, its
coefficients, the seed, the start and the run that made it, and
`make seed` gives the committed sizing from it.

ALC-PSO takes the lead reference's c1 = 0.12 and c2 = 1.2 unless
`amats size --coefficients standard` gives c1 = c2 = 1.49445, and
`--seed-particle` starts its swarm with the seed-model particle of the
specification's own targets. `make compare` runs ALC-PSO with both
coefficient pairs at the seeds in ALC_SEEDS (1 to 5) and HBPSO and DE at
those in SEEDS (1 to 3), cold-started and with the same budget, RUNS runs
at a time with JOBS ngspice runs each, and writes the feasible share of
each into `doc/compare.md`. The share is a score and gates nothing.

The constants file holds one table for each corner of the specification,
fitted with that corner's process section, temperature and resistor corner.
`amats seed` reads the tt table. `amats extract` runs two single-threaded
ngspice runs at a time, which `--jobs N` changes, and prints the time that
it took.
