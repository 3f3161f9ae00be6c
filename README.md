    python3 -m pip install -e . && vamatch run --kit sky130
    python3 -m pip install -e . && bash .ci/tests

# vamatch

The two lines above are the set-up of a fresh machine (ngspice, Magic, Netgen, KLayout on PATH,
the kits under `$PDK_ROOT`): the first installs the tool and runs the main job on its embedded
default — the current-mirroring-integration (CMI) unit cell on SKY130, sized, benched at the
table's corners (tt/ff/ss), laid out, signed off (DRC, LVS, extraction) and re-simulated — then
prints the specification table and the unmet list. The second runs the tests (`.ci/run` calls
it): `python3 -m pytest -q -rs tests` in two halves side by side, `-k "ihp and not (test_range_ends or test_resize)"` and the rest,
each with its own run folder (`.ci/tests`; the plain command runs the same tests in one process); they take the cell through the same chain on SKY130 and on IHP SG13G2. A test that needs a kit
absent from `$PDK_ROOT` (or a tool absent from PATH) fails with one line naming it ("missing kit:
..."); no test is skipped: a run that reports a skip or an xfail ends non-zero (tests/conftest.py), and
`.ci/run` also fails on a skip in pytest's summary line and runs the filed case `c-kit-skip` (copied
into `tests/fixtures/`: the IHP tests with only SKY130 under `$PDK_ROOT` must fail, not skip).

vamatch sizes the readout channel of scanning infrared line arrays: CMI unit cells, a TDI (N = 4)
switched-capacitor summing amplifier and a zero-current replica channel, on SKY130 and IHP SG13G2.

## Commands

    vamatch size cell|tdi --kit sky130|ihp-sg13g2 [--iin 1.2n,55n --tint 10u --cint 460f,920f]  # writes views/<kit>/
    vamatch size channel --kit K --iin 1.2n,55n --tint 10u --cint 460f,920f --offset 10m   # cells, stages, subtraction; C_OS to the offset target, or refused
    vamatch bench cell|tdi --kit K [--corners tt,ff,ss] [--netlist extracted.spice]
    vamatch bench channel [--kit K] --corners tt,ff,ss --mc 40 [--report]   # every kit with a channel view
    vamatch bench channel [--kit K] --noise [--frames F [--streams S]] [--report]  # noise (.noise, trnoise), lag
    vamatch layout cell|tdi --kit K [--corners tt,ff,ss]   # layout, checks, DRC, LVS, PEX, re-bench, report
    vamatch run --kit K                                # all of the above, then the spec
    vamatch spec [--runs runs/pytest] [--strict]       # the table, the bench inputs and the unmet list
    vamatch pelgrom --kit K --dev D [--out DIR] [--runs 200] [--seed 130813]  # AVT, Abeta from a pair's MC
    vamatch bench cell --kit K --mc 200 [--seed S]     # the cell's matching: Monte Carlo against prediction
    python3 benchmarks/speed.py --kit K                # ratios: cached gm/ID read / sweep, MC loop / processes

