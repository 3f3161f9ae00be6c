    python3 -m pip install -e . && vamatch run --kit sky130
    python3 -m pip install -e . && python3 -m pytest -q -rs tests

# vamatch

The two lines above are the set-up of a fresh machine (ngspice, Magic, Netgen, KLayout on PATH,
the kits under `$PDK_ROOT`): the first installs the tool and runs the main job on its embedded
default — the current-mirroring-integration (CMI) unit cell on SKY130, sized, benched at tt/ff/ss,
laid out, signed off (DRC on both decks, LVS, extraction) and re-simulated — then prints the
specification table and the unmet list. The second runs the tests (`.ci/run` calls it).

vamatch sizes the readout channel of scanning infrared line arrays: CMI unit cells, a TDI (N = 4)
switched-capacitor summing amplifier and a zero-current replica channel, on SKY130 and IHP SG13G2.

## Commands

    vamatch size cell --kit sky130 [--iin 1.2n,55n --tint 10u --cint 460f,920f]   # writes views/<kit>/
    vamatch bench cell --kit sky130 --corners tt,ff,ss [--netlist extracted.spice]
    vamatch layout cell --kit sky130 --corners tt,ff,ss   # layout, checks, DRC, LVS, PEX, re-bench
    vamatch run --kit sky130                              # all of the above, then the spec
    vamatch spec [--runs runs/pytest] [--strict]          # the table and the unmet list

Not built yet (they stand in the unmet list): `pelgrom`, `size/bench/layout channel`.
Bad input (unknown kit, device or corner, a non-positive current, a missing tool or kit) gives
one line on stderr and exit code 2; every run has its own numbered folder under `runs/`, kept on failure.

## Layout of the code

| folder | what |
|---|---|
| `vamatch/kits/` | one YAML file a kit: models, corners, devices, recipes' paths |
| `vamatch/models/` | gm/ID tables (swept once per kit, device, corner; cached in `~/.cache/vamatch`) |
| `vamatch/sizing/` | the unit-cell sizing rules (gm/ID, bandwidth, Pelgrom) |
| `vamatch/templates/` | jinja2 SPICE: the cell, the gm/ID sweep, the benches |
| `vamatch/benches/` | batch ngspice runner and benches |
| `vamatch/layout/` | Magic device generation, klayout.db placement and wiring, layout checks, planted faults |
| `vamatch/signoff/` | DRC (Magic, KLayout), LVS (Netgen), extraction (Magic) |
| `vamatch/spec/` | the specification table (`table.yaml`) and the unmet list |
| `views/<kit>/` | small committed views: sized parameters, schematic netlist |
| `reports/<kit>/` | short committed reports of measured figures |

## The unit cell (issue 2)

Thesis section 3.3.1.1 / Fig. 3.6: MN1/MN2 (NMOS) hold the detector node at the potential of
MN2's source, so the detector sits at near-zero bias; a PMOS mirror MP1..MP3 regenerates the
photocurrent off-pixel into 460 fF of MIM capacitance (4 units); an NMOS reset switch MR with a
half-size dummy switch MRD. NMOS and PMOS cascodes were added by analysis: without them the
drain-voltage difference of the matched pair (DIBL) moves the detector node by ~1.7 mV at 1.2 nA,
which on a 1 MOhm detector is a 1.7 nA error (146 % gain error measured in ngspice). The cascode
gates vbn/vbp are bench supplies for this cell; the channel will bias them on chip.

Sizing rules (vamatch/sizing/cell.py): the mirror gate area is capped by settling, tau = C_gate /
gm(Imin) <= tint / 5; among the lengths that allow it, the PMOS takes the lowest current-copy
mismatch and the NMOS the lowest offset; cascode gate bias is the centre of the window in which
both the matched device and the cascode saturate (4 kT/q) from Imin to Imax.

## Libraries

numpy, scipy, pandas, jinja2, pyyaml, klayout, spicelib and pytest come from PyPI (pyproject.toml).
Decks are read through `RES name value` lines that the control scripts echo (ngspice's own `meas`),
so spicelib is installed but not yet needed; optuna comes with the area-versus-offset search.

## Kit recipes learned here (beyond shared KITNOTES)

- Magic (sky130A) extracts metal4 lying over a MIM top plate as met4-to-met3 overlap: capm sits in
  its own plane and shields nothing in extraction. The generator's full metal4 cover costs 5.4 fF a
  7.4 um unit that silicon does not have; the layout cuts it back to a 0.8 um strap a column.
- Magic's R+C netlist (`extresist` + `ext2spice extresist on`) writes each node's ground cap twice:
  on the cell its caps to vss sum to 264 fF against 131 fF in the C-only netlist of the same GDS.
  Sign-off re-simulates the C-only netlist; the R+C one is re-simulated at tt and reported.
- The out node carries about 20 fF of drains and wiring (4 % of 460 fF). `vamatch layout cell`
  measures it (extracted against schematic integration) into `views/<kit>/cell_parasitics.yaml`;
  `vamatch size cell` then draws the MIM for 460 fF minus that, and the schematic bench loads
  `out` with the same estimate (a bench element, not part of the cell).
- ngspice `meas ... at=T` with T equal to the stop time is "out of interval": run a few steps past it.
- xschem batch netlisting needs `-q` (else `-x` waits), `--tcl "set lvs_netlist 1; set top_is_subckt 1"`
  for a netgen-comparable subckt, and its messages reach only the `-l` log.
