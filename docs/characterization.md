# Characterization: extraction, post-layout function, Liberty, Verilog

```
build/gds/<cell>.gds (make lib)
  -> tufrad/extract.py   cell between two tuf_tap cells, Magic + the kit's magicrc -> extracted .spice
                         (checked: X devices of the kit, bulks on the rails, same devices as the CDL)
  -> tufrad/char.py      ngspice benches (tufrad/spice.py), one process per cell and corner
                         (combinational cells: one more per arc, run side by side;
                          storage cells: one per deck below, SEQ_THREADS = 8 at a time)
  -> tufrad/liberty.py   liberty/tufrad_typ_3p30V_25C.lib, liberty/tufrad_slow_3p00V_125C.lib
  -> tufrad/verilog.py   verilog/tufrad.v (behavioural, specify blocks)
  -> checks              function vs Verilog (Icarus), OpenSTA reads, Yosys maps + equivalence
  -> tufrad/charreport.py reports/characterization.md (with the kit's cells through the same harness)
```

`make char` runs it all: about 25-30 min on 8 cores after `make lib` (it was 55 s before the
storage cells). Almost all of it is the flip-flop's and the latch's setup/hold searches (per
corner 16 points x 4 checks x 11 bisection steps, 2.5 s of CPU per flip-flop copy and step);
the flip-flop at typ ends the run (its task: 14 min alone with the slow corner, up to 29 min
with everything else sharing the machine; per-cell times in reports/characterization.md).
Nothing is written unless
every check passes (Liberty, Verilog and report are written to a temporary name and renamed).
Extraction and simulation output stays in `build/char/`; `build/char/raw.json` keeps the
simulations' results, and `python -m tufrad.char --reuse` writes and checks the views from it
again without simulating (for work on the writers).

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

The corners (model file and sections, VDD, temperature, Liberty name) are `tech/spec.toml`'s
`[corners.*]` (docs/spec.md): typ (`mos_tt` / `dio_tt`, 3.3 V, 25 C) and slow (`mos_ss` /
`dio_ss`, 3.0 V, 125 C), each Liberty file named after its corner.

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
* **Internal power**: supply energy in each edge window, minus the leakage of the state the
  window ends in (its DC operating point from the leakage copies, times the window); for the
  edge where the output rises, plus the load's charge still due when the window ends
  (C_load x (VDD - v_end) x VDD: the window ends with the output within 2 % of its rail, and that
  last charge comes from VDD) and minus C_load x VDD^2 (the load's share, which tools count as
  switching power). Units pJ (pF x V^2). Until issue 17 the leakage was a sample of the
  transient supply current at the window's end, times the window, and the window ended with the
  output 2 % off its rail: at a large load the sample was still charging current (2.4 uA against
  pA of leakage), so tuf_nor2_1 A's rise_power at (1.6 ns, 0.16 pF), typ, read 0.0492 pJ; it is
  now measured as above (the issue's bench, a 40 ns window, gives 0.1171 pJ).
* **Pin capacitance**: charge delivered by the input source over an edge's whole window / VDD,
  rise and fall, measured in every state of the other inputs and written as the largest (below).
  It includes the Miller charge; the kit's tiny inverter comes out 1.31x its Liberty value this way.

**Pin capacitance, the rule for every cell.** An input's `rise_capacitance` (`fall_capacitance`) is
the largest charge per rising (falling) edge / VDD over every state the pin can toggle in, at the
middle slew (0.2 ns) and middle load (0.02 pF x drive); `capacitance` is their mean. Combinational
cells: one more copy per combination of the other inputs, sensitizing or not (in a non-sensitizing
state the output must stay put, in a sensitizing one follow the input, within 2 % of its rail at
the end of each window), in the deck of the pin's arc, in its windows (no extra process). Storage
cells: one more copy per input and stored state of `seq_states` (latch 6, flip-flop 8, C-element 14:
both clock states, both stored values), in the deck of the pin's first held-output variant: the
inputs walk into the state (`STATE_STEP` = 2.5 ns apart), the output must hold the stored value,
then the pin makes its one edge out of that state at the middle slew, and the output must end
where the cell's function puts it (the latch's D while GATE is high: Q follows). The held-output
variants and the arcs' windows at the middle point (the latch's D->Q: D toggling while
transparent) join the same maximum. `rise/fall_capacitance_range` span everything measured: every
state, every table point of the pin's arcs, every slew of its held-output variants. The per-state
charges stay in the results (`pins.<pin>.states`, `build/char/raw.json`); `tests/test_pincap.py`
re-measures the latch's D (GATE high, GATE low holding 0 and 1) and the nand2's A (B = 0, B = 1)
on a bench of its own and requires the written value within 10 % of the largest state.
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

