# Tufrad

Radiation-hardened standard cells for IHP SG13G2 on 3.3 V thick-oxide rows
(`sg13_hv_nmos`, `sg13_hv_pmos`), generated in Python from hand-written CDL, for
always-on housekeeping logic that must hold state through particle strikes.

## Set-up (two commands, fresh machine)

```
make          # builds the whole library: venv, rule table, template check, cells, views, reports
make test     # runs every gate (this is what .ci/run runs)
```

Both create `.venv` (Python 3.11) and install the pinned packages of `requirements.txt`
themselves. The kit tools are used where they lie: `klayout`, `ngspice`, `magic`,
`openroad`, `sta`, `yosys`, `iverilog` and `vvp` on PATH, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, and `$PYTHON_EXE` (else `/opt/eda/bin/python3`) for the kit's
`run_drc.py` / `run_lvs.py` (the environment's `PDK` names another kit; our scripts set
`PDK=ihp-sg13g2` where the kit needs it). `.ci/run` installs the Debian packages it uses when
missing (make, git), checks each of these tools and the kit and names the first one missing,
then runs `make test` and prints `reports/unmet.md`; it needs nothing from `$HOME`.
Build output goes to `build/` (ignored).

Pinned Python packages: ortools 9.15.6755 (placer), z3-solver 4.15.4.0 (router), numpy 2.4.6
(the router's shape-conflict search; ortools needs it too),
klayout 0.30.8 (same version as the `klayout` binary), pytest 9.2.0, pytest-xdist 3.8.0.

## Layout of the repository

| path | what |
|---|---|
| `tech/spec.toml`, `tufrad/spec.py`, `docs/spec.md` | the one written spec: corners, the RC corner paired with each, the block's SDC values and derates (`flow/housekeeping.sdc` is generated from it), Liberty axes and limits, every gate's tolerance |
| `docs/gates.md` | every gate with its limit, its just-past cases (must fail) and its just-inside case (passes) |
| `tufrad/rules.py` | the one rule table, read from the kit's JSON files (merged as the kit's deck merges them) |
| `tech/rules.txt` | its committed dump (a test regenerates it from the kit and compares) |
| `tech/template.toml`, `docs/template.md` | the row template and why each value was chosen |
| `tufrad/template.py` | loads the template and refuses an impossible one |
| `tufrad/layers.py` | GDS layers by the kit's names, read from the kit's `sg13g2.lyp` |
| `tech/tufrad_hardening.drc`, `docs/hardening.md` | the project's own hardening deck |
| `tufrad/checks.py` | runs the kit's decks and the own deck, parses their reports |
| `cells/<cell>.cdl`, `cells/library.toml` | the hand-written schematics and the short per-cell spec |
| `tufrad/cdl.py`, `place.py`, `route.py`, `draw.py`, `lef.py` | CDL reader, CP-SAT placer, z3 router, GDS and LEF emitters (docs/engine.md) |
| `tufrad/compose.py` | cells placed and routed as parts side by side in rows (the hardened latch and the spare-gate cell in two rows, the flip-flop in four), shared nets joined on Metal4/Metal5 (docs/hardening.md) |
| `tufrad/ffbench.py` | the flip-flop's CLK -> Q in the inv_1 harness (inv_1 drivers, 4 x inv_1 load; its missed goal is the row `delay:tuf_dfhr_1:clk_to_q` of reports/unmet.md), its own bench, in reports/characterization.md |
| `tufrad/verify.py`, `xor.py`, `arrays.py` | sensitive spacings re-measured on the GDS, XOR against the kit, DRC/LVS test layouts |
| `tufrad/build.py` | builds and signs off the whole library, writes `lef/tufrad.lef` and `reports/cells.md` |
| `lef/tufrad.lef` | committed LEF (a test requires it to equal the build's) |
| `reports/cells.md` | per cell: sites, area, placer status, DRC, LVS, ratio to the kit's cell |
| `reports/hardening.md` | per hardened cell: area ratios and every sensitive pair's measured drain spacing |
| `tufrad/extract.py`, `spice.py`, `char.py`, `liberty.py`, `verilog.py` | Magic extraction, ngspice benches, Liberty and Verilog views (docs/characterization.md) |
| `liberty/*.lib`, `verilog/tufrad.v` | committed Liberty (typ 3.3 V 25 C, slow 3.0 V 125 C) and Verilog models (a test requires them to equal the build's) |
| `reports/characterization.md` | FO4, pin capacitance, delay, leakage per state, the kit's cells through the same harness |
| `tufrad/libcheck.py` | the independent Liberty check (`make libcheck`): its own ngspice benches re-simulate every entry type of every cell at every corner at chosen table points and compare within the spec's `[libcheck]` tolerances (reports/characterization.md, "How each entry type is measured and checked") |
| `tufrad/figcheck.py` | the independent check of the reported figures: FO4, the kit cells' harness leakage, the cells-at-a-glance table against the Liberty, one node's and one pair's critical charge per hardened cell |
| `tufrad/datasheet.py`, `docs/datasheets/` | one generated datasheet per cell (committed; a test requires them to equal the generator's), layout pictures built into `build/datasheets/` |
| `flow/`, `tufrad/block.py` | the first OpenROAD block: housekeeping RTL and testbench, Yosys / OpenROAD / OpenSTA scripts, the flow driver (merged GDS, kit DRC and LVS) |
| `reports/block.md` | the block: area, utilisation, cells, slack per corner, DRC, LVS, run time |
| `tufrad/latchsim.py`, `tufrad/seu.py` | latch and C-element function benches; upset sweeps (critical charge per node and pair) |
| `reports/upset.md`, `reports/upset.csv` | upset sweeps on the extracted netlists of the latch, the flip-flop and the C-element (and the schematics), with unhardened references; a strike survives only if the output also holds through a 100 ms long hold |
| `reports/unmet.md`, `tufrad/unmet.py` | the one list of figures not yet met, printed at the end of `.ci/run`; a gate whose figure is missed looks its row up there (no skip, no xfail) |
| `tests/cases/tuf_dlhr_1_floating.cdl` | planted case: the latch before issue 14, whose state floats after a DICE double upset (the long hold must fail it) |
| `tests/` | the gates; `tests/cases/` inputs written by the project |

Make targets: `make` (everything), `make lib` (cells, LEF, sign-off, report), `make char`
(extraction, Liberty, Verilog, characterization report), `make libcheck` (the independent
Liberty check), `make datasheets` (docs/datasheets and
the layout pictures),
`make block` (the housekeeping block of `flow/` through Yosys, OpenROAD, OpenSTA and the kit's DRC/LVS,
`reports/block.md`), `make seu` (upset sweeps, `reports/upset.md`), `make test`, `make drc`, `make lvs` (those gates alone), `make rules` (regenerate the
rule dump), `make template` (validate the template), `make clean`.

Time on this 8-core machine (2026-12-17, 25 cells, issue 17 landing): `.ci/run` on a fresh clone
with an empty HOME, alone: 36.9 min (`make test` 2196 s on 8 workers, one test at a time per
worker, 688 passed, at 77dea60; the independent Liberty check of
every cell at both corners is the long pole, its flip-flop checks about 15-35 min each beside
the rest; `reports/stage_times.md` keeps each landing's stage times). `make lib` about 4 min,
`make char` about 24 min (the storage cells' setup/hold searches are most of it), `make libcheck`
16 min on 6 jobs (2771 CPU-s; the flip-flop's 950 s on one thread is the long pole),
`make figcheck` under a minute, `make block` about 2 min, `make seu` about 45 min on 5 processes
(one session per cell, netlist, corner and phase; the flip-flop's extracted sessions, 16-35 min
each, are the long pole), plus about a minute for the venv on a fresh machine.

Extraction uses Magic (on PATH, with the kit's magicrc) rather than klayout-pex: see
docs/characterization.md.
