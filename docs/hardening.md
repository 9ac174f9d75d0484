# Own hardening rules (`tech/tufrad_hardening.drc`)

A KLayout DRC deck run beside the kit's deck. Its values come from `tech/template.toml`
through `tufrad.checks.run_own_deck`; the deck has no defaults of its own.

| rule | checks | value |
|---|---|---|
| SENS.a | drains of each listed node pair at least this far apart, measured on drawn S/D diffusion (Activ not GatPoly) | `sensitive_drain_space` = 2.0 um |
| SENS.b | every node named in a pair labels at least one drain (a pair that cannot be found fails) | - |
| RING.a | tap diffusion (ntap, ptap) at least ring width wide | `ring_width` = 0.30 um |
| RING.b | every tap is a closed ring (a polygon with a hole) | - |
| TAP.a | every nmos Activ within the tap distance of a ptap, every pmos within it of an ntap | 10 um (0.5 x LU.a) |

**How the deck knows the sensitive nodes.** The cell's hand-written CDL names the
pairs; the generator writes a text with the node's name (layer TufradSens, 240/25, not
a kit layer) on each drain of the node, and passes the pairs to the deck. The text only
says which diffusion belongs to which node; the distance is measured between the
diffusion shapes themselves, so moving a drain moves the measurement.

**Shown to catch a real fault.** `tests/test_compose.py` makes, at run time from each built
hardened cell, a copy in which the devices on one side of a `*.SEPARATE` pair are moved
toward the other node until the drains are closer than 2.0 um (`tests/cases/damage.py
move_drains_closer`: <N3, QB> of the latch, <N3, MB> and <N6, QB> of the flip-flop, 9.04,
10.0 and 7.32 um apart as built; in each copy only the QB (MB) stage of the pair's row moves,
until the drains are under 2.0 um). The independent checker (`tufrad/verify.py`, which
extracts connectivity from the GDS itself) and SENS.a of this deck pass the real cell and
both flag the copy, on that pair alone.

**Why 2.0 um.** A particle track in bulk CMOS deposits charge that diffuses and is
collected by every reverse-biased junction nearby; in 130 nm bulk processes this charge
sharing between neighbouring devices is well documented (e.g. Amusan et al., "Charge
collection and charge sharing in a 130 nm CMOS technology", IEEE Trans. Nucl. Sci. 53(6),
2006; Black et al., IEEE TNS 55(6), 2008), and it decays with the distance between the
collecting junctions. DICE-style hardening (the HLCRT latch of "Design of Radiation Hardened Latch and Flip-Flop with Cost-Effectiveness for Low-Orbit Aerospace Applications",
Sec. III-A) only works if the node pairs that must not upset together are
not struck together. We take 2.0 um as the design value: several times the Act.b
spacing, and a distance a 0.48 um site grid can afford inside a latch of under 1.5x the
area of the unhardened one. The papers above are cited from memory and are not in
`../shared/references`; the value is a design choice to be confirmed by the upset
sweeps (issue 6), not a number taken from them.

**Cases.** `tests/cases/hardening_cases.py` writes a clean case and one case per fault
(drains too close, missing label, thin ring, broken ring, tap too far);
`tests/test_hardening_deck.py` requires the clean one to pass and each fault to be
flagged by exactly the rule that owns it.

## Hardened cells: status of this release

* **tuf_c3_1** (3-input C-element with a weak keeper, so its held state is static): 15 sites,
  kit DRC and LVS clean, in the LEF; its function bench passes at both corners
  (tests/test_latch_function.py); not yet in the Liberty (sequential: needs state-dependent
  arcs). Its first keeper (one minimum device per side) was stronger than the three-high C
  stack and held Y at 1 for good; the bench found it, the keeper is now three devices in series.