### Storage cells: latch `tuf_dlhr_1`, flip-flop `tuf_dfhr_1`, C-element `tuf_c3_1`

Same harness, with history: each copy first drives the cell into a known state with
preparing edges (0.1 ns slew), then applies the measured edge, whose window opens 3 ns
(`PREP_LEAD`) after the last preparing edge (the same lead before the clock edge of a setup,
hold or pulse-width copy). With 0.5 ns, what a preparing edge set off was
not over: the C-element's stack nodes were still moving (A -> Y rise at (0.02 ns, 2 fF), slow,
317 ps against 303 ps settled) and the latch's D input power while closed took in the tail of
GATE's fall (0.033 pJ against 0.0042 pJ, typ); the independent check (`tufrad/libcheck.py`,
below) found both. Largest time step 20 ps
(`SEQ_TMAX`): on the latch's D->Q at 0.2 ns / 0.02 pF, 5 ps and 20 ps agree within 0.01 ps;
every arc is re-simulated at a 1 ps step by a test (below). The time a deck takes is set by
its edges, not by the step limit (a flip-flop deck: 10.2 s at 20 ps, 8.4 s at 50 ps).

* **The flip-flop in the inv_1 harness** (`tufrad/ffbench.py`, run by `make char` for
  the report, its own bench): CLK -> Q on the extracted netlist, each input driven by an
  extracted tuf_inv_1 (itself fed by a 0.2 ns ramp through another tuf_inv_1), Q loaded by four
  tuf_inv_1 inputs, 50 % to 50 %.  The brief measured the public 3.3 V dfrbp_1 (585 / 616 ps typ)
  and the flip-flop before issue 15 (885 / 350 ps) in the same harness; the report shows them
  beside this run, and `tests/test_char.py` holds the comparison to reports/unmet.md.
* **Arcs** (7 x 7, the combinational grid, one deck per input slew): latch D->Q (GATE high,
  `combinational`, positive unate) and GATE->Q (`rising_edge`: D changed while closed, then
  GATE opens); flip-flop CLK->Q (`rising_edge`: capture 0, D up, capture 1, D down, capture 0);
  C-element A, B, C -> Y (`combinational`, positive unate: the other two inputs go first, so
  the measured input's edge is the one that moves Y). Delay, transition and settling as for the
  combinational cells.
* **Input power and capacitance** with the output held (one deck per pin, the 7 slews): the
  latch's D while GATE is low (`when : "!GATE"`), its GATE with D = Q; the flip-flop's D with
  CLK low and high (`when : "!CLK"`, `"CLK"`), its CLK with D = Q; each C-element input with the
  other two disagreeing. A pin power without `when` is counted by the tools on every edge of
  that pin, so it is taken out of the internal power of that pin's arcs (GATE->Q, CLK->Q, A/B/C->Y);
  the latch's D->Q keeps all of its energy (D's power only counts while GATE is low). Internal
  power of an arc as for the combinational cells otherwise (window energy, leakage and, on the
  rising edge, C_load x VDD^2 taken out). Pin capacitance: the largest charge per edge over every
  input and stored state, the held-output variants and the arcs' windows at the middle point
  ("the rule for every cell" above); `rise/fall_capacitance_range` spans all of them, every slew
  and every arc window of the pin.
