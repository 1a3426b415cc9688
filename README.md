# Zith

Zith is a standard-cell library for the IHP SG13G2 open PDK: NULL Convention Logic threshold gates with
hysteresis, and the wide and-or-invert, or-and-invert, NAND and NOR gates that dual-rail logic needs and
the kit lacks, drawn on the kit's own cell template so that they abut the kit's cells and run through
OpenROAD-flow-scripts (platform `ihp-sg13g2`) beside them. The cells so far; each area is the committed
LEF's (views/zith.lef, which `make regen` writes, last changed at commit ddcbfeb), each device count the
hand CDL's, each kit-built area the kit's typ_1p20V_25C Liberty areas of its cells (as
`python -m zith.views.datasheet` sets them beside ours); tests/test_09_views_docs_runs.py compares each
with those files:

| cell | what | devices | area | kit-built equivalent (area) |
|---|---|---|---|---|
| `zith_th22_1` | TH22, a 2-input Muller C-element, static | 12 | 16.33 µm² | 2 × nand2 + o21ai, fed back (23.59 µm²) |
| `zith_th22n_1` | TH22 with an active-high `RST` that forces Y = 0 (NULL) | 14 | 18.14 µm² | that loop + nor2b (32.66 µm²) |
| `zith_th22d_1` | TH22 with the same `RST` forcing Y = 1 (DATA) | 14 | 19.96 µm² | nand2 + o21ai + nand3b, fed back (29.03 µm²) |
| `zith_th23_1` | TH23 (2 of 3) with hysteresis, static | 20 | 29.03 µm² | a22oi + or2 + o21ai + nand2, fed back (36.25 µm²) |
| `zith_th33_1` | TH33 (3 of 3) with hysteresis, static | 16 | 19.96 µm² | nand3 + or2 + o21ai + nand2, fed back (34.47 µm²) |
| `zith_a32oi_1` | Y = !((A1&A2&A3) \| (B1&B2)), the kit's pin names | 10 | 14.52 µm² | and3 + a21oi (21.77 µm²) |
| `zith_a31oi_1` | Y = !((A1&A2&A3) \| B1) | 8 | 12.70 µm² | nand3 + nor2b (18.14 µm²) |
| `zith_a33oi_1` | Y = !((A1&A2&A3) \| (B1&B2&B3)) | 12 | 16.33 µm² | 2 × nand3 + and2 (27.22 µm²) |
| `zith_o31ai_1` | Y = !((A1\|A2\|A3) & B1) | 8 | 12.70 µm² | nor3 + nand2b (18.14 µm²) |
| `zith_o32ai_1` | Y = !((A1\|A2\|A3) & (B1\|B2)) | 10 | 14.52 µm² | or3 + o21ai (21.77 µm²) |
| `zith_nand5_1` | Y = !(A&B&C&D&E) | 10 | 12.70 µm² | nand4 + nand2b (19.96 µm²) |
| `zith_nor5_1` | Y = !(A\|B\|C\|D\|E) | 10 | 14.52 µm² | nor4 + nor2b (19.96 µm²) |

Each cell is data (`cells/<cell>/cell.json`: pull networks, pins, widths, state table or function, reset,
kit-built equivalent) plus a hand-written netlist (`cells/<cell>/<cell>.cdl`). The layout is generated from
the pull networks alone; every view is derived from the layout or from simulation of its extracted netlist,
and checked against the kit's own sign-off decks and a second LVS (Magic and netgen). Each cell has a
datasheet (`cells/<cell>/datasheet.md`) that opens with its size and pins (from the LEF) and a line per
corner (worst delay and output transition within its max_capacitance, switching energy, mean leakage,
from the Liberty), and sets it beside its kit-built equivalent, measured by the same benches in the same
run.

## How a layout is made

`python -m zith.pcell.generate <cell>` (`make gds` for all):

1. **Rows** (`zith/pcell/placement.py`): every order of straight gates that holds each nMOS and pMOS
   device once, sharing diffusions where the nets allow, fewest diffusion breaks first.
2. **Lattice** (`zith/pcell/grid.py`): Metal1 nodes half a Metal1 pitch apart, gates halfway between
   node columns, strips placed for the most contact rows; every spacing it uses comes from the kit's rule
   values (`zith/rules.py`).
3. **Exact router** (`zith/pcell/route.py`): for one row at one width, a SAT problem (CaDiCaL through
   PySAT, one thread) that chooses the gate columns (gaps grow where a contact or crossing needs room),
   the contacts, one poly pad per group of joined gates (either side of its gate, any row between the
   strips) and every Metal1 node's net, with the rules as clauses. It answers with a route, a proof that
   none exists, or UNKNOWN when its conflict budget runs out.
4. **Search** (`zith/pcell/generate.py`): from the narrowest width the gate columns allow, the most
   promising rows race at each width (turns of conflicts that double); the first route wins, otherwise
   the cell widens by one site. Limits are counts in `spec/generator.json`, so the same cell data gives
   the same GDS byte for byte.
5. **Polish and check** (`zith/pcell/polish.py`): stray Metal1 dropped, each net rerouted by shortest
   paths where that is shorter, more contacts per diffusion where they fit, then the rules read a second
   way on the result. **Draw** (`zith/pcell/draw.py`): pins as rectangles on Metal1.pin with the label in
   one, on a routing-grid point.