* **tuf_dlhr_1** (hardened latch after the HLCRT latch, `cells/tuf_dlhr_1.cdl`, 48 transistors,
  rebuilt in issue 14; the design and what was tried: "The latch's held state" below): a DICE,
  a clock-gated 3-input C-element (output QB), an output inverter QB -> Q, an input inverter
  D -> DB and a two-inverter clock buffer GATE -> NCK -> CK; every node is driven in hold.
  **Two rows** of 28 sites (13.44 um x 10.08 um = 135.5 um^2; 1.32x the public 3.3 V `dlhq_1`,
  4.39x the kit's thin-oxide `sg13g2_dlhq_1`), placed and routed as five parts (spec in
  cells/library.toml): bottom row TG1, TG2 and the DICE (17 sites), the C-element (9); top row,
  flipped about the shared VDD rail, the N3 stage (11), the input buffers (8), TG3 with the QB
  keeper and the output inverter (9).  Every part's width is proven minimal by the placer; the
  split is the spec's.  One row of 48 transistors is wider than the 40-site gap between tap
  cells, so the cell is two rows tall and stands on the double site `TufradHvSite2` in a block,
  like the flip-flop (no tap of its own).  The N3 stage sits in the top-left corner, every QB
  drain at least 6 sites away: <N3, QB> (kept apart) is 6.28 um, rule 2.0 um (reports/hardening.md).
  Kit DRC 0 between taps and in the abutment array, kit LVS match against the hand CDL, own deck
  clean, XOR differs from every kit cell.  The QB stage as one part (TG3, C-element, keeper:
  14 devices, 7 shared nets) found no routable placement in 50 tries; split in two it routes.
  The previous latch (38 transistors, one row of 40 sites, 96.8 um^2) is kept as the planted
  case `tests/cases/tuf_dlhr_1_floating.cdl`.