* **Setup and hold** (`setup_rising`/`hold_rising` of D against CLK, `setup_falling`/
  `hold_falling` of D against GATE; `rise_constraint` for D rising, `fall_constraint` for D
  falling) on a **4 x 4 grid**, data slew x clock slew `0.02 0.2 0.8 1.6` ns (`CONSTRAINT_SLEWS`,
  a subset of the table slews; the kit's own constraint tables are 4 x 4 too), output load
  0.02 pF. The full 7 x 7 grid would take 3 times as long for tables the tools interpolate
  linearly anyway (the latch's setup is near-linear in clock slew). Search: bisection of every
  point in `-1.5 .. 2.5` ns (`BRACKET`; a result at either end is an error) down to 2 ps
  (`RESOLUTION`), 11 steps; the smallest passing offset is written. Each step runs one deck
  per point with that copy alone (and each point's reference delay its own deck): ngspice's
  time step is shared by a deck's copies, and with the four clock slews of a data slew in one
  deck, the latch's hold at typ (0.2 ns, 0.2 ns) came out 5 ps off a one-copy re-simulation. Pass criteria:
  - flip-flop setup and hold, latch setup: the capture must give a clock->Q (latch setup: D->Q)
    delay at most 10 % (`PUSHOUT`) over the reference with D far from the edge (read as: Q past
    50 % by reference x 1.1), and Q must be at the new (hold: the captured) rail 1.5 ns after that;
  - latch hold: no Q transition is expected, so Q must stay within 10 % of VDD (`GLITCH`) of its
    stored rail from the closing edge on, and keep it. While GATE closes, D still reaches Q
    through TG3, so this is stricter than "the latch keeps its value" (any looser glitch limit
    can only give a smaller hold); a downstream gate sees no glitch beyond 10 % of VDD.
* **Minimum pulse width** (`min_pulse_width_high` of GATE and CLK, `min_pulse_width_low` of
  CLK) at clock slew 0.2 ns: the narrowest pulse (50 %-50 %; narrower than its edges, a
  triangle) after which Q holds a new value, bisected in `0 .. 3` ns to 2 ps, once writing a 1
  and once writing a 0; the wider is written (tuf_dlhr_1 typ: 526 ps; the value of writing a 1
  alone, 376 ps, was written before, and the independent check found it optimistic writing a 0:
  the 0 fails at 395 ps). The latch has no
  low-pulse requirement (GATE low only holds).
* **Leakage per input and stored state** (`when` with the output: `"!D&GATE&!Q"`): every input
  state with every value the cell can hold in it (latch 6, flip-flop 8, C-element 14 states).
  One transient copy per state walks into it (the waypoints write the value, close, move the
  inputs to the state; `LEAK_STEP` 5 ns apart, 0.1 ns edges), every inner node is read 8 ns
  after the last waypoint (`LEAK_LOOK`), and an operating point of that state alone, every node
  set there (`.nodeset`, clamped to the rails), gives the power drawn from VDD and the inputs.
  A transient hold alone does not settle for pW (stack nodes still moved after 3 us). The point
  uses gmin 1e-15 S and Newton's current tolerance 1e-15 A (`ABSTOL_DC`; at the default 1e-12 A,
  a pW cell's whole supply current, a point that starts near its answer passes at once, a pA
  off: the latch's `!D&!GATE&Q` read 8.28 pW where the converged point draws 10.94). It must
  keep the state: the output at its stored level and every inner node the walk left at a logic
  level on its side of mid-rail (a stack node between the levels floats); else the point starts
  again from the nodes 16 ns after the last waypoint, and a state neither keeps stops the run.
  A DC sweep of the inputs wrote the states before. Where Newton failed at a sweep point, ngspice
  restarted by gmin stepping, which lost the stored state (in one deck of every state the
  flip-flop ended with Q = !CLK) or left a mixed one with Q right: the flip-flop's `D&!CLK&!Q` at
  typ read 27.55 pW from a slave whose three clock-gated nodes disagreed (one at the value for
  Q = 0, two at the value for Q = 1), a state that is stable but that no write reaches; written
  by a transient it draws 29.27 pW and keeps the same nodes through 1 ms of hold. The
  independent check (`tufrad/libcheck.py`) found both.
* **Function** on the extracted netlist: the step sequences of `tufrad/latchsim.py` (`LATCH_STEPS`,
  `FF_STEPS`, `C3_STEPS`: 5 ns steps, 0.1 ns edges, the checks of the schematic bench: the level
  at the end of each step, and in a hold step the output must not cross mid-rail), middle-table
  load. Icarus simulates the Verilog model with the same vectors, and the Liberty state model
  (`ff`, `latch`, `statetable` evaluated by `liberty.seq_rows`) gives its own output per step;
  all three must agree.

What this cannot say: NLDM assumes an ideal input ramp; the D->Q table is the delay from a
20-80 % ramp source. (Until issue 14 the latch's Q was driven from D through TG3 while GATE was
high, so D's driver saw Q's load; D, GATE and Q are buffered now, and D's capacitance moves by
about 0.3 % between states.)

## Liberty

Units ns, pF, pJ, pW, V. Thresholds as the kit's: delay 50 %, slew 20-80 %, `slew_derate_from_library 1`.
Per cell: area (LEF SIZE of `lef/tufrad.lef`), `cell_footprint`, leakage per input state with
`when` and the mean as `cell_leakage_power`, pin capacitances, `max_transition` 1.6 ns (inputs and
outputs), `max_capacitance` = the largest load at which the output's transition, driven at
every tabulated input slew, stays within `max_transition` (linear between table loads, rounded
down to the writer's 5 digits, at most the largest table load; `liberty.max_load`, checked by
`liberty.load_limit_problems` at every slew; until issue 17 only the smallest slew counted, and a
1.6 ns input at max_capacitance gave up to 1.68 ns on gates and 2.26 ns on the latch's D->Q at
slow), NLDM `cell_rise`, `rise_transition`,
`cell_fall`, `fall_transition` and `internal_power` 7 x 7. Delays are written as simulated, negative
ones included: a strong cell driven by a slow input at a small load switches its output through
50 % before the input gets there (tuf_inv_2 and tuf_inv_4: cell_fall -0.104 ns at 1.6 ns and the
smallest load, typ). Liberty allows it and OpenSTA uses it as written; a tool that clamps at 0
is pessimistic there. Every delay and transition table rises (or stays) with the load, a row at a
time (tests/test_char.py `test_tables_monotonic_in_load`), so a negative entry is never a sign
error in a row that otherwise grows. Tie cells: `function : "1"` / `"0"`.
Tap, fill, decap and antenna: `dont_touch`, `dont_use` (decap `is_decap_cell`, fill
`is_filler_cell`, the kit's own attributes; OpenSTA and Yosys accept them silently). The antenna
keeps its input pin with the diode capacitance.

Output is deterministic: numbers with 5 significant digits, no date, cells in
`cells/library.toml` order. A rebuild must give the same bytes (`tests/test_char.py`).

Storage cells: the latch as a `latch` group (`enable : "GATE"`, `data_in : "D"`), the flip-flop
as an `ff` group (`clocked_on : "CLK"`, `next_state : "D"`; Yosys `dfflibmap` maps `$_DFF_P_`
onto it directly), both with `function : "IQ"` on Q, `clock : true` on the clock pin, timing
checks on D and the minimum pulse widths on the clock pin. The C-element is a `statetable`
("A B C" -> IQ: L L L -> L, H H H -> H, every mixed row N, no change) with `state_function :
"IQ"` on Y and one `combinational` positive-unate arc per input. Neither a `latch` nor an `ff`
group fits: the C-element has no clock, and a latch with enable `A&B&C | !A&!B&!C` would make
OpenSTA time A, B, C as clocks. OpenSTA 3.1 reads the statetable silently and times through its
arcs; Yosys leaves it to instantiation (abc ignores it, as it should). Templates:
`tufrad_constraint_4x4` (constrained, related pin transition) and `passive_tufrad_7` (1-D input
power over the table slews).

Cells of `cells/library.toml` that are not characterized are listed in `tufrad.char.PENDING`
with the reason (now none); any other unknown cell family stops the run. A run interrupted
or failed late can go on with `--resume` (each finished task is kept in `build/char/done/`);
the report then says how many tasks were kept.

## The independent check (tufrad/libcheck.py, `make libcheck`, tests/test_libcheck.py)

A second bench, written apart from `tufrad/char.py` (it calls none of its deck builders,
windows or thresholds), reads each committed Liberty file, takes the thresholds, units and
table indices from it, builds its own copies on the extracted cells and compares every entry
type at (first slew, first load), (first, last), (middle, middle) and (last, last) of each
table (a transposed table shows at (first, last)), in every state of the other inputs that makes
the output follow (a value without `when` must lie in their band). Storage cells walk into each
state by single-input changes found on the Liberty's own state model, 8 ns apart; energies are
taken over 30 ns windows, doubled until the output and the supply energy have settled. Copies
share decks of ten, except the timing checks (setup, hold, pulse width and their references),
each in a deck of its own: a deck's time step is every copy's, and near a push-out boundary a
few ps of delay move the verdict by more (the latch's setup passed 9 ps under where it failed in
another deck's company), as the characterizer's own searches found before.
`reports/characterization.md` ("How each entry type is measured and checked") gives each entry
type's method on both sides and the spec's tolerance; docs/gates.md the cases just past them.
`make libcheck` runs it on every cell at both corners, and so does `make test`.

## Tests (tests/test_char.py, tests/test_char_seq.py, tests/test_pincap.py) and the damaged copy each must catch

The cases one step past each limit (and just inside it) are listed with every other gate in
`docs/gates.md`; the tolerances are `tech/spec.toml`'s. The table below gives each check's gross
damaged copy.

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
| pin capacitance = the largest state: tuf_dlhr_1 D (GATE high; GATE low holding 0, 1) and tuf_nand2_1 A (B = 0, 1) on an own bench (tests/test_pincap.py, typ), through the Liberty writer | 10 %, rise and fall each | the smaller state's charge (nand2 A, B = 0; the latch's D states differ by under 1 %); doubled; 11 % off (9 % passes), up and down, rise and fall |
| one arc per cell (first input, table point 4,4): OpenSTA on the committed Liberty vs a fresh one-copy simulation at a 1 ps step | 10 % on delay and transition, rise and fall | cell_rise of that point halved |
| OpenSTA reads each file, all cells, no warning or error | none | a table row one value short |
| Yosys `abc -liberty` + `hilomap` maps a small design onto tuf_* cells only, proven equivalent (SAT) with the behavioural models | exact | nand2's function written as an and |
| bad input | one-line error, exit != 0, nothing written | missing GDS directory; unknown device model; truncated Liberty |
| storage cells: post-layout function (latchsim steps) = Verilog = Liberty state model, both corners; every stored state at DC | exact levels, no mid-rail crossing in a hold step | extracted netlist with D and CLK swapped (flip-flop), D and GATE swapped (latch), the C-stage nmos of C removed (C-element); Liberty copy with `clocked_on : "!CLK"`, `next_state : "!D"`, `enable : "!GATE"`, the C-element's `H H H` row made `N`; Verilog copy with the flip-flop on `negedge` |
| storage cells: one `leakage_power` per input and stored state | exact list of `when`s | Liberty copy with the latch's `!D&!GATE&Q` written `!D&!GATE` |
| setup, hold (rise and fall, data and clock slew 0.2 ns) and minimum pulse width re-simulated on the extracted netlist, both corners | pass at Liberty + 5 ps, fail at Liberty - max(5 ps, 10 %) | flip-flop setup halved; latch hold doubled; flip-flop low pulse width halved |
| every storage-cell arc (table point 4,4): OpenSTA vs a one-copy simulation at a 1 ps step, both corners | 10 % on delay and transition | flip-flop CLK->Q cell_rise halved |
| Yosys maps TINY's flip-flop with `dfflibmap` directly onto tuf_dfhr_1, equivalent by SAT temporal induction | exact | `clocked_on : "!CLK"` (not a direct match) |
| OpenSTA times a latch -> C-element -> flip-flop path with setup checks and pulse widths, no warning | none | (the warning check is the OpenSTA read test's: a table row one value short) |