6. **Pin access** (`zith/pcell/access.py`, `zith/pcell/router.py`): every pin must take a Via1 at each
   of the seven offsets at which the platform's Metal2 tracks cross a placed cell. The generator's model
   asks that of the drawn route first; where it passes, OpenROAD's own `pin_access` is asked on the
   route's LEF abstract (`zith/pcell/abstract.py`, the abstract the LEF view is written from), the cell
   placed at every offset, upright and flipped. A pin either refuses takes a via landing (a run of its
   Metal1 with room for the via pad) and the search runs again from the width reached; the set of
   landing pins only grows, so the repair ends within one search per pin, and a pin refused with its own
   landing stops the generator with one line. The search report (`<cell>.search.json`) holds each round:
   its landing pins, the model's missing offsets per pin and the pins OpenROAD refused. OpenROAD must be
   on PATH for `make gds`.

`make bench` prints each cell's generation seconds on one core, solver conflicts and width in sites,
beside its width goal and the kit cell that goal is scaled from (`spec/widths.json`, e.g. the kit's
nand4_1 for an 8-device cell).
`gate_order` in a cell.json (e.g. `"A B B A = Y # Z"`, `#` a break, `=` a widened diffusion) still fixes
the order by hand; no cell uses it.

## How a cell is characterised

`python -m zith.views.liberty --corner <corner> [<corner> ...] --out-dir <folder>` writes one Liberty
per corner, `zith_<corner>.lib`, holding every cell, from ngspice runs on the extracted netlists that
`make pex` wrote (`build/pex/<cell>/`, one extraction per cell, shared by the corners; `--netlist cdl`
takes the hand CDL). `make liberty` takes the same method a cell and a corner at a time:
`python -m zith.char.characterise --part` characterises one cell at one corner on its extraction (made by
`python -m zith.signoff.pex <cell>`) into a part (`build/views/parts/<corner>/<cell>.json`), and
`python -m zith.views.liberty --assemble` writes a corner's Liberty from its parts, so a changed cell is
characterised again alone. The characteriser (`zith/char/`) extracts nothing and writes no Liberty: it
runs on the netlist file it is given, and the views stage writes what it measured. Both print a line per
ngspice process done (phase, done out of total, the slowest so far). The method's numbers are
`spec/char.json`'s, each with the measurement behind it:

1. **Logic** (`zith/logic.py`, `zith/char/benches.py`): from cell.json alone, the next output of every
   input state (statetable or `function`), the reachable stable states, the walk from all inputs at 0
   that visits them one input change at a time, the arc edges in each side-input case and the hidden
   edges (an input edge that moves no output).
2. **State walk**: one run per cell and corner takes that walk (fastest table slew, smallest load) and
   reads every node of the expanded netlist at the end of each step: the cell's state in each context,
   with the charge a short walk from all inputs 0 leaves on floating nodes.