* **tuf_dfhr_1** (hardened flip-flop, `cells/tuf_dfhr_1.cdl`, rebuilt in issue 15; design below,
  "The flip-flop from two latches"): a master and a slave copy of the latch (DICE, clock-gated
  C-element, N3/N6 stage, keeper of the C-element output), D through two inverters (x1, x2), a
  clock buffer per latch, the slave written from M (the master's C-element output MB through an
  x3 inverter), Q from an x3 driver.  **Four rows** of 32 sites (15.36 um x 20.16 um = 309.7 um^2:
  1.96x the public 3.3 V `dfrbp_1`, over the 1.5x goal, a row of reports/unmet.md; 5.89x the
  kit's thin-oxide `sg13g2_dfrbp_1`), placed and routed as ten parts: each latch's five parts
  laid out as the latch's (rows 0-1 master, 2-3 slave), every part mirrored in its slot.  Four
  rows, not three: the cell's bottom and top rails are then both VSS, like the two-row cells', and
  it stands on a four-row site (`TufradHvSite4`) in a block.  Its two VDD rails (rows 0-1 and 2-3
  each have an NWell of their own) are joined by the block's power grid, not inside the cell: the
  cell's own kit LVS joins them with the kit's `--implicit_nets=VDD` (`arrays.split_rails`; the
  kit's README keeps that switch for bottom-up checks), the block's LVS runs without it.  Kit DRC
  0 between taps and in the abutment array, kit LVS match (96 devices), own deck clean, XOR
  differs; <N3, MB> 10 um or more, <N6, QB> 7.32 um (rule 2.0 um).
* **tuf_spare_1** (spare-gate cell, `cells/tuf_spare_1.cdl`, 58 transistors): a tie-low
  structure (tuf_tielo's pair, net TL) feeds an inverter, a nand2, a nor2 and the hardened latch
  tuf_dlhr_1 as it is (issue 15; D and GATE on TL, so it holds); outputs INV_Y, NAND_Y, NOR_Y,
  LAT_Q and the tie net TL are pins.  Two rows: the latch in its own two-row arrangement, the tie
  structure with the inverter at the end of the bottom row, the NAND and NOR at the end of the top
  row (38 sites x 2 rows = 183.9 um^2; with the gates as one part, no arrangement of the latch's
  parts in two rows of at most 40 sites could be joined on Metal4/Metal5).  Kit DRC 0, LVS match,
  <N3, QB> 9.04 um.

## The flip-flop from two latches (issue 15)

The flip-flop before issue 15 was the paper's: two HLCRT latches of the old kind, one clock
inverter, D straight into three transmission gates (D 66.8 fF, CLK 60.9 fF), and TG6 writing Q
from the master's N1 while the slave is transparent.  Three faults followed: a master DICE pair
that flips N1 reached Q during the master hold (44-58 fC per node), Q and N6 floated after a
slave DICE pair (the latch's fault before issue 14), and Q could not drive (max_capacitance
0.027 pF at slow, 0.66 ns rise at 2 fF).

The rebuilt cell is two copies of the latch of issue 14 with what the pair needs around them:
* **No path from a master DICE node to Q.**  The slave is written, TG4-TG6, from M, an inverter
  of MB, the master's C-element output.  MB follows the DICE only when N1b, N2b and N3 all agree
  (or through its keeper, a C-element of M and N3), so a pair in the master DICE leaves MB, M and
  Q alone.  What is left exposed in master hold is the master's output stage itself: a strike on
  MB or M reaches Q through the transparent slave like a wire (`seu.exposed`: one static stage
  further beyond a transmission gate held on); Q comes back when the strike is over.
* **Buffered pins.**  D enters through an x1 inverter (the pin's load) and an x2 inverter (DI,
  which writes N1, N2, MB).  CLK drives one clock buffer per latch (x1, then x2), where issue 15
  asked for one: one buffer's CK and NCK go to every part in four rows, and the Metal4/Metal5 join
  (one Metal5 line per net) found no solution for them in any order or mirroring of the parts
  tried; with a buffer per latch every clock net stays inside its latch's two rows, and only CLK
  and M cross between the halves.  CLK sees the two first stages: the slave's x1, the master's
  at 3/4 of x1 (0.55 / 1.10 um).  With both at x1 CLK measured 15.28 fF, 2.006x an inv_1 input
  (typ; 2.03x slow), just over issue 15's limit; the smaller master stage took it to 13.85 fF
  (1.82x; slow 13.46, 1.85x) and cost the master's clock a slower edge: setup 400 / 457 ps and
  hold -72 / -232 ps (typ; with both at x1: 430 / 480 and -152 / -279), CLK -> Q unchanged
  (its path is the slave's clock).  The independent bench of tests/test_pincap.py measures
  13.26 fF (typ) for the same pin.
* **A Q that drives.**  Q comes from an x3 inverter; the CLK -> Q path was sized on the schematic
  in the brief's harness (inv_1 drivers, 4 x inv_1 load, typ): the latch's sizes gave 464 / 520 ps
  (rise / fall); TG6 x2: 433 / 454; Q x3: 422 / 446; M x3 with them: 384 / 402.  A slave clock
  stage of x1.5 took another 30-40 ps off, but CLK then measured 17.4 fF (extracted, typ), 2.3
  inv_1 inputs, over issue 15's limit of 2: it was built, characterized and swept, then taken
  back to x1 (its pmos kept in two fingers, so the layout's arrangement still joins).
* **What it costs and buys** (extracted; reports/characterization.md, "tuf_dfhr_1 beside the
  flip-flop before issue 15"): area 309.66 um^2 against 193.54 (1.96x the public dfrbp_1, over
  the 1.5x goal); D 5.70 fF (was 66.8), CLK 13.85 fF (was 60.9; 1.82x an inv_1 input at typ,
  1.85x at slow: within issue 15's 2x); Q max_capacitance 0.16 pF at
  both corners, tuf_inv_1's (was 0.072 / 0.027); CLK -> Q at 0.2 ns / 20 fF 598 / 585 ps typ (was
  643 / 218); in the brief's harness 600 / 586 ps typ (was 885 / 350; the public dfrbp_1 585 /
  616, so the rise misses the goal by 2.6 %, a row of reports/unmet.md); hold at 0.2 / 0.2 ns slews
  -72 / -232 ps typ, -129 / -316 ps slow (was 275 / 80 and 346 / 105); setup 400 / 457 ps typ
  (was 232 / 213): D now passes two inverters before the master.
* **Layout.**  Ten parts, each latch's five as in the latch, in four rows of at most 32 sites.
  The order and mirroring were searched (`cells/library.toml` names the result): every order of
  the parts within and of each latch's rows and every mirroring was joined on its latch's own nets
  (about 40 of 96 join per latch), each joinable half was drawn and its pair kept apart measured,
  and the full join was tried on the pairs of halves in order of that spacing.  A spec may now
  name the mirroring (`mirror`), which compose tries first; each arrangement z3 refutes costs
  about 17 s in four rows.  The join's line levels are every 100 nm in four rows (50 nm in one or
  two), so the SMT text stays that of a two-row cell.

## The latch's held state (issue 14)
## The latch's held state (issue 14)

**What was wrong.** The HLCRT latch as the paper draws it (and as this library built it until
issue 14; kept as `tests/cases/tuf_dlhr_1_floating.cdl`) drives its C-element output Q and its
third C-element input N3 only while the storage agrees.  A double strike that flips the whole
DICE (<N1, N2>, <N1, N1b> stored 0, <N1b, N2b>, <N2, N2b>, ...) leaves the C-element's inputs
disagreeing, so Q is not driven, and N3's keeper (a C-element of Q and N2) lets go too.  2 ns
after the strike everything still looks right; leakage then finishes the upset (the issue
measured 49-57 us at slow, 0.2-5 ms at typ).  yan2021 notes N3 and Q are high-impedance in
hold and leans on a short clock period; our users clock-gate registers for hours.  Its pins
were transmission gates: D drove Q's external load through TG3 while transparent.

**The criterion that sees it.** The upset sweep's verdict now needs the state to hold after the
strike window: from every node's value at the end of the window (.ic), with the inputs at
their last levels, a 100 ms transient (`T_LONG` in tufrad/seu.py; steps up to 1 ms, a few
hundred points) in which the output must never cross mid-rail and must end at its level.
Measured on the planted copy (schematic, tests/test_seu.py): looking 2 ns after the strike it
survives every DICE pair at 100 fC per node at both corners; with the long hold the pairs that
flip the DICE are lost (typ: <N1, N2>, <N1, N1b>, <N1b, N2b>, <N2, N2b> stored 0, <N1, N2b>,
<N1b, N2>, <N1b, N2b> stored 1; slow: the same and <N1, N2> stored 1).  A DC operating point
from the post-strike values (`.nodeset`) was tried first: on these bistable copies ngspice's
Newton fails from there and falls back to gmin and source stepping, which lose the starting
point (a copy that recovers in the transient came out at the wrong level), so the verdict is
the transient.  Where no solver setting follows a copy through the long hold (floating nodes of
the flip-flop drifting past a rail stopped every setting of `LONG_SOLVER`, 1 Pohm shunts
included), there is no proof that it holds: the copy counts as lost, and reports/upset.md gives
the count per session.

**The new latch** (`cells/tuf_dlhr_1.cdl`).  The state lives in three places: the DICE (which
heals any single node by itself), N3, and QB (with Q, its inverter).  A tolerable double upset
corrupts at most one of them for good, or two for a moment.  Each of N3 and QB is therefore
driven from the agreement of the others, and held by itself when they disagree, in a way that
never lets a wrong node drag a right one:
* QB: the clock-gated C-element of N1b, N2b, N3 (the paper's), plus a keeper that is a 2-input
  C-element of Q and N3 (minimum devices).  It holds QB while Q and N3 agree: after a DICE flip
  (the C-element lets go, the keeper holds).  It lets go when a strike flips Q or N3, and it
  never fights the C-element (whose third input is N3), so no sizing race.
* N3: written and restored through a path that needs QB, N1 and N2 to agree (a 3-stack of
  x1 devices; no double strike can make all three agree on a wrong value), and held through
  minimum devices while QB agrees with N3X = !N3 (after a DICE flip).  A strike on QB (alone or
  with one DICE node) leaves QB agreeing with neither, so N3 keeps its charge for the
  nanoseconds the C-element needs to restore QB.  This also replaces the paper's clock-gated
  inverter N2 -> N3: N3 follows QB, N1, N2, which TG1-TG3 write together.
* Pins: D -> inverter -> DB feeds TG1-TG3; GATE -> NCK -> CK (two inverters) clocks every gated
  device; QB -> inverter (x1) -> Q.  GATE and D each see one x1 inverter input.
* What was tried on the schematic (typ, 100 fC per node) before this: a keeper Q -> QB of three
  minimum devices in series per side plus a plain weak inverter QB -> N3 (three in series):
  a strike on QB alone was lost (N3 crossed mid-rail 0.5 ns after the strike, and the
  C-element's 4-high stack, fighting the QB keeper, had brought QB back only to 0.84 V);
  QB's keeper as a C-element of Q and N3 with the plain N3 keeper: 8 targets lost with the
  long hold, every one with QB (QB alone, QB with a DICE node, <QB, Q>); N3's keeper as a
  C-element of QB and N2 with the N3X hold path: only <N2, QB> (stored 1) lost, N2 and QB wrong
  together drove N3; adding N1 to the restore path fixed that, and then the paper's gated N3
  inverter was no longer needed.  Every tolerable pair, with the long hold, passes at both
  corners on the schematic and on the extracted netlist (reports/upset.md).
* <N3, QB> is the pair the latch cannot lose together (both wrong: the C-element lets go, N3's
  paths let go, QB's keeper holds the wrong pair); it is kept apart (6.28 um, SENS.a in
  sign-off).  <N3X, QB> is tolerable: the C-element restores QB before the minimum hold path can
  move N3.
* What a DICE flip leaves behind: Q stays right and static, but the DICE stays flipped until
  the next transparent phase; a further strike on QB or N3 alone before then is a second
  event on a weakened cell (its C-element is off).  Not swept (the claims are about one
  strike of one or two nodes).
* Layout: five parts in two rows (above).  The QB stage as one part found no routable
  placement; the N3 stage and the QB drains had to go to opposite corners (the rows' pmos
  bands face each other 0.8 um apart across the shared VDD rail).

## Upset sweeps on the extracted netlists (`tufrad/seu.py`, `make seu`, issue 6)

Results: `reports/upset.md` and `reports/upset.csv` (one row per cell, netlist, corner, phase,
stored value and target; the `netlist` column says where every number comes from).

**Netlists.** tuf_dlhr_1, tuf_dfhr_1 and tuf_c3_1 are swept on the netlist Magic extracts from
their GDS of `make lib`, the way `tufrad/char.py` extracts them (`tufrad/extract.py`: the cell
between two taps, every coupling capacitance kept, devices checked against the hand CDL). The
latch and the C-element are also swept on their schematics, for comparison; the flip-flop is
not (on its schematic, with no node capacitance, 200 fC on M drives it volts beyond the rails
and every solver setting stops). The unhardened references have no layout here and are swept
on schematics: `tests/cases/ref_dlh_hv.cdl`, the kit's `sg13g2_dlhq_1` (its own 1.2 V corners)
and `ref_dff_hv`, a rising-edge master-slave flip-flop made at run time of two `ref_dlh_hv`
latches and one clock inverter (`seu.two_latch_ff`).

**Node names in the extracted netlist.** Magic names internal nets `a_X_Y#`. The paper's node
names are recovered two independent ways, which must agree (`seu.extracted`):
* labels: the generator writes each sensitive node's name on its drains (TufradSens texts,
  above). Magic ignores that layer, so the copy of the wrapped GDS handed to Magic carries the
  same texts on Activ (1/0, which the kit's Magic cifinput reads as diffusion labels), and Magic
  names those nets N1, N2, ... itself. Every sensitive node of both cells (latch: N1, N2, N1b,
  N2b, N3, N3X, QB, Q; flip-flop: N1..N6, N1b, N2b, N4b, N5b, N3X, N6X, MB, M, QB, Q) is found this way;
* device terminals: every net is identified by the devices on it (model, W, L, which terminal),
  refined from the ports until each class holds exactly one net of the CDL and one of the
  extraction (colour refinement, as LVS tools do). It names every net, labelled or not (the
  stack nodes a2, g1, ... and NCK, which carry no label). A class left with two nets, or no
  match, is refused.
A device of ng fingers in the CDL (the latch's x2 inverters) counts as ng devices of W / ng, as
Magic extracts it (`seu.fingers`). A label on a net the devices call otherwise is refused (a test swaps the N1 and N2 labels in a
copy of the GDS). Devices take the name of the CDL device they match, so a planted fault
defined on the CDL (`latchsim.damaged`) is applied to the extracted netlist by device name,
parasitics kept (`seu.damage_netlist`).

**Strike model.** A double-exponential current (hao2019 Sec. 3 Eq. 1; tau1 = 2 ps, tau2 = 10 ps)
on a node, in the direction that upsets the value it holds (n-drain strike on a 1, p-drain on a
0); pairs struck together with the same charge (yan2021 Sec. III-B, IV-B). Critical charge by
bisection to 2 %, up to 200 fC per node; claims checked at 100 fC per node.

**Timelines and clock phases.** The latch (transparent while GATE = 1): written with GATE = 1,
hold from 0.2 ns, D flips to the other value at 0.5 ns (the transmission gates see the worst
case), strike at 1 ns, look 2 ns. The flip-flop captures on the rising edge: its master is
transparent while CLK = 0 and holds while CLK = 1; its slave is transparent while CLK = 1 and
holds while CLK = 0. So both phases are struck:
* slave hold (CLK = 0): D = stored value, CLK rises at 0.1 ns (Q takes it) and falls at 1 ns
  (the slave holds, the master turns transparent), D flips at 2.1 ns (the master follows, the
  slave's TG4/TG5 see the other value), strike on a slave node at 2.8 ns, CLK stays 0;
* master hold (CLK = 1, slave transparent): the same first capture (the flip-flop has held the
  value for a cycle), CLK rises again at 1.8 ns, D flips at 2.1 ns, strike on a master node at
  2.8 ns, **CLK falls 1 ns after the strike**, so the slave then holds whatever the master gave
  it. A master upset shows at Q either at once through the transparent slave or after that edge.
Both phases end 2 ns after that falling edge. Clock phases are 0.8 ns or longer: at slow, the
extracted NCK (one x1 inverter driving every clocked gate) takes about 0.5 ns to swing, and with
a 0.4 ns clock pulse the slave did not take the value.

**Exposed nodes.** A node joined to the output through channels the phase's clocks hold on is
found from the netlist (`seu.exposed`), with the input of a static stage that drives the output
and, beyond a transmission gate held on, one static stage further: the latch's QB and Q (QB
drives Q through the output inverter); the flip-flop's QB and Q in slave hold, and MB and M in
master hold (M, the master's output, is wired to the slave's QB by TG6 while the slave is
transparent, and MB drives M).  A strike there reaches Q through a wire; for targets with an
exposed node the claim is only that the stored state comes back (master hold: before CLK falls,
1 ns after the strike).  The rule leaves the references as they were (ref_dlh_hv: MB, Q;
sg13g2_dlhq_1: qint_b, Q; ref_dff_hv: s_MB, Q in slave hold, none in master hold).

**Claims** (`seu.problems`, `tests/test_seu.py`), per hold phase, corner and stored value: the cell
holds without a strike; every single node and every *.SENSITIVE pair without an exposed node
survives 100 fC per node (Q never crosses mid-rail, ends at its level and holds through the
100 ms long hold); targets with an exposed node come back (and hold); the pairs kept apart
upset below 200 fC (<N3, QB> in the latch; <N6, QB> and <N3, MB> in the flip-flop). Planted
faults, made at run time from the real cell and applied to the extracted netlist: one DICE
feedback connection cut (latch: MND1's gate moved from N2 to N1; flip-flop: the slave's MNE1 from
N5 to N4): the real cell passes, the cut one fails a target the real cell survives, at both
corners (tests/test_seu.py).

**Results (extracted, this release; numbers in reports/upset.md; verdicts with the 100 ms long hold).**
* tuf_dlhr_1 (rebuilt, issue 14): every claim holds at both corners. No internal node and no pair
  without an exposed node (QB, Q) upsets up to 200 fC per node; the exposed nodes glitch Q from
  26.7 fC (typ) / 19.9 fC (slow) and come back; <N3, QB> (kept apart, 9.04 um) upsets at
  55.1-58.8 fC (typ) / 46.9-48.4 fC (slow).  Schematic: the same verdicts (Q from 20.4 / 14.2 fC).
  The latch before issue 14 (tests/cases/tuf_dlhr_1_floating.cdl) fails the long hold on the
  DICE pairs at both corners (tests/test_seu.py).
* **tuf_dfhr_1 (rebuilt, issue 15).** No unexposed node and no pair without an exposed node
  upsets up to 200 fC per node, in either phase, at either corner, for either stored value
  (with the long hold).  Slave hold: every claim holds at both corners; targets with Q or QB
  (exposed) glitch Q from 35.7 fC (typ) / 26.4 fC (slow) and come back; <N6, QB> (kept apart, 7.32 um) upsets at
  68.5-77.1 fC (typ) / 60.8-64.1 fC (slow).  Master hold: a pair in the master DICE no longer reaches Q
  (before issue 15: 44-58 fC through TG6); targets with the exposed MB or M (the master's
  output stage, which the transparent slave passes to Q) glitch Q from 93.7 fC (typ) / 80.5 fC (slow), and
  <N3, MB> (kept apart, 10.0 um) upsets at 61.4-70.7 fC (typ) / 56.3-63.5 fC (slow).  Every claim holds at
  typ; **at slow, the master hold misses** (reports/unmet.md): after 100 fC on MB, alone or with
  a DICE node, N3X or M, MB is not back when CLK falls 1 ns later, and the slave takes what MB
  shows (critical 90.7 fC for MB alone, stored 1; from 80.5 fC for <MB, M>).  That is the flip-flop's
  latching window on its master's output, which a faster MB restore (a wider master C-element)
  would narrow; not built.
* Against the references (unexposed internal nodes, both stored values; a reference's output
  inverter input counts as exposed, as the latch's QB does): reports/upset.md, "Gain over
  unhardened references" (latch > 5.8x (typ) / > 6.8x (slow) ref_dlh_hv).
* tuf_c3_1 alone is not hardened (Y from 19 / 14 fC): it is a part of the flip-flop, reported only.

**Cost.** `make seu` (16 sessions on 3 processes, full bisection, long hold) took 5449 s wall
clock beside a characterization run (load 20-80 on 8 cores) with the flip-flop of issue 15 sized
for an x1.5 slave clock stage; its two extracted sessions (124 copies each, ten bisection
rounds) are the long pole, about 90 min each.  After the slave clock stage went back to x1, the
flip-flop alone was swept again, one session per corner and phase on 4 processes
(1670 s), and merged with the other cells' results of that run (their netlists did not change).
With the master's first clock stage at 3/4 of x1, `make seu` ran whole, one session per cell,
netlist, corner and phase (20 sessions on 5 processes, beside a characterization run and four
test runs): 2704 s wall clock; the flip-flop's four extracted sessions 980-2102 s each.
The tests (`tests/test_seu.py`) sweep at 100 fC only,
plus 200 fC on the pairs kept apart, one phase per session: about 8 min with the library build.
The baseline's operating point is handed to every deck as `.nodeset` (the DC point of four
bistable flip-flop copies otherwise took about 1500 Newton iterations, half the deck's time).
