# Characterization: extraction, post-layout function, Liberty, Verilog

```
build/gds/<cell>.gds (make lib)
  -> tufrad/extract.py   cell between two tuf_tap cells, Magic + the kit's magicrc -> extracted .spice
                         (checked: X devices of the kit, bulks on the rails, same devices as the CDL)
  -> tufrad/char.py      ngspice benches (tufrad/spice.py), one process per cell and corner
                         (combinational cells: one more per arc, run side by side)
  -> tufrad/liberty.py   liberty/tufrad_typ_3p30V_25C.lib, liberty/tufrad_slow_3p00V_125C.lib
  -> tufrad/verilog.py   verilog/tufrad.v (behavioural, specify blocks)
  -> checks              function vs Verilog (Icarus), OpenSTA reads, Yosys maps + equivalence
  -> tufrad/charreport.py reports/characterization.md (with the kit's cells through the same harness)
```

`make char` runs it all (about 55 s on 8 cores after `make lib`); nothing is written unless
every check passes (Liberty, Verilog and report are written to a temporary name and renamed).
Extraction and simulation output stays in `build/char/`.

## Extractor: Magic

Magic 8.3 with the kit's `libs.tech/magic/ihp-sg13g2.magicrc` (PDK=ihp-sg13g2) works out of
the box here: 0.4 s per cell, devices come out as `sg13_hv_nmos`/`sg13_hv_pmos` subcircuit
instances (`X...`) with AD/AS/PD/PS, and every coupling capacitance is kept
(`ext2spice lvs` then `ext2spice cthresh 0`). klayout-pex was not needed: it would want its own
Python 3.12 venv and package install for the same result on cells this small (no resistance
worth extracting in a 1-5 um cell; Magic's capacitances are the parasitics that matter).

* Each cell is extracted between two `tuf_tap` cells (`arrays.lvs_wrap`), so the substrate and
  NWell reach VSS and VDD through the taps as in a row; a bulk anywhere else is refused.
* Work-around for the kit's Magic tech file: Magic recognises the marked `dantenna` diode only
  outside ThickGateOx, and our rows carry ThickGateOx edge to edge. The copy handed to Magic has
  ThickGateOx cleared under `Recog.diode` only; the kit's KLayout LVS (in `make lib`) matches the
  same diode without help.
* The extracted netlist must have the CDL's ports and, per model, the same total width for each
  (gate, {drain, source}, bulk, length) connection (internal nets anonymised; full LVS is the kit's).
  A rail short merges VDD and VSS and is refused for a missing port.

## Corners and models

| corner | models | VDD | T | Liberty |
|---|---|---|---|---|
| typ | `cornerMOShv.lib mos_tt`, `cornerDIO.lib dio_tt` | 3.3 V | 25 C | `liberty/tufrad_typ_3p30V_25C.lib` |
| slow | `cornerMOShv.lib mos_ss`, `cornerDIO.lib dio_ss` | 3.0 V | 125 C | `liberty/tufrad_slow_3p00V_125C.lib` |

The kit's `.spiceinit` (OSDI PSP103) is copied beside each deck, with one line added:
`set num_threads=1` (ngspice's default second OpenMP thread only spins: twice the CPU, no
speed-up, and our decks already run as parallel processes).

## Benches (tufrad/char.py)

Many independent copies of the cell in one netlist, each with its own VDD source, so one
process measures a whole table:

* **Tables** (combinational cells), per arc: 7 x 7 copies. Input transition (20-80 %, a linear
  ramp of slew/0.6) `0.02 0.05 0.1 0.2 0.4 0.8 1.6` ns; load `0.002 0.005 0.01 0.02 0.04 0.08 0.16`
  pF times the drive strength (x1, x2, x4: one template per drive). Input rises, then falls one
  window later (window = largest ramp + 5 ns, widened x1.5 until every output is within 2 % of its
  rail at the end of both windows). Delay 50 %-50 %, transition 20-80 %, largest time step 5 ps
  (measured on tuf_inv_1 against a 1 ps step: at most 1.5 % on any entry, 0.4 % on energy).
  The side inputs sit at the state that makes the output follow the input (from the function).
* **Internal power**: supply energy in each edge window minus leakage times the window; for the
  edge where the output rises, minus C_load x VDD^2 (the load's share, which tools count as
  switching power). Units pJ (pF x V^2).
* **Pin capacitance**: charge delivered by the input source over the whole window / VDD, rise and
  fall, at the middle of the table (with `rise/fall_capacitance_range` over all 49 points). It
  includes the Miller charge; the kit's tiny inverter comes out 1.31x its Liberty value this way.
* **Leakage**: DC operating point of every input state (a copy each), power drawn from VDD and
  from the inputs. Liberty writes values under 0.001 pW as 0 (below the solver's resolution).
* **Function**: one copy steps through every input vector and back (5 ns each, 0.1 ns edges,
  middle-table load); levels read at the end of each step (1 above 90 % VDD, 0 below 10 %), plus
  the DC level of every state. Icarus simulates `verilog/tufrad.v` (specify on) with the same
  vectors; both must equal the function.
* **Tie cells**: output level without load, with a resistor to the other rail that draws 10 uA at
  full swing, and after a 0 -> VDD supply ramp (100 ns) under that load.
* **Decap**: C(VDD-VSS) by AC at 1 MHz. What the capacitor devices (d = s = b) add - the cell
  minus the same netlist without them - must reach 0.9 x their gate area x the capacitance per
  area of a 10 x 10 um reference device of the same model and bias in the same deck.
  DC current < 10 nA.
* **Antenna**: forward current at A = -0.8 V must exceed 10 nA (the diode is there), reverse
  current at A = VDD must stay under 10 nA; pin capacitance at VDD/2 by AC.
* **Tap, fill**: DC current VDD-VSS < 10 nA ("no DC path").
* **FO4** (report): three tuf_inv_1 in a chain, each loaded by three more copies; middle stage.

## Liberty

Units ns, pF, pJ, pW, V. Thresholds as the kit's: delay 50 %, slew 20-80 %, `slew_derate_from_library 1`.
Per cell: area (LEF SIZE of `lef/tufrad.lef`), `cell_footprint`, leakage per input state with
`when` and the mean as `cell_leakage_power`, pin capacitances, `max_transition` 1.6 ns (inputs and
outputs), `max_capacitance` = the largest table load, NLDM `cell_rise`, `rise_transition`,
`cell_fall`, `fall_transition` and `internal_power` 7 x 7. Tie cells: `function : "1"` / `"0"`.
Tap, fill, decap and antenna: `dont_touch`, `dont_use` (decap `is_decap_cell`, fill
`is_filler_cell`, the kit's own attributes; OpenSTA and Yosys accept them silently). The antenna
keeps its input pin with the diode capacitance.

Output is deterministic: numbers with 5 significant digits, no date, cells in
`cells/library.toml` order. A rebuild must give the same bytes (`tests/test_char.py`).

Cells of `cells/library.toml` that are not characterized are listed in `tufrad.char.PENDING`
with the reason (now `tuf_c3_1`, sequential); any other unknown cell family stops the run.

## Tests (tests/test_char.py) and the damaged copy each must catch

| check | tolerance | damaged copy that fails it |
|---|---|---|
| extracted devices are hv X subcircuits, bulks on the rails | exact | pmos bulk moved to its own net |
| extraction agrees with the CDL | exact widths | CDL copy with one width changed; GDS with a Metal1 rail short |
| committed Liberty = rebuild (per cell and corner, header, nothing else) | bit for bit | one digit changed; a stray line between cells |
| committed Verilog = regenerated from the typ Liberty | bit for bit | one specify delay doubled |
| post-layout function = Verilog = function, both corners | exact levels | Verilog copy with nand written as and; netlist without the B pull-up |
| tie level under load and after power-up | 90 % / 10 % of VDD | tiehi without its pmos |
| decap capacitance, DC path | 0.9 x area estimate, 10 nA | capacitor gate shorted to its plate; capacitor removed; 100 Mohm rail to rail |
| antenna diode | 10 nA forward, 10 nA reverse | diode removed; 100 Mohm A to VSS |
| one arc per cell (first input, table point 4,4): OpenSTA on the committed Liberty vs a fresh one-copy simulation at a 1 ps step | 10 % on delay and transition, rise and fall | cell_rise of that point halved |
| OpenSTA reads each file, all cells, no warning or error | none | a table row one value short |
| Yosys `abc -liberty` + `hilomap` maps a small design onto tuf_* cells only, proven equivalent (SAT) with the behavioural models | exact | nand2's function written as an and |
| bad input | one-line error, exit != 0, nothing written | missing GDS directory; unknown device model; truncated Liberty |