Defaults (currents, time, capacitors, corners of each kit) come from the `bench:` section of the
specification table (vamatch/spec/table.yaml), which a test holds against the brief's figures. A sized
design is benched at its own inputs, read from its view (the section "Resizing" below says which).
Not built yet (it stands in the unmet list): `layout channel` (the binding rows are after extraction).
`bench cell|tdi --netlist X` benches X (by its whole path; a missing file is refused in one line) with the
short bench an extracted netlist gets, and prints `netlist benched:` with the path; without it, the
schematic of the view. `pytest tests/test_bench_netlist.py` runs both through the command line on each kit
with a copy that cuts one capacitor array (the cell's MIM to half its units: the gain and the reset step go
up about 2.1 x; the amplifier's C_c to 3 of 7 units: its UGB about 2.1 x against 7/3 by hand) and holds
each deck to name X. `bench channel` without `--kit` benches every kit that has a channel view (`views/<kit>/channel_params.yaml`,
written by `size channel`): both kits as committed; `--kit` picks one.
`pelgrom` takes `--runs` as the customer writes it, draws a geometry (its run folder goes under
`$VAMATCH_RUNS`, default `./runs`); without `--out` it writes the view the sizing reads,
`views/<kit>/pelgrom_<dev>.yaml`. The four fits are committed there and, with their per-draw CSV,
in `tests/cases/`, each YAML naming its whole command. One of the five geometries is the cell's own device
(views/<kit>/cell_params.yaml), so a resized cell makes the fits stale: they are made again by their
`command` and the sizing re-run on them. `pytest tests/test_pelgrom.py` re-runs each case's command with
`--runs 40` (the draws of run i do not depend on the run count) and compares every column of its draws with
the committed first 40 of each geometry, and refits the committed CSV to its YAML: a stale case fails.
Bad input (unknown kit, device or corner, a non-positive current, a missing tool or kit, a kit
without a layout recipe, a mistyped number) gives one line on stderr and exit code 2, before any work
and without writing a view; every run has its own numbered folder under `runs/`, kept on failure.
Numbers are read as the field writes them (1.2n, 10u, 460f, 1meg) with, where the option has one, its
unit after the scale (460fF, 1.2nA, 10us); any other letter is refused (SPICE would drop it: 460q would
read 460 F). The sizing options also refuse values they cannot mean for this channel (vamatch/cli.py
RANGES): --iin 0.1 pA .. 1 uA, --tint 100 ns .. 10 ms, --cint 1 fF .. 100 pF, --offset 1 uV .. 1 V; the
counts (--mc, --seed, --frames, --streams, pelgrom's --runs) take whole numbers in their ranges.
`pytest tests/test_cli.py -k mistyped` walks every numeric option of every command with such inputs.
Those ranges are what the options accept, not what the sizing can meet: inside them `size cell` and
`size channel` either size (exit 0, a view) or refuse in one line naming the rule that fails (exit 2, no
view). Measured (`flow.size`, a script not kept, bisecting the low end with 55 nA on top): the cell sizes
down to 0.21 nA on SKY130 and 0.58 nA on IHP; below, no mirror length settles within its share of the
integration time at the smallest current (tau = tint / ntau; the gm/ID table holds no operating point for
the shortest lengths at 0.1 pA), and the refusal says so. --tint 100 ns is refused the same way; --cint
1 fF is refused (the out node's own parasitic is larger); --iin 0.5u,1u, --tint 10m and --cint 50p,100p
size a cell. A mirror unit is at most 10 um wide (`unit_w_max`, as the stage's): at 1 uA the settling rule
alone asked for 66 mm, past the SKY130 models' widest bin, and ngspice found no model. An operating point
the gm/ID table does not hold (a current density below its VGS = 0 end or above VDD) is refused
(`gmid.OffTable`), never clamped to the table's end. `pytest tests/test_range_ends.py` sizes both ends of
every range on each kit (`size cell`; `size channel` at the ends the cell sizes on SKY130 and at both ends of
--offset on each kit, its offset probes taken from the committed view), and
tests/fixtures/c-range-ends (run by .ci/run) holds 0.1p,1u and 0.1p,0.2p.

## Layout of the code

| folder | what |
|---|---|
| `vamatch/kits/` | one YAML file a kit: models, corners, devices, mismatch, the layout recipe (layers, rule values, rings, wells, cap plates and via stacks), sign-off decks, xschem symbols |
| `vamatch/models/` | gm/ID tables (one ngspice process a kit and corner, tt/ff/ss/sf/fs; cached in `~/.cache/vamatch` (`$VAMATCH_CACHE`; SKY130's lean model copies live there too, `benches/ngspice.py` lean) under a key that hashes the content of every model file the deck loads); the Pelgrom fit (`pelgrom.py`) |
| `vamatch/blocks/` | one module a block (`cell`, `tdi`, `channel`): its templates, sizing, benches, spec rows and report, for the ONE chain of `vamatch/flow.py` (size -> views -> benches -> layout -> checks -> DRC -> LVS -> extraction -> re-bench -> report) |
| `vamatch/sizing/` | the unit-cell sizing rules (gm/ID, bandwidth, Pelgrom: AVT from the committed fits) and the kits' MIM model; `matching.py`, the cell's mismatch predicted by hand analysis; `tdi.py` the stage; `channel.py` the channel around them, `channel_offset.py` its offset sigma from the fitted AVT and the switches' measured sensitivities, and C_OS sized to the offset target (`fit`); `cell_noise.py`, `channel_noise.py` the noise predicted by hand |
| `vamatch/templates/` | jinja2 SPICE and xschem: the cell, the gm/ID sweep, the benches |
| `vamatch/benches/` | batch ngspice runner and benches; `cell_mc.py`, the cell's fixed-seed Monte Carlo; `channel.py`, the channel's corner benches and Monte Carlo; `cell_noise.py` the input loop's `.noise`, `amp_noise.py` the amplifiers' in their loops with kT/C, `trnoise.py` the transient with trnoise sources, `lag.py` the loop's lag |
| `vamatch/layout/` | `placer.py`, the ONE kit-neutral placer (rows, common-centroid sequences with dummies, rings, cap array, tracks, spines, pins); a device module a kit (`devices_sky130.py`: Magic generators; `devices_ihp.py`: SG13_dev PCells in KLayout with the gate strap they lack); layout checks |
| `vamatch/signoff/` | DRC (Magic, KLayout sky130A_mr.drc, the IHP kit's run_drc.py), LVS (Netgen; the IHP kit's run_lvs.py), extraction (Magic) |
| `vamatch/spec/` | the specification table (`table.yaml`: rows, bench inputs), checker, unmet list. Every worst, least or greatest over corners and inputs goes through `spec.pick` (`worst`, `least`, `grid`): a figure not read at one corner (NaN from an unparsed line, None, or absent) makes the row NaN there, which every limit fails, never the worst of the rest; a verdict over rows (`flow.layout`'s ok, the CLI's exit) needs every row read and met (`spec.all_met`) |
| `views/<kit>/` | small committed views: sized parameters, schematic netlist, xschem schematic (the channel's with its symbols), out-node parasitic, Pelgrom fits |
| `benchmarks/` | `speed.py`: ratios, never seconds in a test |
| `reports/<kit>/` | short committed reports of measured figures, each naming in its header the whole command that wrote it (`unit_cell.md`: `vamatch layout cell --kit K`; `tdi_amp.md`: `vamatch layout tdi --kit K`; `channel.md`: `vamatch bench channel --kit K --mc 200 --report`; `noise.md`: `vamatch bench channel --kit K --noise --report`, whose transient column is the committed 21-frame long form tests/cases/trnoise_<kit>.csv, made by `vamatch bench channel --kit K --noise --frames 21 --report` (its zero-input case took 92 minutes on one shared core of this machine) and reproduced bit for bit in its first frame by every run). The tests render each again from the figures CI measures by the same steps and fail on any line that differs (tests/committed.py); `.ci/run` fails when the run leaves the work tree changed (`.ci/clean-tree`) |
| `tests/faults/` | the planted faults, each a DELIBERATE TEST BUG that a test applies to a COPY of the view it damages (a netlist, a GDS, a Pelgrom view): nothing under `vamatch/` builds a faulty design (see "Planted faults") |
| `tests/cases/` | inputs the project writes itself: Pelgrom draws, the channel's 200-run Monte Carlo (`channel_mc_<kit>.csv`, whose first 5 offsets CI's 5 live runs must reproduce run for run, and the gain columns of its first the one gain run CI runs), the channel's corner benches, every case at every corner (`channel_bench_<kit>.csv`, whose readings CI's short form must reproduce: four cases at each corner), the transient noise's frames (`trnoise_<kit>.csv`, whose first frame CI reproduces) |
| `tests/fixtures/` | inputs that others wrote, copied as filed: `c-kit-skip/` (check.sh), `c-units/` (check.sh) and `c-worst-of/` (check.py), each run by `.ci/run`, which fails when one fails |

## CI's time: 60 minutes on two cores

The brief allows `.ci/run` 60 minutes on two cores, and `.ci/run` fails past them (`.ci/in-time`, on its own
elapsed seconds: 3600 passes, 3601 fails; `pytest tests/test_cli.py -k over_an_hour`). A clean clone of an
earlier main took 7670 s (2 h 8 min) on a loaded machine; what it spent and what changed:

- The flows of each kit (the cell's and the amplifier's layout, sign-off, extraction and benches, the lag
  bench) ran up to three times a session: pytest sets a session fixture of the parametrized `kit` up again
  each time its order moves between the kits. tests/conftest.py `once` keeps each kit's result for the
  session.
- Every SKY130 deck spent 9 s loading the kit's library, nearly all of it in the legacy discrete models no
  device here uses; it loads a lean copy of its corner's sections in 0.15 s (section "Corners", below).
- The channel's Monte Carlo ran all 40 draws of the short form live, the gain cases (four transients a run)
  on each. CI now runs the first 5 draws' offsets and the first draw's gain cases, which must reproduce
  the committed long form (tests/cases/channel_mc_<kit>.csv, `vamatch bench channel --kit K --mc 200
  --report`, 200 runs, 40 with the gain cases) run for run: the offsets to 1 nV (`flow.mc_offset_reference`),
  every gain column to 1 nV and 1e-6 (`flow.mc_gain_reference`); a copy with one value moved, with fewer runs
  or with a run missing is refused (`pytest tests/test_channel.py -k reference`). The short form's figures
  (offset_3sigma_sch and mc_offset_agreement_short over 40 runs, the stretch rows tdi_gain_error_mc,
  nonlinearity_mc and starved_cells over its 40 gain runs) are the long form's first 40, as
  mc_offset_agreement is its 200. `vamatch bench channel --mc N` runs every run live, as before.
- The channel's corner benches ran every case (14 transients of the whole channel) at tt, ff and ss. CI runs
  four at each corner (`flow.bench_live`: the offset, the zero reference, cell 1 alone and all four at the
  largest gain input); every reading of those must equal the committed long form's
  (tests/cases/channel_bench_<kit>.csv, written by the same command), whose readings give the other cases and
  the figures (`flow.bench_reference`; a copy with one reading moved by 1e-6, a case or a corner missing, is refused:
  `pytest tests/test_channel.py -k bench_reference`). `vamatch bench channel` runs every case at every corner.
- The cascode trim's operating points (one ngspice process a corner, 245 points) are kept a process under a
  key without the cell's MIM lines (a capacitor is open there): sizings whose cells differ in their
  capacitors alone (the --cint pairs) share them (`pytest tests/test_resize.py -k trim_points`).
- One pytest process left one core idle about a quarter of the time (Magic, Netgen, the serial small decks;
  measured by sampling /proc/stat every 10 s during a run). README's test command, `.ci/tests`, runs the tests
  in two halves side by side, `-k "ihp and not (test_range_ends or test_resize)"` (IHP's tests but its range
  ends and resized sizings, which use no session flow) and the rest, each with its own run folder; their
  measured figures are merged for `vamatch spec`, and either half failing fails the command
  (`pytest tests/test_cli.py -k both_halves`).
- `size channel` refused a bad `--cint` only after sizing the cell (30 s a call).

Measured on this project's machine (2 cores a job; a busier host than the one of the earlier figures: one
SKY130 model load took 6.4 to 8.9 s here against KITNOTES' 5 to 8 s):

- `CI=true taskset -c 2,3 bash .ci/run` on a clean clone of b7de3e6 (the lean models, 10 live Monte Carlo runs,
  the corner benches' short form at ff and ss only), empty HOME, the machine's six other cores busy with
  ngspice for most of the run: 3990 s, 852 passed, `.ci/in-time` FAIL; the halves' pytest 3075 s (SKY130 and
  kit-free) and 3934 s (IHP).
- The same tests, each half alone on two cores of its own (`python3 -m pytest -q -rs tests -k ihp --durations=60`
  and `-k "not ihp"`, beside that run): 2957 s (IHP) and 1924 s. IHP's largest: the channel's noise benches
  (625 s, the transient's live frame of each case most of it), the channel's corner benches (325 s, tt running
  every case then) and Monte Carlo (231 s), the amplifier's flow (306 s), the cell's (140 s), the half-width
  input fault through layout and sign-off (145 s), the range ends (246 s).
- Then the channel's corner benches ran four cases at tt as at ff and ss, and IHP's range ends and resized
  sizings (381 s, no session flow) moved to the other half: `CI=true taskset -c 0,1 bash .ci/run` on a clean
  clone of that commit (50ef07d), empty HOME, the machine otherwise idle: 3247 s, 852 passed, `.ci/in-time`
  3247 of 3600 s; the halves' pytest 3092 s and 3186 s.
- Last, the Monte Carlo's live part went from 10 offset runs and 2 gain runs to 5 and 1 (about 300 s of
  ngspice on the two kits, by the runs' count); of that commit only `pytest tests/test_channel.py` was run
  (both kits, passed), not a whole clean-clone CI.

Where the limit cannot be shown: a run over 3600 s fails CI, whatever the machine. 50ef07d held it by 353 s on
a quiet host; the 3990-s run above, of more work on a busy host, was over it by 390 s, so on a host as busy CI
may still run past the limit.

## Corners: every deck proves the corner it claims

A bench's figure "worst of tt/ff/ss" counts only if its ff and ss decks really loaded the ff and ss models.
So every deck that loads models names the corner it is run at to `ngspice.run` (`corner=`; a deck that loads
models and names none is refused), and `ngspice.prove` checks the claim before the deck runs: one device of
each of the kit's MOS types (W/L 2/1 um, |VGS| = |VDS| = VDD/2) is read under the deck's own model lines, and
the reading must be nearest (root sum square of ln I/I_ref over the devices) the kit's reference at the claimed
corner of all its corners. The reference is the kit's models line at each corner, read once a process, and it
must move as the kit file says (`corner_moves`: ff above tt above ss for both types; SKY130 `sf` fast-N /
slow-P, IHP `sf` slow-N / fast-P). A deck that loads another corner's models fails with one line that names
the corner it read as. Each bench records the readings per corner (`corner_probe` in its figures:
figures.json of the run folder), and the Monte Carlo decks (the corner's mismatch twin) read as their corner.

What is and is not the same deck: the probe is a second deck beside the bench deck in its run folder
(`<name>.corner.sp`), made of the bench deck's model lines verbatim (every `.lib`, every included file that
holds models rather than subcircuits, `.temp`, the temperature options). It is not inside the bench deck: two
isolated devices added to the SKY130 tt cell bench deck moved its zero-input offset from 1.30575 to 1.30641 mV
(ngspice's Newton path follows the matrix; measured once by a script not kept), which would move every
committed figure, and the committed transient-noise long form could not be re-run to match. A `.param` line
of the bench deck is not carried over (no bench sets a model parameter that way). The reading of one probe
text is cached for the process, so a kit pays its model load once a corner, not once a deck; the probe's
processes are not counted by `ngspice.counting`.

What SKY130's decks load: the kit's models line names `sky130.lib.spice <corner>`; every deck (bench, probe,
gm/ID sweep, the trim's operating points) loads instead a copy of that corner's section and its mismatch twin's
(tt and tt_mm) without the includes of the library's "Legacy discrete models (RF, vpp caps, SONOS, and SRAM)",
the lines under `corners/` and `rescap/` (the kit file's `models_skip`; `benches/ngspice.py` `lean` writes the
copy once into the cache, `$VAMATCH_CACHE` or `~/.cache/vamatch`, its other includes made absolute into the
kit). None of the project's devices is among what it drops: the two g5v0d10v5 FETs and the MIM cap are in
`continuous/`. ngspice reads the includes of every section of a library, used or not; a deck's model load was
9.2 s with the library, 2.4 s with every section lean, 0.15 s with one (one core, measured once by hand with a
one-device deck). `pytest tests/test_corners.py -k lean` holds the copy to the library: each of the five
corners and the tt and ss mismatch twins (three draws, setseed 42) read every current of both FETs at two
geometries and the MIM cap's charge to 12 digits, equal; a copy that drops nothing or lacks the section is
refused, and one that drops the FET models leaves the probe nothing to read. The whole-file wrong-corner fault
(tests/faults/corner.py) swaps the lean copy's file with its section.

Tests: tests/test_corners.py (the kit files against the kits' models; the verdict on planted readings each
side of its limits; the cell's, the amplifier's and stage's, and the lag's benches, schematic and extracted:
the readings each recorded move ff > tt > ss, every deck under their run folders reads as a corner of the
bench and each of the bench's corners is read, and a copy of each deck that loads another corner's models,
tests/faults/corner.py, is refused); tests/test_channel.py and test_channel_noise.py hold the channel's
corner benches and its transient noise bench the same way.

## The layout check: rings, common centroid and dummies, read back from the GDS

The layout check row of a laid-out block (`cell_layout_check`, `tdi_amp_layout_check`; `flow.layout_look` and
`flow.layout_verdict`) reads the GDS back, names no device, and holds each term on its own:

- each device region against its ring (`check.regions`): every nfet gate inside the hole of a CLOSED p+ tap
  ring, every pfet gate inside a closed n+ tap ring in the nwell. An open ring encloses nothing, so one ring cut
  open fails its region while the other passes.
- every matched group the placer claims (`check.matched`, from Magic's extraction: a pair by
  `check.common_centroid`'s rule; a mirror, two or more devices of one model and L on a gate net that is internal
  or carries a diode-connected device, placer.floorplan's rule): each device's centroid is the gate-area-weighted
  mean of its units' gate centres (the gate shape at Magic's device point), and the centroids must lie within
  the kit's grid step of each other (0.005 um on both kits); and on each line of the group, the unit right beside
  its outermost one must be a tied-off unit of the same model, so the group has a dummy at each end.
- the verdict is 1 only when every region and every group passes; a layout read as nothing fails.

What the placer changed for it (read back once by `check.matched`, from a script not kept, on the layouts that
`vamatch layout tdi --kit K` and `vamatch layout cell --kit ihp-sg13g2` wrote before the change): the TDI amplifier's two mirrors were not in common centroid on either kit (MN3/MN4, one unit
each, 3.35 um apart on SKY130, 3.42 on IHP; the iref mirror, MPB with one unit and MP7 with an odd count, 1.28
and 1.73 um), its PMOS mirror row had no dummies (the region's two went to the pair's row), and the IHP unit
cell's NMOS mirror row, folded for latch-up reach five units and one, had its right dummy on the next line.
Now (placer.py): a mirror with more than one odd-count device is laid out in half-width units, 2m of W/2 for
every device (`mirror_sequence`; LVS adds parallel widths, netgen `parallel {w add}`), so every count is even and
every unit of the mirror alike (halving one unit of a device and not the others moved the SKY130 amplifier's
extracted supply from 44.7 to 35.3 uA in a first try: a narrower unit is another model bin and current density),
and the units of matched rows sit on one centre line; a region with fewer dummy units than
two a matched row splits them into parallel units whose widths add up to the dummy's, on the kit's width step
(`layout.rules.w_grid`: SKY130's generator draws W in 10 nm, so an 8.91 um dummy becomes 4.45 + 4.46 um; a
first try at 4.455 came out 4.46 and passed netgen's 1 % only by its tolerance), so each matched row has one at
each end (`row_dummies`: on the amplifier the PMOS dummies, sized as the input pair's devices, are halved, so the mirror
row's dummies are half-width units of the pair's length, not of the mirror's: the schematic keeps its dummies
as they are, since a new dummy device would change the channel netlist the committed Monte Carlo and noise
cases were made on); a folded row is cut into lines of equal unit counts, so each line keeps a dummy at its
outer end (`_fold`; where a row is cut, the two inner ends have none, as the SKY130 cell's folded PMOS mirror
had before: the check asks a dummy at each end of a row, not of each line). The SKY130 unit cell's layout is unchanged to the byte; the IHP cell's and both amplifiers' are
new, and the four reports were written again by the commands in their headers (the amplifier's area grew from
2909 to 3658 um2 on SKY130 and from 1745 to 3335 um2 on IHP: its iref mirror row, 28 and 24 half-width units, is
now the widest row; the extracted supply and UGB moved by under 2 %, the gain by under 1 dB, reports/<kit>/tdi_amp.md).

Not re-sized: the IHP cell's new NMOS region (the mirror row on two lines of three, each with its dummy, the
cascodes on a third) is one line taller, and `vamatch layout cell --kit ihp-sg13g2` measures 2.869e-14 F on
`out` where the committed sizing took 2.609e-14 F from the layout before. The command writes the new value into
views/ihp-sg13g2/cell_parasitics.yaml; it is not committed, because taking it re-sizes the cell's MIM, which
moves the channel's views and the committed 200-run Monte Carlo and 21-frame noise cases made on them (the noise
case's zero-input run alone took 92 minutes on one core), not re-run here. So the IHP cell integrates on 2.6 fF
more than it was sized for: its extracted gain error at 12.3 nA reads -0.739 % (ff) to -0.908 % (ss), against
-0.258 % (ff) to -0.435 % (ss) before, inside the 1 % limit (reports/ihp-sg13g2/unit_cell.md); the report's first lines name
the parasitic the sizing took, not the one measured.

Tests: tests/test_layout_check.py (every group the placer claims for the cell and the amplifier on each kit,
read back in common centroid with its dummies; copies laid out sorted (A A B B C C), with one region's ring cut
open (3 um across its left side), and with one group's end dummies taken out, each fail the verdict while the
rest of the layout passes; the verdict's terms on planted readings each side of the grid step, in both orders).

## The unit cell (issues 2 and 5)

Thesis section 3.3.1.1 / Fig. 3.6: MN1/MN2 (NMOS) hold the detector node at the potential of
MN2's source, so the detector sits at near-zero bias; a PMOS mirror MP1..MP3 regenerates the
photocurrent off-pixel into 460 fF of MIM capacitance (4 units); an NMOS reset switch MR with a
half-size dummy switch MRD. NMOS and PMOS cascodes were added by analysis: without them the
drain-voltage difference of the matched pair (DIBL) moves the detector node by ~1.7 mV at 1.2 nA,
which on a 1 MOhm detector is a 1.7 nA error (146 % gain error measured in ngspice on that first cell,
without cascodes; not re-measured). The cascode
gates vbn/vbp are bench supplies for this cell; the channel will bias them on chip.

Sizing rules (vamatch/sizing/cell.py): the mirror gate area is set by noise (issue 13, below): the
gate area is as large as tau = C_gate / gm(Imin) = tint / ntau allows with ntau = 0.625 (until issue 13
it was capped by settling, ntau = 5), relaxed by x1.25 steps where a mirror's cascode window does not
hold or the trimmed zero-light detector bias exceeds 0.9 of its 100 uV row; the cascode gate biases are
then trimmed on ngspice operating points (a 7 x 7 grid around the table's bias, tt/ff/ss, zero light and
every bench current: the smallest worst |V(det)|). Among the lengths (now up to 20 um: a wider pair at
L = 8 um broke 100 uV at ff through MP2C's drain leakage and MN1C's avalanche on IHP, and DIBL on
SKY130) the PMOS takes the lowest current-copy
mismatch and the NMOS the widest cascode window at the zero-light current (then the lowest
offset); the cascode gate bias is the centre of the window in which both the matched device and
the cascode saturate (4 kT/q) from the zero-light current to Imax, but the matched device keeps at
least 6.5 kT/q at Imax (the detector-bias section below says why). The MIM unit is
sized on the kit's own model: C = density (W + edge)(L + edge) + perimeter 2 (W + L) (SKY130
2 fF/um2 on W + 0.15; IHP cap_cmim 1.5 fF/um2 plus 40 aF/um), which a test measures in ngspice
(tests/test_cell_bench.py, test_cap_model_is_the_kits: one unit within 1 %).

The same templates, sizing, placer, checks and sign-off run on both kits; what differs is data in
the kit file. Measured figures are in reports/<kit>/unit_cell.md (`vamatch layout cell --kit K`). Sign-off on IHP SG13G2: the
kit's KLayout DRC deck `run_drc.py` (every rule group it runs by default; `--no_density` until a
finished tile), LVS with BOTH the kit's `run_lvs.py` and netgen with the kit's setup file, Magic C
extraction with the kit's magicrc, and the bench re-run on the extracted netlist at tt/ff/ss. A
spine row (`cell_out_cap`) holds the extracted capacitance on `out` (MIM devices by the kit's
model plus parasitic C) within 10 % of what the cell was sized to integrate on, so a MIM counted
twice (IHP-Open-PDK issues 802/803) or lost fails it. Magic writes a layout's parasitic C and R lines
shuffled and renumbered from run to run (seen: the same caps in another order), and ngspice's results then
move in their last digit (the amplifier's extracted settling at ff read 165.1 or 165.2 ns); the extracted
netlists are therefore put in one order (signoff/pex.py `canonical`: sorted by nodes and value,
renumbered), so one layout gives one set of figures and a committed report can be compared line for line.

## The detector bias (issue 6)

The detector sits between `det` and ground with a 1 MOhm shunt, so every 100 uV on `det` is a
0.1 nA dark current. Before this issue the cell held `det` 463 uV off ground with no light and
199 uV at 1.2 nA (SKY130 tt; IHP 83 / 53 uV, 155 uV at ff), and the gain error at 1.2 nA was
+16.7 % (IHP +4 %). Hand analysis and measurement, in that order (on the cell of that time: the figures
of 1-3 are that cell's, not re-measured):

1. With no light the MN1/MN2 loop carries only I0 = V(det)/Rdet, and a current dI that enters one
   branch and not the other holds the detector at V(det) = sqrt(n kT/q dI Rdet): 0.3 pA is
   100 uV. ngspice's GMIN (default 1e-12 S) sits across every pn junction: the drains at `vm`
   (2.5 V) and `g` (0.4 V) leaked 2.5 and 0.4 pA of it, 4 pA of imbalance, where the models' own
   junction currents are ~10 fA (`show` of the devices). Every bench sets `.option gmin=1e-15`.
   This took the zero-light bias from 463 to 208 uV; the rest was the circuit.
2. At I0 ~ 0.1 nA the diode-side cascodes (MN2C drains to `g`, MP1C to `vm`) fall into triode:
   the window in which pair and cascode both saturate is n kT/q ln(Imax/I0) of cascode VGS
   against a pair VGS of ~0.45 V, short of 2 x 4 kT/q by 40-70 mV on both kits for any length.
   The sizing now computes that window from I0 (the detector-bias limit through Rdet), takes the
   NMOS length whose window is widest (L = 8 um: a long channel raises VGS(I0)), gives the pair
   at least 6.5 kT/q at Imax (where its sensitivity to p - q, e^(-VDS/UT)/UT, is largest) and the
   zero-light cascode the rest: a cascode in triode at I0 moves p - q by tens of mV while the pair,
   deep in saturation there, turns little of it into current. Cascodes take the matched length
   (DIBL: p - q 10 mV at L = 1 um) and one unit's width (their drains are the loop's high-voltage
   junctions; IHP's real junction leakage, 0.4 pA at ff, holds 100 uV there).
3. The layout's m2 spines ran `det` beside `out` and `rst`: the extracted cell rang for
   microseconds after the reset edge and the out ramp pulled the loop (gain error -1.3 % at
   12.3 nA on SKY130). The cell template now names its loud nets (`* layout: loud out rst rstb`)
   and the placer puts them nearest the rows, behind the supply spines.

After, on today's noise-sized cell (reports/<kit>/unit_cell.md, `vamatch layout cell --kit K`): SKY130
39 / 27 uV at 0 / 1.2 nA (tt; worst 49 uV, ff, zero light), IHP 53 / 20 uV (worst 88 uV, ff, zero light),
schematic and extracted alike; gain error at 1.2 nA +1.852 % (SKY130) and +1.275 % (IHP), tt schematic. The row `cell_det_bias` reads v(det) at the end of reset, the loop's operating
point (out is not in the loop). At the end of the window the out ramp adds C_c dV(out)/dt through
the extracted out-to-g and out-to-det coupling (~1 fF: at 55 nA up to 167 uV on SKY130 and 102 uV on IHP, extracted,
reported beside it); that term is in proportion to the signal, and the gain-error rows hold it.

## Matching: Pelgrom fits and the cell's Monte Carlo (issue 6)

`vamatch pelgrom` runs one matched pair at five geometries (1 to 100 um2, the cell's own among
them) and two biases (weak inversion at 0.9 of the subthreshold gm/ID plateau, strong at
gm/ID = 5 /V), all draws in ONE ngspice process; per draw the log current ratio at the two biases
and the pair's gm/ID give dVT and dbeta/beta; sigma = A/sqrt(WL) is fitted by weighted least
squares (weights 2(n-1)/sigma^2) with 95 % intervals. Pair AVT fitted / the model file's
(sqrt 2 x a device's; `vamatch pelgrom --kit K --dev D --runs 200 --seed 130813`, tests/cases/pelgrom_<kit>_<dev>.yaml): SKY130 nfet 11.57 / 11.60, pfet 16.89 / 16.97; IHP nmos 10.06 / 9.90,
pmos 6.51 / 6.36 mV um (a test holds each within 15 %). The sizing reads AVT from these fits.

The cell's matching (sizing/matching.py): sigma(V(det))^2 = [sn_vt^2 + (sn_b/(gm/ID)n)^2 +
((gm/ID)p sp_vt/(gm/ID)n)^2 + (sp_b/(gm/ID)n)^2] / n^2, where n = 1 + gmb/gm because MN1's
source is the detector node (without it the prediction is 30-50 % high: n = 1.32-1.45 in the prediction of `vamatch bench cell --mc 200`); the copy MP1 -> MP3,
sigma^2 = ((gm/ID)p sp_vt)^2 + sp_b^2; cascodes enter divided by their gm ro (24-4000, measured on the cell before the noise sizing, not
re-measured: left out). `vamatch bench cell --mc 200` (one ngspice process, fixed seed, `out` held at half its
largest swing) measures both at 1.2, 12.3 and 55 nA; the worst error against the prediction is
+5.9 % on SKY130 (the gain at 12.3 nA) and -8.6 % on IHP (V(det) at 1.2 nA) (row cell_mc_agreement, 25 %). CI also runs the 40-run short
form, whose 95 % band is 0.75 (1 - 1.96/sqrt(2n)) .. 1.25 (1 + 1.96/sqrt(2n)) = 0.59 .. 1.52.
Against a prediction from a copy of the Pelgrom views with the fitted AVT x 3 (tests/faults/pelgrom.py; row
cell_fault_avt_x3, `pytest tests/test_cell_mc.py -k flow_records`) the error reads -67.6 % (SKY130) and -69.5 % (IHP)
on the same 200 runs: caught on both kits.
A run whose V(det) would lie below -I_det Rdet has no operating point with current in MN1 (the
shunt takes the photocurrent): at 1.2 nA 46 of 200 SKY130 draws (sigma(V(det)) 1.42 mV
against 1.2 mV) and 9 of 200 IHP draws (0.67 mV) starve; their V(det) is treated as a censored sample (scipy), the gain
skips them. The 3 sigma of V(det) is 4.2 mV (SKY130) and 2.0 mV (IHP) against the thesis's 2.5 mV (stretch row
cell_det_bias_3sigma). Before the noise sizing, when settling capped the mirror area (tau = C_gate/gm <= tint/5),
it was 12 and 5 mV, with 81 and 47 of 200 draws starving (that cell's figures, not re-measured).

Benchmarks (`python3 benchmarks/speed.py --kit K`, ratios of timings, so a run moves them by some 10 %): cached
gm/ID read / fresh sweep 0.009 (SKY130) and 0.010 (IHP); the in-process Monte Carlo loop of 40 draws / 40 one-draw
processes 0.051 (SKY130) and 0.092 (IHP). SKY130's before its decks loaded the lean model copy (Corners, above):
0.001 and 0.022, its model load then dominating (the fresh sweep 10.2 s, now 1.6 s; 40 processes 99 s, now 12 s);
IHP's not re-run.

## The TDI summing stage (issue 7)

Thesis 3.3.2, Fig. 3.8 and 3.9, eq. 3.4. `vamatch size tdi` sizes the stage from the cell's view
(`views/<kit>/cell_params.yaml`: C_int, tint, Imax); `bench tdi` runs the amplifier's benches at the
table's corners; `layout tdi` lays out and signs off the amplifier (the stage's laid-out part in
this issue; the stage is assembled and laid out with the channel) and re-runs its benches on the
extracted netlist. Report: `reports/<kit>/tdi_amp.md`.

- The cell's integration capacitor has its bottom plate on a port, `cb` (vss in the cell's own
  benches). In the stage, S1 holds cb at vss while the cell integrates; S2 then puts cb on the
  amplifier's inverting input (the island) and the cell's `out` on V+, so both plates end at V+ and
  the island takes C_int V_int + C_p V+ onto C_TDI (eq. 3.4). Half-size dummy switches guard the
  island side of S2 and the cb side of S1, where released channel charge becomes output error.
- Each cell integrates exactly tint: the four resets release one window apart, so the four
  transfers land one after another. V+ is a pin reference (the chip's shared bias generator; a
  bench source here), 0.6 V: the output rises from V+ and must hold 4 x 55 nA x 10 us.
- C_TDI from the swing: Q = 4 Imax tint on C_TDI below vdd - 0.4 V with 10 % margin (1.08 pF on
  SKY130, 1.06 pF on IHP, 10 MIM units: reports/<kit>/tdi_amp.md). The window is 500 ns (row tdi_settling; at most 1 us): the frame of 10 us holds the
  C_TDI reset, four transfers and the read-out with half of it free, and 0.05 % (7.6 time constants)
  in 40 % of it asks for about 6 MHz of loop bandwidth, a few uA.
- The amplifier: PMOS pair (V+ may sit low), NMOS mirror, NMOS common source, a MIM Miller
  capacitor (half the load) with an NMOS in triode as the nulling element (gate on vdd; its
  resistance from the table's gm a micron at that VGS, set to (1 + C_L/C_c)/gm6 to put the zero on
  the second pole), biased from ONE pin `iref` (a PMOS diode; the bench's current source stands
  for the chip's bias generator and counts in the supply). The pair's area holds sigma(Vos) to the
  table's 2 mV share; of the lengths that give gm1 without more current the longest (narrower
  drains on the mirror node). The mirror's length holds its share while its pole stays above 4 x
  the unity-gain frequency.
- Benches: open loop with the stage's real load, broken at the inverting input, in both loops the
  stage closes (transfer: C_TDI / C_int / C_p; reset of C_TDI: beta = 1); the PM row takes the
  lower. `.noise` in the transfer loop with the noise source in series with the non-inverting pin
  only (the amplifier's own input-referred noise), integrated from 1/tint to pi/2 beta UGB; the
  prediction composes the devices' measured noise (`vamatch/models/noise.py`: one ngspice `.noise`
  per device at its operating point) by hand: pair, mirror over gm1^2, second stage and the
  nulling element raised by (2 pi f C_c / gm1)^2. ngspice 45 prints `inoise_total` as an rms value.
- Layout: the same placer as the cell. Its floorplan now also knows a differential pair (two
  equal devices alone on their gates, sharing a source that is not the bulk): one common-centroid
  row (ABBA...; an odd m leaves the centre slot empty so the centroids still coincide) with the
  region's dummies at its ends; and a group on a gate port with a diode-connected device (the iref
  mirror) is a mirror row in common centroid. `check.common_centroid` reads the pair's centroids
  back from Magic's extraction of the GDS, `check.matched` every pair's and mirror's (see "The layout check"). The Miller cap's bottom sheet is `out` (the driven node).
- Planted fault (tdi_amp_fault_missized, tests/test_tdi_signoff.py): a copy of the schematic with MP1 at
  half width, laid out and signed off against the intact schematic -> LVS property error on every tool
  of the kit and the extracted offset row (|Vos| <= 2 mV, out - V+ with out on inn) fails.

## The channel at schematic level (issue 12)

Thesis 3.3.2-3.3.3, Fig. 3.8 and 3.12, eq. 3.4, 3.7, 3.8. `vamatch size channel` sizes the cell and
the stage from the customer's inputs (their own rules, above) and the channel around them, and writes
`views/<kit>/channel_params.yaml` (the cell's and the stage's parameters inside it), `channel.sp` and
the xschem view (`channel.sch`, `tdi_az.sch`, `chan_sub.sch`, `chan_bias.sch` and their symbols; a
test netlists it with batch xschem and matches it against `channel.sp` with netgen, every subcell
without property errors). `vamatch bench channel` runs the corner benches and, with `--mc N`, the
Monte Carlo; `--report` writes `reports/<kit>/channel.md` (and, with `--mc`,
the runs' CSV as `tests/cases/channel_mc_<kit>.csv`). The layout is the next issue: the binding rows
(after extraction) stay in the unmet list; their schematic twins are the `*_sch` rows.

What it is (`vamatch/templates/channel.sp.j2`), built of the blocks' own subckts (`cmi_cell`, `tdi_amp`):
- `tdi_az`, a TDI stage: the four cells with their S1/S2 and dummies as in issue 7, C_TDI, the
  amplifier, and the 920 fF setting: per cell a second MIM C2 (cint[1] - cint[0]) joined to the bottom
  plate by a static switch (g2; shorted across by g2b otherwise, so no plate floats), and a second C_TDI,
  CT2, joined to the output side (g2), of (cint[1] / cint[0] - 1) of C_TDI's units: at 460/920 fF the same
  units, the output holds twice the charge, gain ratio 0.5 (measured 0.506, SKY130 tt:
  reports/sky130/channel.md). Any other pair is built to its own ratio: `vamatch size channel --kit sky130
  --cint 460f,1.2p` draws C2 as 4 units of 9.47 x 9.47 um (740 fF) and CT2 as 16 of C_TDI's 10 units, gain
  ratio 10/26 = 0.385, benched at tt 0.390 (`flow.bench_block`, a script not kept, run once); an earlier
  sizing drew CT2 as C_TDI whatever the pair. `pytest tests/test_resize.py -k cint` holds C2 and CT2 for
  pairs of 1.5, 2, 2.6 and 5 to 1 on each kit, and the command's known answer. The signal stage has the
  detectors; the replica is the same subckt with its four inputs open (zero current), on the same phase pins.
- `chan_sub`, the subtraction: one C_S = C_F (5 C_TDI units, about the 0.5 pF the amplifier was sized
  to drive) round a third `tdi_amp`. It samples V_TDI (p1), then puts C_S on V_replica (p2):
  V_out = V_ro + (C_S/C_F)(V_TDI - V_replica), eq. 3.8 with V_ro the output reference pin. Switched
  capacitors rather than the thesis's poly resistors: a resistive difference amplifier loads both TDI
  outputs with a DC current and multiplies its own offset by 2 (by hand: 3 sigma 17 mV at 2.9 mV a pair), while
  the switched one stores its offset on C_F and takes charge only while it samples (C_S: 0.54 pF on
  SKY130, 0.53 pF on IHP, reports/<kit>/channel.md, on each TDI output for one window). Its kT/C noise (C_S sampled twice, C_F once) is issue 13's.
- `chan_bias`: ONE pin `iref` (a current drawn out of it) into a PMOS diode (the amplifier's MPB unit);
  NMOS copies sink each amplifier's reference current out of its own iref pin; the cells' cascode
  gates come from diodes at the same current with the cascodes' own lengths (L = 20 um), their widths
  from the tt tables at the cell's sized vbn and vdd - vbp, so their VGS follows the cascodes'
  threshold over the corners (tt: 1.073 / 1.801 V against 1.063 / 1.819 sized on SKY130, 0.978 / 1.968 V against
  0.975 / 1.979 on IHP: an operating point of `chan_bias` alone at the view's iref, a script not kept; no test
  re-runs it).
- Phases are pins, driven in the benches with 5 ns edges and 5 ns non-overlap gaps: rst/rstb, s1/s1b,
  s2/s2b per cell (issue 7's timing), az/azb/azp (offset storage), az3/az3b, p1/p1b, p2/p2b, g2/g2b.
  p2 rises over 200 ns: it moves C_S's input plate from V_TDI down to V_replica (2 V at 4 x 55 nA) and the
  subtraction's virtual ground takes half of that until its amplifier answers; with a 5 ns edge that
  node fell to -0.56 V on IHP, a junction conducted, and the gain error at 55 nA read -1.2 % (-2.7 % at
  ff, nonlinearity 15 mV); over 200 ns the amplifier follows (-0.33 V, +0.01 %; these figures measured when the edge was chosen, on the
  cell before the noise sizing, not re-measured). The output is read two windows after p2 starts.
  Nodes that swing to the output's top (C_TDI's plate, the sampled outputs, C_F's plate) switch
  through transmission gates: an NMOS alone stops conducting near 2.2 V (body effect), and the first
  build lost the fourth transfer at 55 nA that way (the output railed).

Offset cancellation, and why. Issue 7's stage multiplies its amplifier's offset by 1 + 4 (C_int +
C_p)/C_TDI = 2.7 (the island sits at V+ + Vos, so every transfer moves (C_int + C_p) Vos, on top of the
reset's Vos), and the signal and replica amplifiers are independent: 3 sigma of the difference about
33 mV against 10 mV; a 2000 um2 pair would be needed to size it away (issue 12). Correlated double
sampling of the output alone removes the 1 x Vos and leaves the 1.7 x. So each TDI amplifier stores
its offset at its input (input offset storage, Enz and Temes, Proc. IEEE 1996): C_OS (C_TDI's units)
sits between the island and the amplifier's inverting input ina; during az the amplifier is in unity
feedback (MAZ: ina to out), the island and C_TDI's output-side plate ct are held on V+ (MIS, MCR): C_OS
holds Vos and C_TDI is empty. When az opens and MCO joins ct to out, the loop holds ina at V+ + Vos,
hence the island at V+ exactly: each transfer moves C_int V_int + C_p V+ and nothing of Vos, and the
output starts from V+. The subtraction stores its own amplifier's offset on C_F (its output plate on
V_ro while the amplifier is in unity feedback). What remains is the switches' charge, systematic
(the replica makes the same and the subtraction removes it) up to their mismatch. Half-size dummies
(complementary phase) guard ina (MAZD), the island (MISD, MD2A_k), the bottom plates (MD1_k), the cells'
tops (MRD) and the subtraction's virtual ground (MAZ3D), in the signal and the replica path alike. The
feedback factor of a transfer drops from 0.62 (SKY130, reports/sky130/tdi_amp.md; 0.66 on IHP) to about 0.5 (C_OS
in series with the pair's gate).

The offset prediction (`vamatch/sizing/channel_offset.py`). A first hand count (each dummy's whole
channel charge Cgc dVT on its node) gave 56 uV (SKY130) and 109 uV (IHP) against 67 and 151 uV over
200 runs (then, on the cell before the noise sizing: not re-measured; today's 200 runs give 65.1 and 151.1 uV,
reports/<kit>/channel.md); probing each switch showed why: the dummy on the floating bottom plate moves the output by a
tenth of its charge (it keeps it through the transfer), the reset dummy by a fifth (the reset switch
still conducts as it turns on), while MCR on C_TDI's plate moves it as much as MAZD (it opens with MIS,
which passes the kick to the island). So the sizing propagates the fitted AVT through the circuit's
own sensitivities: one transient of the offset case a switch with a 0.1 V source in series with its
gate (a threshold shift), and on IHP one each with W and L moved by 10 x the kit's 3 nm; sigma^2 = sum
n_i [(dV/dVT sigma_VT)^2 + (dV/dW sigma_W)^2 + (dV/dL sigma_L)^2], sigma_VT = AVT / sqrt(2 W L m) from the
committed Pelgrom fit of the device's type, n_i its count (cells x stages). 23 switches are probed;
10 mV probes were lost in the transient's own scatter (a few uV). The Monte Carlo (the kits'
local-mismatch sections: every device and MIM) checks that the sum is linear and that nothing left out
(amplifiers, mirrors, static switches, MIM) matters.

Benches (`vamatch/benches/channel.py`, one ngspice a corner and deck, one thread): the offset with every
input open (0 A sources, as the replica's; no shunt), and with the detectors' 1 MOhm shunts: zero input
(the reference of every dV), cell 1 alone at 1.2/12.3/55 nA, all four at 1.2/12.3/25/55 nA at 460 fF
and at 920 fF (the committed views' range; a resized view's own inputs, section "Resizing"). CI runs four
cases at each corner (the offset, the zero reference, cell 1 alone and all four at 55 nA:
`flow.bench_live`); the other cases are the committed long form's
(tests/cases/channel_bench_<kit>.csv, written by `vamatch bench channel --kit K --mc 200 --report`), whose
every reading the cases run must equal (`flow.bench_reference`; a copy with one reading moved by 1e-6, a case
or a corner missing, is refused: `pytest tests/test_channel.py -k bench_reference`); `vamatch bench channel`
runs every case at every corner. The Monte Carlo runs at tt with `setseed SEED + run` before each case's reset (ngspice's
reset re-draws from the seed: the cases of one run share one draw): the offset of every run; on the
first 40 the gain cases too, where each cell's own step on C_TDI gives four-against-one in one transient.
Start-up: each cell's loop nodes are guided to their operating point while ngspice solves it, from
values found first on one cell alone (lit, zero light with the shunt, or open): the lit cells by
`.nodeset` (a guess, released: with mismatch each finds its own point; held by `.ic` at the nominal
one, the loop, a kHz at 1.2 nA on the cell of that time (153 / 253 Hz now, reports/<kit>/noise.md), drifted under mismatch for the whole run), the open ones (the replica's
always) by `.ic` (only a hold made IHP's operating point converge there; with the replica only guessed,
every lit cell landed in its zero-current state). Tolerances: reltol 1e-4, abstol 1e-12, chgtol 1e-16,
20 ns steps (50 ns in the Monte Carlo); the stage bench's abstol 1e-14 / chgtol 1e-17 took four times as
long on IHP and moved the offset by 2-7 uV (measured once, not re-run).

Measured (schematic, on issue 13's noise-sized cell; `reports/<kit>/channel.md`, written by `vamatch bench channel
--kit K --mc 200 --report`, per corner in the table there; the planted faults' rows by the tests, as named):

| | SKY130 | IHP SG13G2 |
|---|---|---|
| offset, systematic tt / ff / ss (mV) | -0.494 / -0.542 / -0.457 | -0.419 / -0.455 / -0.385 |
| offset sigma: predicted / 200 runs / 40 runs (uV) | 64.0 / 65.1 (+1.8 %) / 71.0 (+11.1 %) | 153.4 / 151.1 (-1.5 %) / 137.3 (-10.5 %) |
| |mean| + 3 sigma, 40 runs (mV; row 10, aim 2) | 0.72 | 0.79 |
| TDI gain error, worst of 1.2/12.3/55 nA and tt/ff/ss | +0.025 % | +0.016 % |
| nonlinearity 460 / 920 fF, worst corner (mV) | 0.49 / 0.18 | 0.21 / 0.07 |
| gain ratio 920 / 460 fF | 0.506 | 0.505 |
| supply, worst corner (uA): cells / two TDI amps / subtraction / bias incl. iref | 158.5: 0.66 / 96.83 / 48.41 / 12.61 | 152.2: 0.66 / 91.31 / 45.66 / 14.55 |
| fault_avt_x3 (agreement with AVT x 3, the 40 runs; `pytest tests/test_channel.py -k fault_avt_x3`) | -63.0 %: caught | -47.3 %: caught (the kit's 3 nm width and length terms do not scale) |
| fault_replica_dummy_removed (offset, tt; `pytest tests/test_channel.py -k planted_faults`) | -14.7 mV: caught | -12.9 mV: caught |
| fault_half_width_mirror (gain error at 1.2 / 12.3 / 55 nA, tt; `pytest tests/test_channel.py -k planted_faults`) | +10.1 / +14.8 / +27.3 %: caught | +59.3 / +62.8 / +65.6 %: caught |
| starved inputs at 1.2 nA (of 160; predicted) | 30 (37); 62 (64) before the noise sizing (not re-run) | 14 (11); 55 (45) before |

The supply (aim 100 uA) goes to the three amplifiers (48.4 uA each on SKY130, 45.7 on IHP, with its reference, at
the worst corner; most of it the second stage's 33 uA that keeps 60 deg with the stage's load: 32.9 / 32.1 uA as
sized, views/<kit>/tdi_params.yaml); each gets 7 % (SKY130) and 4 % (IHP) more than its reference (2.99 uA on
SKY130, 3.57 uA on IHP) because the bias block's PMOS copies (the amplifier's 1 um unit) sit at
2.5 V against their diode's 0.9 V: the sizing predicts it from the tables' gds/ID (bias_copy_ratio in the
view: 1.071 and 1.041) and the supply within 8 % (the view's 147 against the report's 158.5 uA, 148 against 152 uA). The mismatch beyond the offset (stretch rows, the committed long form's 40 gain runs, of which CI runs the
first live and must reproduce it): with the detectors' shunts each
cell's detector bias, held by its pair's mismatch (sigma 1.27 mV SKY130, 0.69 mV IHP at 1.2 nA on issue 13's cell: the 40 runs' four signal cells in
tests/cases/channel_mc_<kit>.csv; 4.3 and 1.9 mV before, not re-measured), sends
V(det)/Rdet of the photocurrent into the shunt where the zero-light reference carries none, so the
TDI gain error's sigma is sqrt(3)/2 sqrt(s_copy^2 + (sigma_vdet / I Rdet)^2): 10.05 / 2.85 % predicted,
8.85 / 2.50 % measured at 12.3 / 55 nA on SKY130, 4.94 / 1.25 % predicted and 4.22 / 1.00 % measured on IHP
(the runs whose cell 1 is not starved; the stretch row is at 12.3 nA: |mean| + 3 sigma 27.89 % and 12.75 %;
reports/<kit>/channel.md); at 1.2 nA 30 (SKY130) and 14 (IHP) of the 160 inputs starve (V(det) below -I Rdet: no current
reaches the mirror), a dead zone no calibration repairs (see the note of issue 12 for what removes it).

Planted faults (schematic; tests/faults/channel.py damages a copy of `channel.sp`, tests/test_channel.py
benches it at tt, `pytest tests/test_channel.py -k planted_faults`; the layout issue adds its own): fault_replica_dummy_removed gives the replica a copy of
the stage without its ten dummies (MD1_k, MD2A_k, MISD, MAZD): together they move the output by -14.7 mV
(SKY130) and -12.9 mV (IHP), about 1.5 mV a dummy, so one alone cannot break 10 mV; the set does.
fault_half_width_mirror puts signal cell 1's MP3 (its output copy) at half width. The faulty cell alone (the
test's own operating points: benches/cell_mc.py `nominal` on a copy of the cell with MP3 at half width, tt, out
held at mid swing, 0.60 V, the detector's 1 MOhm shunt) copies 0.881 / 0.835 / 0.733 (SKY130) and
0.559 / 0.545 / 0.534 (IHP) at 1.2 / 12.3 / 55 nA of what the intact cell copies (1.000 within 0.07 %): on SKY130 not the 0.5 a
square law gives (+75 %), because the narrower channel lowers its threshold; IHP comes near it. The test
holds the channel's four-against-one at 55 nA (the largest; it benched all three currents before CI's time was
cut) to (3 + r) / (4 r) - 1 of those, +10.1 / +14.8 / +27.3 % and
+59.2 / +62.7 / +65.6 % (measured: the table above). fault_avt_x3 predicts the offset sigma from a
copy of the Pelgrom views with the fitted AVT x 3 (tests/faults/pelgrom.py; the cell's own is
cell_fault_avt_x3).

## Resizing: the offset target and a design's own bench inputs

`vamatch size channel ... --offset T` takes T as a limit on the channel offset's |mean| + 3 sigma at tt, the
quantity of the row offset_3sigma_sch, as the sizing predicts it: sigma from the fitted AVT through each
switch's measured sensitivity (above), and the mean measured, the systematic offset of the probes' own
nominal run (every probe at rest: the channel's offset case at tt, V_out - V_ro with the inputs open, as the
corner bench reads channel_offset_sch). The replica does not cancel the systematic part: on the committed
views it is -0.495 mV (SKY130) against 3 sigma 0.192 mV. An earlier sizing took the mean as zero and called
targets between 3 sigma and |mean| + 3 sigma met (0.5 mV on SKY130, whose bench and 40-run Monte Carlo give
0.70 mV); tests/test_resize.py `test_target_counts_the_systematic_part` holds that, and
tests/test_channel.py holds the view's mean to the tt corner bench's offset (within 10 uV; that offset is read
again from the bench's raw waveform by spicelib), re-measures it, and holds the Monte Carlo's mean and
|mean| + 3 sigma to the prediction.
Every term of that sigma is a switch's channel charge landing on a node, and by
Pelgrom sigma(dQ) = C_ox AVT sqrt(W L / 2): a larger switch adds offset, never removes it, and the
dummies already sit at the kits' minimum width. So the sizing grows the capacitance the charge lands on,
where it is free: C_OS, which takes MAZ's and MAZD's charge. C_TDI is set by the swing (growing it scales
the signal down with the offset) and C_S = C_F is the load the amplifiers were sized for, so the switches
on the island, the cells' plates, C_TDI's plate and the subtraction's nodes set a floor. In
`sizing/channel_offset.py` (`fit`): a first sizing that meets T is written as it is; above T, C_OS grows
by a step (MAZ's and MAZD's variance taken as 1 / C_OS; the mean as a + b / C_OS, with a = 0 from the first
point, the most C_OS can do, and a and b through the last two points after a re-measure) and every probe is
re-measured, at most three times and to at most 8 x its first count; a T the floor (the sigma's terms C_OS
does not divide, plus |a| once two points give it) or those bounds cannot meet is refused in one line on
stderr naming the floor and the factor, exit 2, and no view is written. The steps
taken are kept in the view (`predicted.offset.fit`). Measured (`channel_offset.sensitivities`, every probe,
on copies of views/sky130/channel_params.yaml with cos.m x 2 and x 4 by the sizing's own resize, from a script
not kept; re-run on today's view, the same to the digits quoted): MAZD's variance went as C_OS^-1.3 and ^-1.15, MCR's fell too and MIS's rose, sigma 64.0
-> 56.3 -> 53.2 uV; so C_OS is a weak lever on the sigma. On the mean it is a stronger one: with C_OS
doubled the systematic offset went from -0.495 to -0.327 mV (SKY130) and from -0.418 to -0.215 mV (IHP)
(`pytest tests/test_resize.py -k knob_law_measured -s`, which holds it between 1/2 and 1 of the first).

| `vamatch size channel --kit K --iin 1.2n,55n --tint 10u --cint 460f,920f --offset T --out DIR` | SKY130 | IHP SG13G2 |
|---|---|---|
| T = 10m (the committed views): the predicted systematic offset, \|mean\| + 3 sigma, C_OS | -0.495 mV, 0.687 mV, 10 units | -0.418 mV, 0.878 mV, 10 units |
| the sigma's floor (3 sigma of the terms C_OS does not divide), its largest switch | 0.150 mV, MS2A_1 (25 % of the variance) | 0.308 mV, MD2A_1 (10 %) |
| T = 0.05m | refused: 3.00 x the target, exit 2, no view | refused: 6.15 x, exit 2, no view (not re-run: the first probe's floor, unchanged) |
| T = 0.17m (SKY130) | refused: C_OS would take more than 80 units (0.218 mV predicted at 80), exit 2, no view | |
| T = 0.5m (SKY130), 0.7m (IHP) | C_OS 10 -> 18 -> 23 units: systematic -0.304 mV, 0.470 mV | C_OS 10 -> 17 units: -0.251 mV, 0.638 mV |
| the same view benched (`flow.bench_block` at tt; `flow.mc_channel`, 40 runs, seed 777) | tt offset -0.304 mV; 40 runs: mean -0.306 mV, sigma 56.3 uV, \|mean\| + 3 sigma 0.475 mV | tt offset -0.251 mV; 40 runs: mean -0.229 mV, sigma 142.6 uV, \|mean\| + 3 sigma 0.657 mV |
| T = 0.45m (IHP) | | C_OS 10 -> 47 units: -0.089 mV, 0.424 mV |
| the same view benched (as above) | | tt offset -0.088 mV; 40 runs: mean -0.068 mV, sigma 127.2 uV (predicted 111.7), \|mean\| + 3 sigma 0.449 mV: inside 0.45 by 1 uV, a sample of 40 |

The grown rows and their benches were run once (the commands in the table's head, then a script not kept
calling `flow.bench_block` and `flow.mc_channel` on the written view); the SKY130 0.5 mV row is the input of
the fault that the mean was left out. CI holds the loop on the committed views of both kits with a stand-in
re-measure (tests/test_resize.py: the sigma's knob terms as C_OS^-1.3, the mean as a third of it fixed and the
rest as 1 / C_OS), re-measures MAZ and MAZD and the mean with C_OS doubled against the step's laws on both kits,
and runs the refused command on SKY130 (its first probe taken from the committed view); the table's grown rows
are not re-run in CI (each re-measures every probe: one to ten minutes a step).

A design is benched at the inputs in its view. The corner benches of the cell, the TDI stage and the
channel, the channel's Monte Carlo and the tests' planted faults of it, the cell's Monte Carlo and the cascode trim of
the cell's sizing take the detector range `inputs.iin` (the stage's view holds its own)
through `spec.bench_inputs`: both ends and the table's inputs strictly between them (where fewer than two
lie between, log-spaced points instead, four in all); the gain error is read at both ends and at the point
nearest their geometric mean (`spec.gain_inputs`; 1.2 / 12.3 / 55 nA on the table's range, where the
cell's gain-error row reads 12.3 nA), the nonlinearity over them all, the starving input at the smallest.
The integration time is the view's `inputs.tint` (the stage's timing and the cell's window), and every
capacitor (C_int and its 920 fF partner, C_TDI, C_OS, C_S, C_F) and device is the view's netlist. From the
table, not the view: the detector's 1 MOhm shunt, the supply (the kit's 3.3 V) and the corners. The noise
benches keep the noise row's own inputs (zero and 1.2 nA) and the lag bench its steps (1.2 <-> 12.3 nA,
0 -> 1.2 nA): those rows are defined there. The committed views are sized for the table's range, so their
benches, reports and Monte Carlo CSVs are the same as before. A resized channel (SKY130, `vamatch size
channel --kit sky130 --iin 0.5n,80n --tint 20u --cint 1p,2p --offset 5m`: C_TDI and C_OS 27 units,
predicted systematic -0.275 mV and |mean| + 3 sigma 0.356 mV) benched at tt over 0.5, 1.2, 12.3, 25, 55 and 80 nA
(`flow.bench_block`, as `vamatch bench channel --corners tt` runs it): offset -0.275 mV, gain error +0.16 /
+0.017 / +0.013 % at 0.5 / 12.3 / 80 nA, nonlinearity 0.35 mV, supply 181.8 uA, V_TDI at most 2.68 V; its
view is committed as tests/cases/channel_resized_sky130.yaml, and CI re-sizes it and benches its two ends.

## The channel's noise and the input loop's lag (issue 13)

The definition (spec table, noise_e's text): rms of the channel output over frames, referred to the input as
the charge of ONE detector when all four detectors carry it, e = sigma(V_out) / (dV_out/dQ_det) / q with
dQ_det = I tint; dV_out/dQ_det = 4 / C_TDI (a cell's charge moves onto C_TDI, eq. 3.4; C_S = C_F), so
e = sigma(V_out) C_TDI / (4 q), at 460 fF and 10 us, at zero input and at 1.2 nA (the row takes the larger),
integrated from 1 Hz (a one-second acquisition: flicker below the frame rate counts). Every noise source
counts: the eight cells, the two TDI amplifiers, the subtraction's, the kT/C of every switch and the offset
storage; the detectors' 1 MOhm shunts are noiseless (`noisy=0`) and their own noise (2qI, 4kT/R) is printed
beside. The per-cell figure (through one cell's gain, 1 / C_TDI) is 4 e. `vamatch bench channel --noise
[--frames N] [--report]` measures it (with `--report`: `reports/<kit>/noise.md`, and with `--frames` the
long form's frames as `tests/cases/trnoise_<kit>.csv`); CI runs the short form.

Three measurements of one figure, each against a prediction by hand:
- `.noise` of the continuous-time parts (benches/cell_noise.py, benches/amp_noise.py): a cell in its
  integration state with its shunt noiseless, its output current's density through the window's
  |H|^2 = tint^2 sinc^2(f tint) from 1 Hz (four independent signal cells: e = Q_cell / 2); each amplifier
  in the loop it closes when its noise is frozen (the TDI stage: the az sample on C_OS, which counts 1.17 at
  the read plus 0.46 at each of the four transfers, as an offset would; the hold loop read at az3; the
  subtraction's az3 sample and its read), composed through the offset storage's double sampling
  (|1 - exp(-j 2 pi f dt)|^2, dt the interval between the two samples); every switch's kT/C by hand (the
  cells' reset on C_int, S1 and S2 opening, az, az3; MCO, MI1/MFR after az3, MI2/MFO and the static 920 fF
  switches leave none). Their sum in power is the `.noise part`.
- A transient with trnoise sources (benches/trnoise.py): the channel flattened to the kit's devices, each
  with its own source sized from its own `.noise` at its own operating point (models/noise.device_noise):
  an active device a gate source (white floor and a fitted 1/f), a switch a drain source of 4 k T Ron. Many
  frames (15.01 us each: the single-frame schedule repeated) in ONE transient, in a fresh PID namespace
  (`unshare -pf`: trnoise's pool follows the process id), sigma across frames after one settling frame.
  A 4 k T Ron source leaves only 0.65 (SKY130) / 0.64 (IHP) of sqrt(kT/C) on the cell's C_int when its
  reset switch opens (at NT 2 ns: `pytest tests/test_trnoise.py -k ktc`), whatever the source's NT (0.25 to 2 ns,
  swept once): the switch's resistance rises over its 5 ns
  gate edge and the capacitor freezes at a few Ron, which a fixed source does not follow. So each switch's
  source is raised by the measured shortfall (`ktc_gain`, the kT/C bench on the cell's MR, measured again in
  every run). NT 2 ns (a cost of ~75 s a frame on SKY130, ~130 s on IHP, one core: timed once, not re-timed). It cannot hold flicker
  below 1/T (T its span: 21 frames, 315 us, 3.2 kHz), so the row adds the cells' `.noise` between 1 Hz and 1/T
  in power. The long form (21 frames: the sigma within 0.68 .. 1.32 at 95 %) is committed; `--streams S`
  runs S independent draws of F frames each (stream s: ngspice as PID 1 + s of its namespace) in parallel,
  pooled about one mean after each stream's settling frame (the CSV's `stream` column). CI's short form runs
  stream 0's first frame again and must reproduce it to 1 nV, then takes all committed frames. The draws are
  the deck's and the run's length's: the short form keeps the long form's stop time and halts after the first
  frame (`stop when time > t`); a run of one frame alone draws other values.
- The prediction (sizing/cell_noise.py, sizing/channel_noise.py): the loop devices' measured noise through
  the cell's small-signal graph (nodal solve with every device's gm, gmb, gds and capacitances) into the shunt
  and the copy; the amplifier's input-referred density (pair, mirror, second stage) through the hand loops;
  kT/C formulas.

noise_e_sch takes, per corner and input, the larger of the `.noise` part and the transient's figure (tt),
and the worst of them; noise_agreement the worse of the `.noise` part and the transient, each against the
prediction over its own band (tt).

Measured (`reports/<kit>/noise.md`, `vamatch bench channel --kit K --noise --report` on the committed 21-frame long form; e- in the row's
currency; the transient's 20 frames hold its sigma within 0.68 .. 1.32 at 95 %):

| | SKY130 zero / 1.2 nA | IHP SG13G2 zero / 1.2 nA |
|---|---|---|
| `.noise` part, tt / ff / ss | 1642 / 1703, 1657 / 1717, 1625 / 1686 | 1501 / 1610, 1497 / 1582, 1506 / 1620 |
| of which the cells' loops (tt, from 1 Hz) | 36 / 451 | 62 / 584 |
| TDI signal stage / replica / subtraction amplifiers (tt) | 1012 / 948 / 774 | 919 / 863 / 710 |
| kT/C: reset / S1 / S2 / az / az3 | 183 / 61 / 164 / 245 / 226 | 182 / 62 / 162 / 221 / 212 |
| transient (tt, 21 frames, T = 315 us) | 2400 / 2536 | 1946 / 1370 |
| row figure (larger of the two), tt | 2400 / 2573 | 1947 / 1610 |
| noise_e_sch (worst) | 2573: MISS | 1947: MISS |
| per-cell figure (4 x), tt | 9599 / 10292 | 7787 / 6438 |
| the detector's own noise beside (shot 2qI + shunt 4kT/R through the loop, not counted) | 1 / 63 | 1 / 81 |
| prediction from 1 Hz against `.noise` (tt) | 1488 / 1555: -9.4 / -8.7 % | 1359 / 1485: -9.4 / -7.7 % |
| prediction from 1/T against the transient (tt) | 1488 / 1491: -38.0 / -41.2 % | 1358 / 1372: -30.2 / +0.1 % |
| noise_agreement (worst) | -41.2 %: MISS | -30.2 %: MISS |
| a cell's loop at 1.2 nA from 1 Hz / 1/T (the flicker below the frame rate) | 901 / 220 e- | 1168 / 377 e- |

The transient sits 1.3-1.5 x above `.noise` at zero input on both kits and at 1.2 nA on SKY130 (IHP's 1.2 nA
agrees); its 20 frames allow 0.68 .. 1.32. Traced (SKY130 tt, zero input, the transient run again with one
group of sources at a time, 10-20 frames; runs not kept, not re-run): cells' devices 113 e- (`.noise` 36), the three amplifiers 1646 (1588),
the switches 556 (kT/C by hand 419; 361 without the kT/C gain), and the bias block 950, which the `.noise`
part and the prediction do not count: benches/amp_noise.py feeds each amplifier's iref from an ideal source.
Almost all of it is the NMOS feeds MBN1..3 (1138 e- alone): the amplifier's second-stage source MP7 (m = 11)
copies its diode MPB (m = 1), so the feed's current noise reaches `out` x 11 (121 in power), 8 x the second
stage's own. In power the groups make 1983 e-, within the 20-frame band of the 2400 measured. So the `.noise`
part, deterministic and within 10 % of the prediction (the tests hold 20 %), lacks the bias term, and the
transient is right. Next: the amp_noise bench fed from chan_bias (and its term in the prediction), and the
x 11 ratio taken out of the amplifier's bias (a larger MPB at a larger feed current, or a decoupled iref node).

Why the row is not met, and what it takes (measured, SKY130 tt unless said; e- in the row's currency):
- The input loop (the cell, issue 13's first suspect): the loop holds `det` at its devices' gate noise,
  which drives v/Rdet into the shunt: gm R << 1 (gms R = (gm + gmb) R of MN1: 0.031 on SKY130, 0.045
  on IHP at 1.2 nA, by hand from the tt tables' gm/ID and body factor) multiplies every loop device's noise into the input. Before (that cell's figures, not
  re-measured): 2790 e- a cell at 1.2 nA (1395 in the row), mostly the NMOS pair's flicker
  (73 %; IHP half PMOS mirror), under a loop of 1.2 kHz. Gate area x4 gave 1415 / 1502 e- a cell, x8
  1023 / 1084 (SKY130 / IHP). Built: ntau 0.625 (about 8x the area), L = 20 um: 901 e- a cell on SKY130
  (451 in the row), 1168 on IHP (reports/<kit>/noise.md; IHP's ntau relaxed to 0.78 by the detector bias at
  ff, views/ihp-sg13g2/cell_params.yaml); the cell grew from 1700 to 4141 um2 (SKY130) and 1914 to 4622 um2
  (IHP; reports/<kit>/unit_cell.md); the detector bias's sigma fell about threefold (4.3 -> 1.27 mV
  SKY130, 1.9 -> 0.69 mV IHP; starved inputs at 1.2 nA 62 -> 30 of 160 on SKY130, 55 -> 14 on IHP: the channel's
  Monte Carlo, above); the loop is slower (lag, below).
  A buffered CMI (a PMOS-input amplifier holding det against ground, driving MN1's gate) was prototyped (not
  kept; its figures not re-measured):
  about 950 e- a cell at 1.2 nA at 2 uA a cell, the lag gone, but a five-transistor amplifier's gain
  (~300, the HV PMOS's gm/gds) leaves 0.6-1.6 mV of systematic detector bias against the 100 uV row;
  cascoding its PMOS pair needs its gate below ground. Not built.
- The amplifiers (the finding of this issue): their sampled noise alone is 1642 e- (SKY130) / 1500 (IHP), the
  `.noise` part at zero input less the cells' loops (reports/<kit>/noise.md, tt): on SKY130 TDI signal stage 1012,
  replica 948, subtraction 774, kT/C 183 (reset) 61 (S1) 164 (S2) 245 (az) 226 (az3).
  The az sample counts three times (1.17 + 4 x 0.46, by hand from the loops' gains: sizing/channel_noise.py
  `samples`) like the offset it stores, and 68 % of its power lies above 10 MHz (the two-stage Miller amplifier's
  second stage in unity feedback; measured once, not re-run). Measured options (SKY130 tt,
  with the 451-512 e- cells; prototypes not kept, not re-run): a resistor in series with MAZ does not band-limit it (it sits inside the az
  loop: 924 -> 654 e- at best); more current barely helps (second stage x2: -1 %); a larger C_TDI makes it
  worse in electrons. What works: the amplifier's bandwidth lowered during az/az3 only (a second Miller
  capacitor of 3 x CC switched in through a transmission gate, with 100 k in series with MAZ/MAZ3): the az
  sample 924 -> 407 e-; with MI1 at 40 k (it band-limits the hold sample on C_S), the subtraction's CC x2 and
  C_OS, C_S = C_F x2 the total comes to 975 e- (SKY130) / 941 (IHP), 901 / 861 with an RC-limited output
  read, for 0 uA and about 5.6 pF more MIM: under the row but without margin, and the aim of 450 e- is out
  of reach while the cells alone give 451 (SKY130) and 584 (IHP) at tt. This is the next step (the amplifier is a signed-off block).

Lag (stretch row `lag`, benches/lag.py: one cell over periodic frames of 1 us reset + 10 us integration, a
step at a frame's start; reports/<kit>/noise.md, `vamatch bench channel --kit K --noise --report`; the frames
to 99 % are the same bench's `frames_to`, recorded with the row and not in the report):

| | SKY130 tt / ff / ss | IHP SG13G2 tt / ff / ss |
|---|---|---|
| 1.2 -> 12.3 nA | 99.9 / 99.9 / 99.9 % (99 % after 19 frames) | 98.4 / 98.6 / 98.4 % (13-15 frames) |
| 12.3 -> 1.2 nA | 79.0 / 78.8 / 79.3 % (99 % after ~157) | 72.9 / 73.1 / 72.9 % (91-118) |
| 0 -> 1.2 nA | 100.0 % at every corner (not half way after 350 frames; a run of 2000 frames, 22 ms, not kept, took half) | 100.0 % (the same) |
| loop bandwidth at 0 / 1.2 / 12.3 / 55 nA (tt) | 0.42 Hz / 153 Hz / 10.2 kHz / 80 kHz | 0.47 Hz / 253 Hz / 12.4 kHz / 75 kHz |

Before the noise sizing (the issue's first cell) the same steps read 92.6 / 36.1 / 100 % on SKY130 tt, at
1.2 kHz of loop bandwidth at 1.2 nA (that cell's figures, not re-measured): the gate area bought 3x less loop noise with 8x less bandwidth.
A CMI loop with a 1 MOhm shunt carries only the photocurrent: its bandwidth rises with the current to the
power 1.67-1.80 (weak inversion, gm Rdet << 1: the table's bandwidths from 1.2 to 12.3 nA, IHP and SKY130), so a step up from dark takes hundreds of frames; the buffered
cell above would remove it.

## Planted faults and damaged LVS copies

Every planted fault is a DELIBERATE TEST BUG under `tests/faults/` (each file's first lines say so and what
it breaks) that a test applies to a COPY of the view it damages; no function, option, parameter or
template branch under `vamatch/` builds a faulty design, and the committed views are never written:

| fault | copy damaged (tests/faults/) | the test, and the check that must fail |
|---|---|---|
| cell_fault_missized, tdi_amp_fault_missized | the block's schematic with MP3 (cell) / MP1 (amplifier) at half width, laid out by the placer (`netlist.py`) | test_cell_signoff.py, test_tdi_signoff.py: LVS against the intact schematic (property error, every tool of the kit) AND the extracted gain-error / offset row |
| cell_fault_spacing, cell_fault_open, cell_fault_short | the cell's GDS: an m1 patch at half the m1 spacing; a cut m1 track of `out`; an m3 strap between `vm` and `g` (`layout.py`) | test_cell_signoff.py: every DRC deck; every LVS tool |
| layout check: rings, dummies | the GDS without its tap rings (`layout.py`); the schematic without its dummies, laid out (`netlist.py`) | test_layout.py: guard_rings and dummies find none |
| layout check: one ring, one row, common centroid | one region's ring cut open, one group's end dummies taken out (`layout.py` ring_gap, without_dummies); the matched rows laid out sorted (`layout.py` sorted_rows) | test_layout_check.py: that region or group fails, the rest pass, the verdict is 0 |
| fault_replica_dummy_removed, fault_half_width_mirror | `channel.sp`: the replica's stage without its ten dummies; cell 1 of the stage on a unit cell with MP3 at half width (`channel.py`) | test_channel.py: the offset row; the TDI gain-error row |
| fault_avt_x3, cell_fault_avt_x3 | the Pelgrom views with the fitted AVT x 3 (`pelgrom.py`) | test_channel.py, test_cell_mc.py: the Monte Carlo agreement rows |
| the stage's S2a dummies; C_TDI at half its units | the stage netlist without MD2A_k (`netlist.py`); a copy of the stage's view | test_tdi_stage.py: the offset grows; dV doubles |
| a known pair mismatch | the Pelgrom bench's rows with A's threshold and width moved (`pelgrom.py`) | test_pelgrom.py: the extraction reads them back |
| LVS: W or L past / inside the tolerance; two ports swapped | the block's schematic (`lvs_damage.py`) | test_lvs_damage.py, below |

LVS alone must fail two more damaged copies of each laid-out block (the unit cell and the TDI amplifier),
on each kit and each LVS tool (tests/test_lvs_damage.py, against the layout the flow signed off):
- One device's W, and one's L, just past the tolerance the tool applies gives a property error; just inside
  it, a clean match. The device is picked by a rule: not tied off, no parallel twin, largest W (or L).
  Netgen applies the kit setup's `property ... tolerance` (read from the setup file: 1 % on W and L for the
  MOS used here, both kits). It flags a pair when 2|a - b| / (a + b) exceeds it; measured at a = 1, 1.01004
  matches and 1.01006 does not (tests/test_lvs_damage.py, test_netgen_edge_is_relative_to_the_mean). The IHP KLayout deck (run_lvs.py) sets no compare for MOS, so KLayout's
  default applies: W and L must agree to a relative 1e-6, in practice exactly (measured once with the deck on the
  cell's XMN1: +-0.99e-6 matches, +-1.01e-6 does not; test_klayout_default_compare_is_relative_1e6 holds the same
  edge on KLayout's NetlistComparer).
- Two ports swapped in the `.subckt` line fail LVS. Both tools pair a block's top-level pins by NAME, so such
  a copy still matches them ("Circuits match uniquely.", "Cell pin lists are equivalent."; "Congratulations!
  Netlists match."), while every netlist that uses the block instantiates it by POSITION. So vamatch compares
  the port order rather than running LVS one level up: the schematic's `.subckt <top>` port list must equal
  the layout's, or `pins_ok` (and the block's LVS row) fails. For netgen the layout's list is Magic's netlist,
  whose subckt line `pex.extract` writes in the order of the `.ports` file the placer puts beside the GDS; for
  KLayout it is that `.ports` file. A GDS without it is an error, never a pass.
- Not covered: the MIM's size tolerances (SKY130 w/l 1 %, IHP area/perimeter 1 %) are not damaged by a test.

## Libraries

numpy, scipy, pandas, jinja2, pyyaml, klayout, spicelib and pytest come from PyPI (pyproject.toml).
The benches report through `RES name value` lines that the control scripts echo (ngspice's own
`meas`), because one ngspice process runs all five transients of a corner and `meas` reads them
in place. Each transient also writes its waveform (`bench_<k>.raw`), and tests/test_recompute.py
re-reads it with spicelib's RawRead and recomputes gain error, nonlinearity, supply current and
detector bias independently. The gm/ID sweep writes one binary raw file that gmid.py reads with
RawRead. Still through `meas`/echo: the transient benches' readings (above). Through `wrdata`/echo
text: the Monte Carlo loops (Pelgrom pairs, the cell), whose draws are separate operating points
of one process (`mc_source` rebuilds the circuit each draw), not a waveform or a sweep. scipy
fits the censored sigma of the cell Monte Carlo; optuna comes with the area-versus-offset search.

## Kit recipes learned here (beyond shared KITNOTES)

The figures in these notes were measured once, by hand or by scripts not kept, when each note was written; where a
test or a committed file holds one today it is named, the others are not re-run.

- ngspice `reset` re-draws the kits' mismatch (agauss in the model cards) from the last `setseed`: the
  same seed before each reset gives the same draw to the last digit, another seed another. So the cases
  of one Monte Carlo run (alterparam + reset) share one draw when each is preceded by the run's setseed.
- A zero-current CMI cell (the replica's open input) leaves ngspice's operating point unsolved on IHP
  (gmin and source stepping fail; the pseudo-transient fallback ignores the .ic of the other cells and
  lands the lit ones starved). Holding every cell's loop nodes (.ic) at values found on one cell alone
  (its open state solves there) makes it converge at once, on both kits.
- An NMOS switch with its gate at 3.3 V stops conducting near 2.2 V (body effect, SKY130 HV): switches
  on nodes that follow the output to the top of its swing must be transmission gates.
- In a switched-capacitor transient, a 10 mV threshold probe moves the offset by a few uV, the size of
  the run's numerical scatter (the offset moved 7 uV between two tolerance settings): probe with 0.1 V.
  reltol 1e-3 moved it by 45 uV; abstol 1e-12 / chgtol 1e-16 against 1e-14 / 1e-17 moved it by 2-7 uV
  and ran four times faster on IHP (PSP).
- ngspice GMIN (1e-12 S by default) across every junction is pA at volts: in a loop carrying
  0.1 nA it was 4 pA of false leakage. Benches of nA circuits set `.option gmin=1e-15`.
- SKY130 `m=N` multiplies the current but not the mismatch: the `_mm` delvto divides by
  sqrt(l*w*mult) and `mult` defaults to 1, so an m=2 device draws one unit's mismatch (measured once,
  300 draws a device on the nfet W 3.18 L 2: m=2 3.24 mV against 2.29 for one device of the same total area;
  the figures are vamatch/sizing/matching.py's). The kit file writes `m={m} mult={m}`; netgen's
  setup deletes `mult`. IHP puts `m` in its sqrt(m*l*w) (measured correct).
- ngspice `mc_source` builds a new circuit and drops the `save` list: save again after each one,
  or op-point vectors of a `dc` sweep silently hold the last point only.
- SKY130 `_mm` varies VT only, yet in strong inversion the current factor follows it (BSIM4's
  mobility reads Vth): dbeta tracks dVT with correlation -1. The fit reports Abeta as it comes
  and beside it the part not explained by dVT (0.002 %um, interval through 0: tests/cases/pelgrom_sky130_*.yaml).
- IHP's 3 nm per-instance dW/dL adds beta mismatch that does not scale with area (pmos Abeta fit
  reduced chi2 4.6; its interval is widened by it). IHP HV PMOS pair AVT fits 6.5 mV um [6.1, 6.9]
  against the model's 6.36 (tests/cases/pelgrom_ihp-sg13g2_sg13_hv_pmos.yaml) (KITNOTES' 7.2 is not reproduced).
- ngspice 45 looks up a relative `.lib`/`.include` first in the current folder, then in every
  `sourcepath` entry, then beside the including file; IHP's .spiceinit puts its models folder on
  `sourcepath`, so a patched copy of cornerMOShv.lib still loads the kit's own includes. ngspice
  opens the includes of every section of a `.lib` file, used or not (and parses them: SKY130's
  sky130.lib.spice, 19 sections, loads in 9.2 s; its tt section alone, without the legacy discrete
  models, in 0.15 s). The gm/ID cache key hashes
  the files the deck reaches (14 on SKY130, its three lean copies among them, 119 with the kit's library;
  10 with the OSDI binaries on IHP: `gmid.model_files` at tt/ff/ss).
- The same corner name means opposite skews: SKY130 `sf` is fast-N / slow-P and lies beyond
  ff/ss; IHP `sf` is slow-N / fast-P and lies inside them (tests/test_gmid.py measures both).

- Magic (sky130A) extracts metal4 lying over a MIM top plate as met4-to-met3 overlap: capm sits in
  its own plane and shields nothing in extraction. The generator's full metal4 cover costs 5.4 fF a
  7.4 um unit that silicon does not have; the layout cuts it back to a 0.8 um strap a column
  (kit file `cap.trim`). IHP's extraction has no such artifact (0.43 fF a unit): no trim there.
- Magic's R+C netlist: `extresist` re-adds every coupling capacitor to ground at both of its ends
  (resis/ResReadExt.c: "Coupling capacitors are added twice, moving the capacitance to the
  substrate") while `ext2spice extresist on` keeps the original coupling caps, so each net's
  coupling came out a second time, to ground (caps to vss 264 fF against 131 fF C-only). The `rc`
  mode hides the `cap` lines of the .ext from extresist and restores them for ext2spice: every
  net's total capacitance then matches the C-only netlist's (largest difference over the nodes 8.19 % on the
  SKY130 cell: reports/sky130/unit_cell.md), and
  the R+C netlist is re-simulated at tt and gated (rows `cell_*_rc`). On IHP, extresist runs on
  the cell (no antenna diodes in it; it crashes on a dantenna) but its netlist is not consistent:
  caps to the substrate go to node 0 while the bulk becomes a separate net, and per-net totals
  differ by up to 70 %; R+C is therefore off there (`signoff.rc: false`).
- The out node carries about 25 fF of drains and wiring (5 % of 460 fF: 24.4 fF SKY130, 26.1 fF IHP in
  views/<kit>/cell_parasitics.yaml). `vamatch layout cell`
  measures it (extracted against schematic integration) into `views/<kit>/cell_parasitics.yaml`;
  `vamatch size cell` then draws the MIM for 460 fF minus that, and the schematic bench loads
  `out` with the same estimate (a bench element, not part of the cell).
- ngspice `meas ... at=T` with T equal to the stop time is "out of interval": run a few steps past it.
  `echo $&x` prints 6 digits while `meas` prints 7: the runner takes the 7-digit value.
- xschem batch netlisting needs `-q` (else `-x` waits), `--tcl "set lvs_netlist 1; set top_is_subckt 1"`
  for a netgen-comparable subckt (IHP: `lvs_netlist 0`, its lvs_format writes M/C primitives), and
  its messages reach only the `-l` log. IHP's xschemrc needs `PDK=ihp-sg13g2`.
- IHP layout: the cmim PCell's TopMetal1 plate is the MIM grown 0.06 and its Metal5 plate the MIM
  grown 0.6, so abutting units put TopMetal1 plates 1.08 apart (TM1.b wants 1.64): units 0.6 apart.
  A 2x2 via landing (0.70 of Metal2) does not fit a 0.30 spine at 0.54 pitch; 1x1 stacks with 0.38
  Metal3/Metal4 islands are clean. Internal net names go on TEXT 63/0, which Magic reads as a
  comment and LVS ignores: on x/25 they would become ports.
- IHP `run_drc.py` exits 1 when it finds violations, and hands `--density_thr` (default: every
  CPU) to the main and extra decks as their thread count: pass `--density_thr=1`.
- IHP `run_lvs.py` purges devices whose terminals all sit on one net from the LAYOUT netlist only
  (rule_decks/rfmos_model_mapping.lvs: purge_devices), so tied-off dummies in the schematic never
  match: the CDL written for it leaves them out (netgen still checks them). It wants M/C device
  lines; netgen with the IHP setup wants X lines and no parasitic C lines.
- ngspice trnoise, measured from a waveform's PSD (Welch): white, one-sided density 2 NA^2 NT (1.97 measured
  against 2.0); 1/f, 2 NAMP^2 NT (2 pi f NT)^-alpha (1.88 at alpha = 1, slope -1.02; tests/test_trnoise.py,
  test_calibration). Every trnoise point is a
  time-step breakpoint: cost goes as 1/NT, and points landing on a switch's 5 ns edge or on each other's stall
  ngspice ("timestep too small"): the sources' NT are moved off those grids. Run in a fresh PID namespace
  (`unshare -pf --mount-proc`, root), the draws are bit for bit the same from run to run (raws differ only in
  their Date line); ngspice as the namespace's PID 1 ignores a plain kill (kill -9).
- trnoise draws each source's whole sequence for the transient's stop time: a shorter run gives other values
  from its first point on. To reproduce a long run's first frames, keep its `tran` stop time and halt early
  with `stop when time > t` before `tran` (measured: the first frame to the last digit, 87 s against 26 min;
  timed once).
- A switch's 4 k T Ron source (Ron at its on-state operating point) leaves 0.64-0.71 of sqrt(kT/C) on the
  capacitor it opens on (the cell's MR on C_int, both kits, NT 0.25-2 ns alike; at NT 2 ns 0.649 on SKY130 and 0.639
  on IHP, tests/test_trnoise.py, test_ktc, which holds 0.55-0.8): over the 5 ns gate edge the
  resistance rises and the charge freezes at a few Ron. The trnoise bench raises the switches' sources by the
  measured shortfall (kT/C bench, 400 cycles, sigma within 1 -+ 0.07).
- A gate noise source on a weak-inversion device with a short NT shifts its mean current (23 mV rms at 0.5 ns
  on a 1.2 nA cell device: +24 %, exp(sigma^2 / 2 (n kT/q)^2) by hand: benches/trnoise.py, SIGMA_GATE's note): the cells' sources take NT 100 ns (their loops are far slower).
- spicelib's RawRead of a whole 2289-trace transient raw (IHP, flattened channel) took 11 GB: read only the
  traces needed.
- `.noise` of a cell with its detector: `R... noisy=0` makes the shunt noiseless; `alter r noisy=1` in the
  control block turns it back on for the detector's own noise.
