    python3 -m pip install -e . && vamatch run --kit sky130
    python3 -m pip install -e . && python3 -m pytest -q -rs tests

# vamatch

The two lines above are the set-up of a fresh machine (ngspice, Magic, Netgen, KLayout on PATH,
the kits under `$PDK_ROOT`): the first installs the tool and runs the main job on its embedded
default — the current-mirroring-integration (CMI) unit cell on SKY130, sized, benched at the
table's corners (tt/ff/ss), laid out, signed off (DRC, LVS, extraction) and re-simulated — then
prints the specification table and the unmet list. The second runs the tests (`.ci/run` calls
it); they take the cell through the same chain on SKY130 and on IHP SG13G2.

vamatch sizes the readout channel of scanning infrared line arrays: CMI unit cells, a TDI (N = 4)
switched-capacitor summing amplifier and a zero-current replica channel, on SKY130 and IHP SG13G2.

## Commands

    vamatch size cell --kit sky130|ihp-sg13g2 [--iin 1.2n,55n --tint 10u --cint 460f,920f]  # writes views/<kit>/
    vamatch bench cell --kit K [--corners tt,ff,ss] [--netlist extracted.spice]
    vamatch layout cell --kit K [--corners tt,ff,ss]   # layout, checks, DRC, LVS, PEX, re-bench, report
    vamatch run --kit K                                # all of the above, then the spec
    vamatch spec [--runs runs/pytest] [--strict]       # the table, the bench inputs and the unmet list

Defaults (currents, time, capacitors, corners of each kit) come from the `bench:` section of the
specification table (vamatch/spec/table.yaml), which a test holds against the brief's figures.
Not built yet (they stand in the unmet list): `pelgrom`, `size/bench/layout channel`.
Bad input (unknown kit, device or corner, a non-positive current, a missing tool or kit, a kit
without a layout recipe) gives one line on stderr and exit code 2; every run has its own numbered
folder under `runs/`, kept on failure.

## Layout of the code

| folder | what |
|---|---|
| `vamatch/kits/` | one YAML file a kit: models, corners, devices, mismatch, the layout recipe (layers, rule values, rings, wells, cap plates and via stacks), sign-off decks, xschem symbols |
| `vamatch/models/` | gm/ID tables (swept once per kit, device, corner; cached in `~/.cache/vamatch`) |
| `vamatch/sizing/` | the unit-cell sizing rules (gm/ID, bandwidth, Pelgrom) and the kits' MIM model |
| `vamatch/templates/` | jinja2 SPICE and xschem: the cell, the gm/ID sweep, the benches |
| `vamatch/benches/` | batch ngspice runner and benches |
| `vamatch/layout/` | `placer.py`, the ONE kit-neutral placer (rows, common-centroid sequences with dummies, rings, cap array, tracks, spines, pins); a device module a kit (`devices_sky130.py`: Magic generators; `devices_ihp.py`: SG13_dev PCells in KLayout with the gate strap they lack); layout checks; planted faults |
| `vamatch/signoff/` | DRC (Magic, KLayout sky130A_mr.drc, the IHP kit's run_drc.py), LVS (Netgen; the IHP kit's run_lvs.py), extraction (Magic) |
| `vamatch/spec/` | the specification table (`table.yaml`: rows, bench inputs), checker, unmet list |
| `views/<kit>/` | small committed views: sized parameters, schematic netlist, xschem schematic, out-node parasitic |
| `reports/<kit>/` | short committed reports of measured figures |

## The unit cell (issues 2 and 5)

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
both the matched device and the cascode saturate (4 kT/q) from Imin to Imax. The MIM unit is
sized on the kit's own model: C = density (W + edge)(L + edge) + perimeter 2 (W + L) (SKY130
2 fF/um2 on W + 0.15; IHP cap_cmim 1.5 fF/um2 plus 40 aF/um), which a test measures in ngspice.

The same templates, sizing, placer, checks and sign-off run on both kits; what differs is data in
the kit file. Measured figures are in reports/<kit>/unit_cell.md. Sign-off on IHP SG13G2: the
kit's KLayout DRC deck `run_drc.py` (every rule group it runs by default; `--no_density` until a
finished tile), LVS with BOTH the kit's `run_lvs.py` and netgen with the kit's setup file, Magic C
extraction with the kit's magicrc, and the bench re-run on the extracted netlist at tt/ff/ss. A
spine row (`cell_out_cap`) holds the extracted capacitance on `out` (MIM devices by the kit's
model plus parasitic C) within 10 % of what the cell was sized to integrate on, so a MIM counted
twice (IHP-Open-PDK issues 802/803) or lost fails it.

## Libraries

numpy, scipy, pandas, jinja2, pyyaml, klayout, spicelib and pytest come from PyPI (pyproject.toml).
The benches report through `RES name value` lines that the control scripts echo (ngspice's own
`meas`), because one ngspice process runs all five transients of a corner and `meas` reads them
in place. Each transient also writes its waveform (`bench_<k>.raw`), and tests/test_recompute.py
re-reads it with spicelib's RawRead and recomputes gain error, nonlinearity and supply current
independently. optuna comes with the area-versus-offset search; scipy is not used yet.

## Kit recipes learned here (beyond shared KITNOTES)

- Magic (sky130A) extracts metal4 lying over a MIM top plate as met4-to-met3 overlap: capm sits in
  its own plane and shields nothing in extraction. The generator's full metal4 cover costs 5.4 fF a
  7.4 um unit that silicon does not have; the layout cuts it back to a 0.8 um strap a column
  (kit file `cap.trim`). IHP's extraction has no such artifact (0.43 fF a unit): no trim there.
- Magic's R+C netlist: `extresist` re-adds every coupling capacitor to ground at both of its ends
  (resis/ResReadExt.c: "Coupling capacitors are added twice, moving the capacitance to the
  substrate") while `ext2spice extresist on` keeps the original coupling caps, so each net's
  coupling came out a second time, to ground (caps to vss 264 fF against 131 fF C-only). The `rc`
  mode hides the `cap` lines of the .ext from extresist and restores them for ext2spice: every
  net's total capacitance then matches the C-only netlist within 1.6 % on the SKY130 cell, and
  the R+C netlist is re-simulated at tt and gated (rows `cell_*_rc`). On IHP, extresist runs on
  the cell (no antenna diodes in it; it crashes on a dantenna) but its netlist is not consistent:
  caps to the substrate go to node 0 while the bulk becomes a separate net, and per-net totals
  differ by up to 70 %; R+C is therefore off there (`signoff.rc: false`).
- The out node carries about 20 fF of drains and wiring (4 % of 460 fF). `vamatch layout cell`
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