3. **Edge runs**: every arc edge at every table point and every hidden edge at every slew (smallest
   load) is one run that starts from its state (every node held at the walk's voltage through the DC
   point, released at t = 0), ramps one input and lasts the ramp plus a settling time that grows with
   the load (every output must be at its level at the end); where several
   side-input cases sensitise an edge (a32oi's B1 has 7), every case is run at every point. ngspice's
   truncation-error control places the time steps (reltol × trtol 1e-5 for timed runs, 1e-4 for hidden
   ones, the KLU solver); energies and input charges come from integrators in the circuit, whose charge
   does not depend on the steps; crossings are placed on the cubic through the four time points around
   them (`zith/char/waveform.py`). A leakage walk holds every reachable state 100 µs.
4. **Decks** (`zith/char/deck.py`, the one writer of the characteriser's decks): a deck holds up to 150
   runs from one or more states (`alter` and `alterparam` between runs); `zith/char/ngspice.py` only runs
   decks, one ngspice thread each, as many at once as this process may use cores
   (`os.sched_getaffinity`: `taskset -c 0,1` makes a 2-core run).
5. **Liberty** (`zith/views/liberty.py`): TH cells as `statetable` + internal node + `state_function`;
   combinational cells with `function`; every arc `combinational` with the logic's unateness (the reset
   arc of th22n too: OpenSTA disables `clear`/`preset` arcs by default); `max_capacitance` 0.3 pF or less
   where the output transition would pass `default_max_transition`. In the kit's terms:
   - an arc edge that several side-input cases sensitise gets a timing and an internal_power group per
     case (`when : "(A1 * !A2)"`, `sdf_cond : "(A1 == 1'b1 && A2 == 1'b0)"`, as the kit's a21oi B1), and
     a default group whose timing tables are the slowest case at each point and whose power tables
     are the cases' mean;
   - leakage is the power drawn from VDD and from every input held high;
   - pin capacitance is the input's charge from the start of its ramp until it reaches 50 % of VDD,
     over 0.5 VDD, at every table point of every case and every hidden edge (mean, and min..max as the
     range);
   - internal power is the same on both edges: VDD × the mean of the charge drawn from VDD and the
     inputs held high and the charge into VSS, less ½ C VDD² per moved output and the leakage;
   - the header's defaults (`default_input_pin_cap`, `default_max_capacitance`,
     `default_max_fanout`, ...) are the kit Liberty's.

   The module text of `zith/char/characterise.py` states each convention with the calibration figure
   it reaches.

## Calibration against the kit: `make calibrate`

`python -m zith.views.calibrate --corner typ|slow --out FILE [--compare] CELL...` characterises kit cells
with the characteriser as it is (each extracted from the kit's layout by `zith.signoff.pex`, its logic
read from the kit Liberty, at the kit corner's own process, supply and temperature from
`spec/corners.json` "calibration") and writes our Liberty of them; `--compare` sets every entry of it
beside the kit's Liberty point by point (every `when` group, every leakage state) and judges each entry
type's median |deviation| and worst point against `spec/limits.json` "calibration", whose reasons give
the figures measured. `make calibrate` runs sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_a21oi_1 at both
corners; `tests/test_07_char_calibrate.py` does the same in CI and moves each limit's term just past its
edge on both sides. Figures (median |deviation|, worst point; typ / slow) from
`python -m zith.char.calibrate --corner typ|slow --compare sg13g2_inv_1 sg13g2_nand2_1 sg13g2_a21oi_1` (now
`python -m zith.views.calibrate`, the same code in the views stage) on the working tree that became
commit 2c30e62 (the figures behind `spec/limits.json` "calibration"):
delay 3.5 % / 3.3 %, worst +15.2 % / −13.2 %; transition 3.5 % / 1.7 %, worst −22.4 % / −23.9 %;
pin capacitance 6.0 % / 6.2 %; leakage 4.4 % / 0.9 %; rise_power 16 % / 17 %, fall_power 26 % / 27 %,
their sum +15 % / +16 % (the kit's power tables fall with load at 0.3 pF).

At four table points of every cell at tt, every figure agrees within 0.5 % (or a small absolute part,
for figures near zero) with a run whose time-step bounds and truncation-error tolerance are 16 times
tighter (tests/test_07_char.py; the leakage walk refined for zith_th22_1 only). CI writes both default
corners' Liberty afresh with the writer `make regen` uses and compares every figure of every cell with
the committed files (within 1 % or 0.5 ps; every other line equal; tests/test_08_liberty.py).
`make bench-char` prints the core-seconds per cell and corner against the goal of `spec/char.json`:
43.8 on average (zith_th22_1 22, zith_th22n_1 36, zith_a32oi_1 57, zith_th23_1 59; ngspice, the
extraction's share and the characteriser's own Python) by `python -m zith.char.bench --processes 4` at
commit 47a0995 on an 8-core machine, against about 250 before (issue 14's measurement; `UNMET.md`
holds the goal of 30).
`make bench-char` extracts each cell afresh and then runs `python -m zith.char.bench --netlists
build/char/bench_pex`, which reads the extractions' core-seconds back from the run's cost ledger.
`python -m zith.char.bench --netlists DIR --finer` prints each entry type's largest deviation from the 16 times finer
run at tt; at commit 47a0995 (`--processes 2`): delays 0.16 %, transitions 0.22 %, switching power
0.14 % (3.8 % on a32oi's B1 fall_power at (0, 0), −5e-5 pJ, 2e-6 pJ from the finer run: within the
absolute part of the tolerance), hidden power 0.37 %, pin capacitance 0.05 %, leakage 0.03 %.

An independent bench (`zith/crosscheck/`) shares no code with the characteriser: it has its own deck
writer, measurement, logic reader and Liberty reader (liberty-parser), and checks every entry type at
table points (0,6), (6,0), (3,3) and (0,0), every side-input case and the default group, against tolerances in
`spec/limits.json`. Hold (`zith/char/hold.py`):
every TH cell keeps both held states against a stated disturbance current (`spec/hold.json`) in every
process corner, and copies with one hold chain cut lose theirs. The vector files of
`tests/cases/sim/<cell>/` drive ngspice on the extracted netlist, ngspice on the kit-built equivalent and
Icarus on `views/zith.v`, which must agree at every step.

## Across temperature: `make sweep`

`make sweep` (after `make pex`: `python -m zith.char.sweep`, then `python -m zith.views.liberty --sweep
build/sweep`) takes every catalogue cell, on the extraction `make pex` wrote (copied into
`build/sweep/pex/<cell>/`; the sweep extracts nothing itself), through the five processes at
−40, 27, 125 and 150 °C of `spec/corners.json`'s sweep, as independent jobs of one cell, one corner and
one bench each (`zith/char/sweep.py`). The kit's corners stop at 125 °C: at 150 °C its models are used
past that range.

| job | what it measures | cells |
|---|---|---|
| `liberty` | the cell characterised on its extracted netlist, as `make liberty` does | all |
| `hold` | both held states against the stated disturbance current over the stated interval (`spec/hold.json`), and the largest DC current each withstands | state-holding |
| `null` | the state after the return to NULL: after every DATA wave (every set of inputs that sets Y = 1), the inputs return to NULL one at a time in every order; Y must stay DATA after each partial return and reach NULL only when the last input leaves, each state held for the stated interval against the stated current (`zith/char/hysteresis.py`) | state-holding |
| `vmin` | the lowest supply at which hysteresis still holds: both held states (output and state node) distinct and stable over the interval against the stated current, by bisection on VDD from `spec/sweep.json`'s floor to the corner's supply, to its resolution (5 mV) in a stated count of runs (10); compared, never a pass mark | state-holding |
| `vmin_kit` | the same bench on the kit-built equivalent (its state net named in cell.json) | state-holding |
| `loads` | delays against load at tt 27 °C, ours and the kit-built equivalent's, both on their schematic netlists (as the datasheet's kit comparison: the kit-built equivalent has no extracted netlist) | all |

Jobs run `JOBS` at once (`make sweep JOBS=2`; default: one per core this process may use), each in a
worker process with a run folder of its own (`build/sweep/runs/<kind>/<cell>/<corner>`) and one ngspice
thread. A line per job done says how many are done out of how many, and the slowest so far. Each result
(`build/sweep/jobs/<kind>/<cell>/<corner>.json`) records the digest of what it was made from: the
extracted netlist, cell.json and the CDL, `spec/` (reasons left out), the code its kind of bench runs,
the corner. A rerun skips every job whose digest is unchanged; a failed job does not stop the others,
and a rerun retries only what is missing. Then the sweep writes the results of each cell
(`build/sweep/cells/<cell>.json`) and the cross-cell table `build/sweep/summary.md` (the lowest holding supply per temperature, worst process
named, ours beside the kit-built equivalent's), and the views stage writes a Liberty per corner from the
Liberty jobs' results (`build/sweep/zith_<corner>.lib`). `make regen` commits each cell's results as
`cells/<cell>/sweep.json` and draws the datasheet's images from them (`zith/views/plots.py`: delay,
withstood current and lowest holding supply against temperature, delay against load beside the
kit-built equivalent, the layout with the kit's layer properties); every datasheet carries the
per-temperature tables and names the sweep run that made them. CI cannot run the whole sweep in its
hour: it runs every bench of one corner (`spec/sweep.json` ci_corner, ss 1.08 V 150 °C, the kit's models past their 125 °C range) for zith_th22_1
and compares the figures with the committed ones (`tests/test_07_char_sweep.py`); it checks that each
image was drawn from the committed results and today's layout (`tests/test_09_datasheet.py`).

What it costs (the whole sweep of the four cells: 324 jobs, 20 Liberty files; of the ten cells since issue 20: 450 jobs; of the twelve since issue 21: 652 jobs):

| run | workers | sweep wall | extractions | slowest job | core-seconds |
|---|---|---|---|---|---|
| `python -m zith.char.sweep --workers 8`, commit d976c6f, this 8-core machine alone (the run of the four cells' results until issue 20) | 8 | 531 s (8.9 min) | 28 s | 43 s (liberty, zith_th23_1, fs −40 °C) | 4018 (user + system) |
| the same at commit 683715c, before the `loads` job also ran ours on the hand CDL | 8 | 466 s (7.8 min) | 23 s | 32 s | 3533 |
| `taskset -c 0,1 make sweep JOBS=2` on a clean clone of commit 44370f5, empty HOME, while another run used the other six cores | 2 | 1908 s (31.8 min); the whole `make sweep` with its setup and GDS 36.0 min | 21 s | 51 s (null, zith_th23_1, fs 27 °C) | 4040 for the whole `make` |
| `make sweep JOBS=8` at commit c6f07b2, the ten cells (the run of the committed results: 406 jobs, 44 more taken from a first run at 5 workers, stopped), on this 8-core machine beside the char-stage tests and a 2-core CI run, so not alone: its seconds are high | 8 | 62 min for the 406 jobs | – | 702 s (liberty, zith_a33oi_1, sf 125 °C) | 34 932 s of the jobs' own time (liberty 29 570, of which zith_a33oi_1 10 439, zith_o32ai_1 4 422, zith_a32oi_1 4 346; the five other combinational cells 1 540–1 720 each) |
| `make regen JOBS=8` at commit bd13cc1 (its sweep `python -m zith.char.sweep --workers 8`), the twelve cells, every job run again (the committed results), on this 8-core machine beside test runs of one to eight processes at a time, so not alone | 8 | 3420 s (57.0 min) for the 652 jobs | – | 554 s (liberty, zith_a33oi_1, tt 27 °C) | not read |

The jobs' own seconds at commit d976c6f, by kind (jobs, seconds in all, the longest): liberty 80, 1858 s,
43 s; null 60, 744 s, 37 s; vmin 60, 650 s, 18 s; vmin_kit 60, 514 s, 14 s; hold 60, 181 s, 5 s; loads 4,
45 s, 16 s; 3992 s in all, about 1000 core-seconds per cell (the same machine gives 10-15 % more or less
from one run to the next). The runs at 683715c (8 workers) and 44370f5 (2 workers, clean clone) gave
the same figures (every corner of every cell within the comparison of `tests/test_07_char_sweep.py`,
and the same summary.md); the run at d976c6f gave them again, but for the delays against load, which
now come from the hand CDL.

### On a cluster

The jobs are independent, so an existing engine runs the same ones. On a shared filesystem:

```
make pex && python -m zith.char.sweep --prepare      # the extractions, once (a minute on one core)
python -m zith.char.sweep --list > jobs.txt           # one job id a line
# SLURM: one array task per job, one core each
sbatch --array=1-$(wc -l < jobs.txt) --cpus-per-task=1 \
  --wrap 'python -m zith.char.sweep --job "$(sed -n ${SLURM_ARRAY_TASK_ID}p jobs.txt)"'
python -m zith.char.sweep --assemble                  # after the array: results, summary.md
python -m zith.views.liberty --sweep build/sweep      # and the Liberty of each corner
```

With Dask, `client.map` over the ids, each task calling `zith.char.sweep.run_job(parse_job(id))`
(or the `--job` command), then `--assemble`. When it pays: the jobs add up to about 4000 core-seconds for the four cells (about 1000
per cell), the longest takes 30-50 s and a job's start 0.4 s; on N cluster cores the sweep takes about
the extractions (20-30 s) + max(4000 s / N, the longest job) + the assembly (1.5 s) + the queue's wait.
For the four cells that is 9 minutes on 8 local cores against 1.7 minutes and the wait on 64 cluster
cores; for the 24 cells the library owes (about 24 000 core-seconds), 50 minutes on 8 local cores
against 7 minutes and the wait on 64. So the cluster pays when its queue waits less than about 7
minutes today, and less than about 40 minutes once the library stands.

## The front door: make

```
make        # install what is missing into .venv, build the layout and the views at tt 1.20 V 27 °C and ss 1.08 V 125 °C
make test   # the tests, stage by stage: views read, front door, template, pcell, DRC, LVS, routed blocks, PEX/sim, Liberty/char, views, spec
```

The kit is found through `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`); without it every target and test stops with
a line that starts with `nokit:`. ORFS is found through `FLOW_HOME`. Kit tools need `PDK=ihp-sg13g2`
(the Makefile exports it).

Every file `make` builds is a target whose prerequisites are the files it is made from: a cell's GDS
(`build/gds/<cell>.gds`) its cell.json, the generator's modules, `spec/generator.json`, `limits.json`
and `template.json`, the kit's rule deck and layer table, and what OpenROAD's pin access reads (the kit's
LEF, the platform's tracks and routing layers); its extraction (`build/pex/<cell>/`) the
GDS, the hand CDL and klayout-pex; a Liberty part (one cell at one corner) the extraction, the
characteriser's modules, its spec files and the kit's models and Liberty; the Liberty of a corner its
parts and the cells' areas; the LEF every GDS; the Verilog the tt Liberty. So a second `make` with
nothing changed says "Nothing to be done", a changed cell.json rebuilds that cell's GDS, extraction and
parts and the files assembled from every cell, and a changed module rebuilds only what runs it.
`tests/test_00_front_door.py` checks both with `make -q` and `make -n -W`, and
`tests/test_08_views_make_reads.py` checks each rule against the files its recipe opens (under a Python
audit hook) and the modules it imports. `make -j N` is safe (a run folder per recipe); `JOBS` sets the
ngspice processes of one Liberty part (default: one per core this process may use), so `make -j 4 JOBS=2`
shares 8 cores. Measured on this 8-core machine, otherwise idle, at commit d6cabae after a full `make`:
a second `make` 0.12 s ("Nothing to be done for 'all'"); after `touch cells/zith_a32oi_1/cell.json`,
`make` 33 s wall (74 core-s: its GDS, extraction, two parts, both Liberty files, the LEF and the
Verilog) and `make -j 2 JOBS=4` 25 s; after `touch cells/zith_th23_1/cell.json`, `make` 276 s, nearly
all of it the generator's search for zith_th23_1 (see `UNMET.md`). The rebuilt views were byte for byte
the committed ones.

`make` writes nothing outside the checkout: pip's, KLayout's and matplotlib's caches, the XDG folders
and Python's scratch files (`TMPDIR`) go under `build/`; pip shows its progress on a terminal.

Other targets: `make gds` (layout only) and `make pex` (the extractions), each asked alone running one
generator or extraction per core this make may use (`nproc`, so `taskset -c 0,1 make gds` runs two;
a `-j N` of the caller's own wins), `make views` (`lef`, `liberty`,
`verilog`), `make sweep` (every cell at all five processes at −40, 27, 125 and 150 °C, the last past the kit's 125 °C range, see above),
`make bench` and `make bench-char` (the generator's and the characteriser's costs), `make cost` (the
cost ledger of the last runs), `make block` (every design under `block/` through ORFS, signed off and
timed), `make regen` (the only target that rewrites the committed views), `make clean`. CI runs
`.ci/run`, which installs what is missing, prints `UNMET.md` and the core count, and runs `make test`
with each stage's wall time. Its first stages take seconds: `parse` reads every committed view with the
tools that read it (`python -m zith.views.readable`: each Liberty with the project's reader and `sta`,
the LEF with klayout.db and a check that every MACRO has its END, the Verilog with `iverilog`) and says
the file, the line and the tool's message (the tt Liberty cut after line 1104:
`views/zith_tt_1p20V_27C.lib:1105: sta: Error 164: syntax error`, and the project's reader's line), before any flow runs; `front` checks the Makefile's graph and the errors below.

**Regenerating the committed documents.** `make regen` rewrites views/ and each cell's sweep.json,
datasheet and images. A datasheet names the run that wrote it, the command and the commit (git's HEAD),
and that commit must hold every file its figures are made from (`zith.views.datasheet.sources`: what
make's database reaches from the layouts, the extractions, the views and the sweep, the zith modules the
writer imports and the spec files a figure may come from); each table from the sweep names the sweep's
run the same way. A commit cannot name itself, so: commit the sources, run `make regen`, commit what it
wrote. The writer refuses, with one line and nothing written, when a source differs from HEAD in the
working tree or git does not track it (no commit holds it), or when the sweep's results name a run made
on changed sources (`<hash>-dirty`); without git (a tarball) the head says so instead of a commit.
`tests/test_09_datasheet_runs.py` fails when a datasheet names no run, or a commit that does not exist or
does not hold its sources as they are now (a source changed since: run `make regen` again);
`tests/test_09_views_docs_runs.py` fails when a table of this README or of a block's README that holds
figures names no command and existing commit.

**Errors.** Every command (`python -m zith.pcell.generate`, `zith.char.characterise`, `zith.views.*`,
`zith.block`, `zith.signoff.*`, `zith.kit`, …) ends a bad input with one line on stderr and exit 2: the
project's own errors (a missing kit: `nokit: PDK_ROOT is not set`; an unknown cell, naming the known
ones; a malformed network string: `error: cells/<cell>/cell.json: unbalanced '(' at column 3 of
pull-down of stage Z`; a bad option) print their message, and a traceback only with `ZITH_DEBUG=1`. A
run that fails leaves no empty folder behind.

## CI on 2 cores

CI must end within 60 minutes on a 2-core machine (`taskset -c 0,1 .ci/run`; `spec/ci.json` ci_wall_s),
and `spec/ci.json` allows the whole run 800 core-seconds plus 200 per catalogue cell (a cell whose
generation stands in `UNMET.md` as slower than the generator's goal, 60 s in `spec/generator.json`
generation_goal_s, adds its seconds beyond it). Most of a lone cell's sign-off cost was the
kit tools' start-up, so the stages start them far fewer times:

- **One kit DRC run for many copies** (`zith.signoff.drc.run_drc_batch`). Stage `drc` places the copies
  every subject is judged by (the clean cell; Metal1 and GatPoly spaces squeezed 5 nm under their rules;
  the abutment rows; Metal1 crowding the cell edge, alone and in rows) side by side, `signoff_batch_gap_um`
  (25 µm, beyond LU.a and LU.b's 20 µm) apart under one top cell, and runs the kit decks once
  (`--run_mode=flat --no_density`). A copy's verdict is the markers inside its own box; a marker in no
  box, a deck that did not finish or an unreadable report leaves every copy UNKNOWN. One cell's copies
  are also run one per run and must give the same verdicts rule for rule, and the Metal1 squeeze moved
  into the clean copy's box must break that comparison. The routed blocks' merged GDS and the squeezed
  spine are checked the same way, in one run.
- **One LVS run per tool for many copies** (`zith.signoff.lvs_batch`): each copy (a layout and a
  schematic, either possibly damaged) is a cell and a subcircuit of its own under one top, compared
  hierarchically. For the kit LVS (deep mode) a top-level label over each of a copy's labels makes its
  nets pins of its circuit, and PWell.block between the copies keeps their substrates apart; since the
  deck looks for a port mismatch only when every circuit matched, the batch looks for it in each matched
  copy by the deck's own rule. Magic extracts the same placement and netgen compares it with every copy
  kept whole (`-noflatten`), each copy judged from its own section. `tests/test_04_lvs_batch.py`
  compares every copy's verdict with one run per copy on zith_a32oi_1's fault list, for both tools.
- **Layouts and extractions side by side**: the tests make every layout with `make gds` and every
  extraction with `make pex`, one per core; every stage that simulates the intact layout reads that one
  extraction (`tests/conftest.py`). `tests/test_02_pcell.py` generates each cell again alone and compares
  the bytes.
- **The routed blocks share the stage's cores**: each ORFS step starts on an equal share of the cores
  among the flows still running (`zith.block.run_flows`), so gcd_zith's detailed routing takes what the
  finished flows leave. Each design has a core-second budget in `spec/ci.json`; `make cost` prints what
  each spent against it, and the test stages' core-seconds against the allowance, beside the projection.

What it cost, `taskset -c 0,1 .ci/run` on a clean clone with an empty HOME on this 8-core machine (the
other six cores idle), core-seconds from GNU `time` and, per stage, from `make cost`'s ledger:

| | commit b333fe6 (before) | commit 3d28ac8 | commit c6f07b2 (ten cells, issue 20; see below) |
|---|---|---|---|
| wall, core-seconds | 36.5 min, 3221 | 30.3 min, 2688 | 93.6 min, 8841 (test stages only) |
| pcell, drc, lvs | 319, 424, 146 | 350, 177, 55 | 897, 287, 78 |
| block (gcd_zith, ncl_add4, spine) | 740 (342, 313, 83) | 690 (306, 307, 74) | 1118 (483, 423, 102; every_cell 106) |
| pex, sim, char, views | 250, 147, 944, 163 | 253, 130, 803, 141 | 967, 166, 5174, 89 |

The run at c6f07b2 (`taskset -c 0,1 .ci/run` with KEEP_GOING=1 on a clean clone, empty HOME) was not alone:
a CI run on six other cores and the sweep ran beside it, so its seconds are high, the blocks' most of
all. Its char, views and spec stages failed on faults fixed since (the committed sweep results and
datasheets of the six new cells were not yet made, and the datasheet writer stopped at once), so its
views figure is low. Against 3d28ac8's run, which was alone, the six cells of issue 20 and the load beside them added
about 6 150 core-seconds to the test stages, 4 371 of them in the char stage (zith_a33oi_1 alone 1 812: six inputs, each with up to seven side-input
cases characterised at every point, afresh and by the independent bench).

The run is over its allowance and over the 60 minutes on 2 cores, and `make cost` projects 205 minutes
for 24 cells: `UNMET.md` says which stages hold it up.

## The PCell in KLayout

`ZithGate` (library `zith`, `zith/pcell/library.py`) draws a cell from its pull-network strings with
the same generator as `make gds`. The KLayout application runs it in a Python of its own (3.13 in
KLayout 0.30.8), not in `.venv`: `make setup` fills `.klayout-python/` (git-ignored) with what the
generator imports that the application lacks (`requirements-klayout.txt`: python-sat, at
requirements.txt's pin, built for Python 3.13). KLayout finds the checkout and that folder through
`KLAYOUT_PYTHONPATH`:

    export KLAYOUT_PYTHONPATH=$PWD:$PWD/.klayout-python     # from the checkout
    export PDK_ROOT=/path/to/pdks PDK=ihp-sg13g2            # the generator reads the kit
    klayout -e

Then, in the Macro IDE (or a script): `import zith.pcell.library as z; z.register()`, and place
`ZithGate` from library `zith` (Insert ▸ Instance, or `layout.create_cell("ZithGate", "zith", params)`).
A script places a catalogue cell with `z.place(layout, z.pcell_parameters(catalogue.cell("zith_th22_1")))`
(`from zith import catalogue`). KLayout catches what a PCell raises: with a main window, a malformed
network string is drawn as a text on the boundary layer (`zith error: unbalanced '(' at column 3 of
pull-down of stage Z`); in a batch run (`klayout -b -r`) `z.place` raises, so the run exits non-zero
with one line naming the column. KLayout 0.30.8 writes a layout whose only cell is a PCell variant as a
file with no cell: instantiate the variant in a cell of yours, or make it a plain cell
(`layout.convert_cell_to_static`), before writing. `tests/test_02_pcell_klayout_app.py` places
zith_th22_1 in the application on PATH and compares it, layer by layer, with `make gds`'s.

## Where things lie

| what | where |
|---|---|
| cell data, hand netlists | `cells/<cell>/cell.json`, `cells/<cell>/<cell>.cdl`, `cells/<cell>/datasheet.md`; hold-cut copies `cells/<cell>/<cell>.hold{0,1}_cut.cdl` (deliberately damaged copies of the hand CDL, written by `zith.char.hold.cut_copy`; the hold benches and the datasheet measure them) |
| cell logic | `zith/logic.py` (statetable or function, stable states, single-input walks, side-input cases) |
| the house order of the code | `zith/house.py`: the stages lowest first (base, rules, template, pcell, signoff, char, crosscheck, views, block), each importing only its own and earlier stages, sign-off, characterisation and the independent bench never each other; `tests/test_00_front_imports.py` walks every import of `zith/` against it |
| shared file formats (base) | `zith/netlist.py` (SPICE/CDL text: logical lines, `cdl_to_spice`, subcircuit ports and blocks, the .subckt line rewritten, devices, extracted capacitance per net, SPICE numbers and SI prefixes, where `make pex` writes), `zith/libertyfile.py` (the Liberty reader, `read_liberty`) |
| characterisation | `zith/char/`: `characterise.py` (runs, tables, the Liberty description, parts), `benches.py` (what to simulate, from the logic), `deck.py` (every deck of the characteriser, netlist expansion), `ngspice.py` (the runner), `waveform.py` (crossings and readings), `hold.py`, `kit_built.py` (kit-built equivalents and the comparison beside them), `compare.py` (committed against fresh Liberty, the finer-step check, monotony), `bench.py` (`make bench-char`); each runs on the netlist file it is given and imports nothing of `zith.signoff` or `zith.views` |
| independent bench | `zith/crosscheck/` (imports nothing from `zith.char` or `zith.views`) |
| tool runs at once | `zith/pool.py`: independent ngspice runs, one per core; many layouts in one kit DRC run (`zith/signoff/drc.py` `run_drc_batch`) and many compares in one LVS run per tool (`zith/signoff/lvs_batch.py`) |
| layout generator | `zith/pcell/` (network strings → rows → exact router → polish → drawing; `access.py` and `router.py`: a pin out of a Metal2 track's reach, by the generator's model or by OpenROAD's pin access on the route's abstract (`abstract.py`), gets a via landing and the row is routed again, until both reach every pin); `python -m zith.pcell.generate <cell>` writes `build/gds/<cell>.gds` and `<cell>.search.json` (what was tried); in KLayout, `import zith.pcell.library as z; z.register()` gives the PCell `ZithGate` in library `zith` |
| sign-off | `zith/signoff/`: `drc.py`, `lvs.py` (kit decks), `pex.py` (klayout-pex extraction, `make pex`), `pin_access.py` (OpenROAD's pin access at every Metal2 track offset, run by `zith/pcell/router.py`, as a verdict), `netgen_lvs.py` (Magic extraction with the kit's magicrc, netgen against the hand CDL), `xor.py`, `abut.py`; each returns a PASS/FAIL/UNKNOWN verdict |
| our choices, each with a reason | `spec/`: `template.json` (recorded from the kit GDS), `corners.json`, `rc.json` (RC set per corner), `sdc.json` (block constraints), `limits.json` (Liberty limits, tolerances of the gates), `hold.json` (disturbance, interval, temperature), `sim.json` (vector simulations), `generator.json` (search limits), `widths.json` (width goals per cell), `ci.json` (the CI's wall limit and core-second allowance, each routed design's budget, the gap between copies in one DRC run; no figure of a cell comes from it), `plan.json` (the library plan: every type in every drive, and the later releases; no figure comes from it either) |
| LEF abstract (committed) | `views/zith.lef` (use with the kit's `sg13g2_tech.lef` and `sg13g2_stdcell.lef`, which defines `CoreSite`) |
| Liberty (committed) | `views/zith_<corner>.lib`, e.g. `views/zith_tt_1p20V_27C.lib`, `views/zith_ss_1p08V_125C.lib` |
| Verilog model (committed) | `views/zith.v` (UDP with hysteresis and reset for TH cells, `assign` for combinational cells; specify delays from the tt Liberty: an `if (<sdf_cond>)` path per side-input case of the Liberty and `ifnone` with the default group's) |
| vector files | `tests/cases/sim/<cell>/*.vec` |
| layout GDS (generated, never committed) | `build/gds/<cell>.gds` (`make gds`); extraction `build/pex/<cell>/` (`make pex`) |
| freshly built views | `build/views/` (`make views`; Liberty parts in `build/views/parts/<corner>/`; `make regen` copies the views to `views/`) |
| corner sweep | `zith/char/sweep.py` (the jobs, their pool and digests, the assembly), `zith/char/hysteresis.py` (return to NULL, lowest holding supply); `build/sweep/zith_<corner>.lib` (`zith/views/liberty.py --sweep`), `build/sweep/cells/<cell>.json`, `build/sweep/summary.md`; committed per cell as `cells/<cell>/sweep.json` with the datasheet's images (`zith/views/plots.py`) |
| ORFS designs | `block/spine/` (a Muller ring), `block/ncl_add4/` (a 4-bit NCL adder pipeline with the four cells it was built with; its README says what it computes), `block/every_cell/` (every catalogue cell once between kit cells, no loop: a cell left out of it fails tests/test_09_block.py), `block/gcd_zith/` (ORFS's gcd with every combinational cell offered to synthesis), `block/common/` (the PDN and pre-floorplan scripts they share); each with config.mk, all but gcd_zith with constraint.sdc and Verilog, and loops.json where the netlist has loops; results under `build/block/` |
| routed blocks | `zith/block.py` (ORFS runs, sign-off of the merged GDS, the kit-built variant, OpenSTA per corner), `zith/loopfree.py` (the loop-free timing view built from loops.json, and its verdict), `zith/block_sim.py` (a block's Icarus testbench, judged from its summary line) |
| the run behind a generated document | `zith/provenance.py` (a document's sources from make's database and the writer's imports; whether a commit holds them) |
| deliberate test faults | `tests/faults/` (imported by the tests as `from faults import ...`): damaged copies of a layout (`layouts.py`), a CDL (`netlists.py`), the LVS fault list of one cell (`lvs_copies.py`), a Liberty (`liberty_entries.py`, located with `tests/liberty_tree.py`), a cell's kit-built equivalent (`kit_equivalents.py`) and a block's loop list (`loop_lists.py`); `tests/test_00_front_faults.py` fails on fault-making code under `zith/` |
| what the library owes (cells, figures, views, faults, later items) | `UNMET.md`, held to the library plan `spec/plan.json` by `tests/test_10_spec_unmet.py` |

## Packages

Python packages the project imports are listed once, in `requirements.txt` (pytest, klayout, numpy, pyyaml,
pandas, docopt, python-sat, liberty-parser, matplotlib, pillow), installed into `.venv`. klayout-pex (`kpex`, the cell extractor) needs Python 3.12 and
runs as a tool from its own venv `.venv-kpex` (`requirements-kpex.txt`); python-sat is installed once
more, built for the KLayout application's Python, into `.klayout-python` (`requirements-klayout.txt`, see
"The PCell in KLayout"); `make` installs all three.
The Liberty characteriser is our own (ngspice benches in `zith/char/`): LibreCell's `lctime` was not
available from the package registry, and CharLib does not run as shipped and cannot handle a
C-element, so neither is used. The independent bench reads Liberty through liberty-parser.
