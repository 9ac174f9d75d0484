# Gates: limits and the cases just past them

Every gate of `make test`, its limit, the planted cases just past the limit that must fail (on
each side and of each kind), and the case just inside that passes. Faults are made at run time
from the real artefacts (the built cells, the committed views, the routed block). Where a limit
is a value of `tech/spec.toml`, its row names it (`section.key`) and `tests/test_spec.py`
requires the spec's value to be the one in the limit column: loosening a tolerance in the spec
alone fails that test.

## Limits held in the spec

| gate | limit | spec | just past, fails | just inside, passes | tests |
|---|---|---|---|---|---|
| arc re-simulation (every Liberty table entry type) | 0.10 of the re-simulated value | `tolerances.arc` | a table value 11 % high, 11 % low; cell_rise, cell_fall, rise_transition, fall_transition each on its own | 9 % high, 9 % low | tests/test_char.py |
| constraint re-simulation (setup, hold, minimum pulse width) | 0.10 of the value, at least the margin below | `tolerances.check` | a value pessimistic by more than the tolerance | a value pessimistic by less | tests/test_char_seq.py |
| constraint re-simulation, optimistic side | 0.005 ns above the Liberty value must pass | `tolerances.check_margin` | a value optimistic by more than the margin | a value optimistic by less | tests/test_char_seq.py |
| pin capacitance against the independent bench | 0.10 of the bench's largest state | `tolerances.pin_cap` | 11 % high, 11 % low, rise and fall each; factor 2; the smaller state | 9 % high, 9 % low | tests/test_pincap.py |
| no DC path (logic cells, decaps, antenna reverse) | 10e-9 A | `tolerances.i_dc_max` | a resistor across a fill cell's rails drawing 1.1 x the limit | one drawing 0.9 x | tests/test_char.py `test_dc_path_check_at_its_limit` |
| antenna diode conducts | 10e-9 A forward at 0.8 V | `tolerances.i_fwd_min` | the diode removed | the real cell | tests/test_char.py |
| decap capacitance | 0.9 of its gate area's | `tolerances.decap_min_fraction` | capacitor shorted, capacitor removed | the real cells | tests/test_char.py |
| output settles in an edge window | 0.02 of VDD from the rail | `tolerances.level_settle` | see the function threshold row below | the real cells | tests/test_char.py |
| logic levels (function benches, storage-cell states) | 0.10: a 1 above 90 % of VDD, a 0 below 10 % | `tolerances.logic_level` | see the function-level rows below | the real cells | tests/test_char.py |
| upset claims | 100.0 fC per node survived | `tolerances.upset_stated` | a target's critical charge just under the stated charge | just over | tests/test_seu.py |
| upset sweep range | 200.0 fC per node, the largest tried | `tolerances.upset_max` | a kept-apart pair forced to survive it (must upset) | the real sweeps | tests/test_seu.py |
| own deck SENS.a (kept-apart drains) | 2.0 um | `tolerances.sens_space` | drains one 5 nm grid step under | exactly 2.0 um | tests/test_hardening_deck.py |
| tap gap (tap-column check, tap policy) | 40 sites between tap cells | `tolerances.tap_gap_sites` | a 41-site gap in the routed block | the block's 40-site columns | tests/test_block.py |
| flip-flop Q drive | 1.0 x tuf_inv_1 Y max_capacitance | `goals.ff_q_drive` | 0.99 x | 1.0 x | tests/test_char.py |
| flip-flop CLK load | 2.0 x tuf_inv_1 A capacitance | `goals.ff_clk_pin` | 2.02 x | 2.0 x | tests/test_char.py |
| flip-flop area | 1.5 x the public 3.3 V dfrbp_1 | `goals.ff_area` | 1 % over (a met figure still listed in reports/unmet.md fails too) | 1 % under | tests/test_cells.py |
| independent Liberty check: cell_rise, cell_fall | 0.03 of the bench's value (its band over the sensitizing states), plus the floor below | `libcheck.delay_rel` | inv_1 typ cell_fall at (0.2, 0.02) 1.1 x the tolerance above and below the bench; a table transposed; cell_rise and cell_fall swapped | 0.9 x the tolerance above and below | tests/test_libcheck.py |
| independent Liberty check: delay floor | 0.002 ns added to the relative tolerance | `libcheck.delay_abs` | (in the delay cases above: the limit is rel x value + this) | (as above) | tests/test_libcheck.py |
| independent Liberty check: rise_transition, fall_transition | 0.03 of the bench's value, plus the floor below | `libcheck.transition_rel` | inv_1 typ rise_transition at (1.6, 0.16) 1.1 x the tolerance above and below | 0.9 x | tests/test_libcheck.py |
| independent Liberty check: transition floor | 0.002 ns added | `libcheck.transition_abs` | (in the transition cases above) | (as above) | tests/test_libcheck.py |
| independent Liberty check: rise_power, fall_power, input internal_power | 0.05 of the bench's energy, plus the floor below | `libcheck.power_rel` | inv_1 typ fall_power at (0.02, 0.002) 1.1 x the tolerance above and below; one power value doubled | 0.9 x | tests/test_libcheck.py |
| independent Liberty check: energy floor | 0.002 pJ added | `libcheck.power_abs` | (in the power cases above) | (as above) | tests/test_libcheck.py |
| independent Liberty check: leakage_power per `when`, cell_leakage_power | 0.05 of the bench's DC point, plus the floor below | `libcheck.leakage_rel` | inv_1 typ leakage when !A 1.1 x the tolerance above and below; a leakage value doubled | 0.9 x | tests/test_libcheck.py |
| independent Liberty check: leakage floor | 0.001 pW added (the Liberty writes less as 0) | `libcheck.leakage_abs` | (in the leakage cases above) | (as above) | tests/test_libcheck.py |
| independent Liberty check: pin capacitance | 0.03 of the bench's largest state | `libcheck.pin_cap_rel` | inv_1 typ A rise_capacitance 1.1 x the tolerance above and below; nand2 A written with its smaller state | 0.9 x | tests/test_libcheck.py |
| independent Liberty check: setup, hold, minimum pulse width | 0.05 of the value, at least the floor below: must pass at value + t, fail at value - t | `libcheck.constraint_rel` | the latch's setup (0.2, 0.2) at the bench's boundary +- 1.3 t (not flagged: a listed miss of reports/unmet.md, `libcheck:constraint_tolerance:up` / `:down`); a setup table halved; a min_pulse_width halved | at the boundary +- 0.7 t | tests/test_libcheck.py |
| independent Liberty check: constraint floor | 0.015 ns | `libcheck.constraint_abs` | (in the constraint cases above: t = max(rel x value, this)) | (as above) | tests/test_libcheck.py |
| independent Liberty check: max_capacitance | 0.05: every transition within max_transition at (1 - this) x, some above at (1 + this) x | `libcheck.max_capacitance_rel` | nand2 slow written at the bench's own limit x (1 +- 1.3 x 0.05); inv_1 slow at 0.5 pF and at 0.04 pF | x (1 +- 0.7 x 0.05) | tests/test_libcheck.py |
| independent Liberty check: capture criterion | 0.10: clock -> Q (latch setup: D -> Q) at most this over its reference | `libcheck.pushout` | (the criterion of the constraint cases above) | (as above) | tests/test_libcheck.py |
| independent Liberty check: latch hold criterion | 0.10 of VDD off Q's stored rail | `libcheck.glitch` | (the criterion of the latch's hold cases) | (as above) | tests/test_libcheck.py |
| FO4 of tuf_inv_1 against an independent bench (rise, fall, FO4; typ and slow) | 0.02 of the bench | `figcheck.fo4_rel` | one corner's rise, fall and FO4 1.1 x the tolerance high, low (the other corner right); rise alone 1.1 x; rise and fall swapped | 0.9 x the tolerance high, low | tests/test_figcheck.py |
| kit-cell harness leakage against a DC bench of its own (sg13g2_inv_1 !A and A, sg13g2_tiehi, sg13g2_decap_4; kit corners) | 0.02 of the bench | `figcheck.leakage_rel` | one item 1.1 x the tolerance high, low (the rest right); a factor 2 | 0.9 x high, low | tests/test_figcheck.py |
| reported critical charge (one node and one pair per hardened cell, typ and slow): survive at (1 - t) x, upset at (1 + t) x | 0.10 of the reported charge | `figcheck.qcrit_rel` | the reported charge x (1 + 1.3 t), x (1 - 1.3 t) on one target (the rest right); its largest survived charge (1 - 1.1 t) x it (the window-only survival at (1 - t) x then lacks the report's long hold) | x (1 + 0.7 t), x (1 - 0.7 t); largest survived (1 - 0.9 t) x | tests/test_figcheck.py |
| printed figures: Cells at a glance = the committed Liberty; kit Liberty and harness / kit columns; FO4 = mean of rise and fall | 0.5 of the unit of the last printed digit | `figcheck.printed` | one unit of the last digit up, down (pin cap, delay, transition, leakage; kit column, ratio); a glance delay with rise and fall swapped; a leakage x 2; FO4 0.3 % off the mean | the Liberty value printed with more digits | tests/test_figcheck.py |
| a Liberty leakage of 0 (the writer's resolution) against a printed value | 0.001 pW | `figcheck.leak_zero` | 0.0011 pW printed | 0.0009 pW printed | tests/test_figcheck.py |

## Limits held by the kit or the template

| gate | limit | just past, fails | just inside, passes | tests |
|---|---|---|---|---|
| the flow's SDC is the spec's | each value of `[sdc]`, `[derate]` | period 9.99 / 10.01, a delay 2.99 / 3.01, transition 0.19, loads 0.021 / 0.079, uncertainty 0.09, derates 1.04 / 0.96, a derate missing | the generated SDC | tests/test_spec.py |
| the spec's limits are this table's | each row above | a copy of the spec with arc, check, pin_cap 0.11, upset 99 fC, SENS.a 1.995 um, tap gap 41 sites, i_dc_max 11 nA | the committed spec | tests/test_spec.py |

## Layout gates

| gate | limit | just past, fails | just inside, passes | tests |
|---|---|---|---|---|
| kit DRC, a spacing | M1.b: Metal1 space >= 0.18 um | tuf_inv_1 with pad A widened to a 0.175 um gap to Y: M1.b only | a gap of exactly 0.18 um: no marker | tests/test_cells.py `test_kit_drc_one_grid_step_past_each_limit` (one kit run for all six cases, markers given to cases by position) |
| kit DRC, a width | M1.a: Metal1 width >= 0.16 um | a 500 nm stretch of tuf_inv_1's Y wire at 0.155 um: M1.a only | 0.16 um: no marker | same |
| kit DRC, an enclosure | Cnt.c: Activ encloses Cont by >= 0.07 um | an Activ end moved in to 0.065 um: Cnt.c only | 0.07 um: no marker | same |
| kit LVS, device parameters | W and L equal within a relative 1e-6 (the deck sets no MOS comparer: KLayout's default; on the 5 nm grid, exact) | a CDL copy with W +5 nm, W -5 nm, L +5 nm, L -5 nm; W + 2 pm | the real CDL; W + 1 pm | tests/test_cells.py `test_lvs_catches_one_grid_step_in_w_or_l`, `test_lvs_w_within_the_deck_tolerance` |
| kit LVS, ports | every CDL port a pin, paired with the layout net of its name | tuf_nand2_1's A and B labels swapped; tuf_inv_1's Y label moved off its metal; a CDL copy whose port A touches no device (the deck itself says "Netlists match") | every cell of the library | tests/test_cells.py `test_lvs_catches_swapped_nand2_inputs`, `test_lvs_catches_floating_port`, `test_lvs_catches_floating_port_in_the_cdl` |
| LEF against the drawn pins | each LEF pin's shapes equal its labelled pin shapes; every drawn pin in the LEF and the reverse | tuf_inv_1 pin A moved 5 nm; pin Y moved 5 nm and still on Metal1; pin A's edge pulled in 5 nm; pin Y missing; a pin not drawn | the committed LEF | tests/test_cells.py `test_lef_gate_catches_one_grid_step`, `test_lef_pins_lie_on_drawn_pins` |
| committed views equal regenerated: LEF | text equal, macro by macro | a pin moved 0.48 um or 5 nm, a pin shrunk 5 nm | the committed LEF | tests/test_cells.py `test_lef_gate_catches_moved_pin`, `test_committed_lef_equals_regenerated` |
| XOR against the kit | no cell equal to a kit cell in Activ, GatPoly and Metal1, any of four orientations | sg13g2_nor2_1 copied as is, and mirrored (x -> -x, then shifted) | that copy with one inner Metal1 shape grown 5 nm (the gate is equality) | tests/test_cells.py `test_xor_catches_a_kit_cell` |
| own deck SENS.a | 2.0 um (`tolerances.sens_space`) | drains 1.995 um apart side by side, one above the other, corner to corner (1.997 um); a shared drain; the generated pair `tuf_sens_pair` moved to 1.995 um | exactly 2.000 um in each arrangement; the pair at 2.000 um | tests/test_hardening_deck.py `test_own_deck_at_the_limit`, tests/test_place.py `test_checker_and_own_deck_catch_drains_moved_closer` |
| own deck RING.a | tap ring 0.30 um wide (template `ring_width`) | one side of a ptap ring, one of an ntap ring at 0.295 um | every side 0.300 um | tests/test_hardening_deck.py `test_own_deck_at_the_limit` |
| own deck TAP.a | every transistor within 10 um of a tap of its well (template, from the kit's LU.a) | an nmos 10.005 um right of and above its ptap, a pmos 10.005 um from its ntap; an nmos near the other well's tap only | 10.000 um | tests/test_hardening_deck.py `test_own_deck_at_the_limit` |

SENS.a on the composed latch and flip-flop is shown only grossly (the moved stage at 1.312 um,
tests/test_compose.py): their N3 / N6 drains sit about 2.7 um inside their own diffusion strip,
so no move of the stage puts the drains at 1.995 or 2.000 um without laying it over another
strip. The own deck's TAP.a grows a tap by 10 um with square corners and counts a transistor
near when any part of its Activ is: it is looser than "every point within 10 um" (a transistor
9 um right of and 9 um above a tap corner passes); the tap-column check below holds the tap gap.

## Block gates (the routed housekeeping block)

| gate | limit | just past, fails | just inside, passes | tests |
|---|---|---|---|---|
| kit DRC on the merged GDS | M2.b: Metal2 space >= 0.21 um | a Metal2 rectangle (minimum width and area) 0.205 um beside a routed wire: one M2.b marker there | the same rectangle 0.210 um beside another wire, same run: no marker; the real GDS: 0 | tests/test_block.py `test_kit_drc_metal2_space_one_grid_step_under` |
| kit LVS of the block | every device and net matched | one routed Metal2 wire removed | the real block | tests/test_block.py `test_lvs_catches_a_removed_metal2_wire`, `test_kit_lvs_match` |
| timing (OpenSTA, slow) | every setup check met at the shortest period the paths allow (9.80 ns today, set by the alarm latch's borrow limit) | an SDC copy 0.01 ns under it: negative slack | an SDC copy 0.01 ns over it: met | tests/test_block.py `test_timing_period_just_under_the_critical_path` |
| gate-level simulation | every expected bit on all 3881 vectors | the testbench with the parity expectation flipped on vector 1; a status bit flipped on the last cycle | the same edit aimed past the last vector; the real testbench | tests/test_block.py `test_gate_level_simulation_one_wrong_bit` |
| tap columns (routed DEF) | 40 sites between tap cells (`tolerances.tap_gap_sites`) | an inner tap moved one site right, one moved one site left: a 41-site gap | the real DEF, every gap 40 sites | tests/test_block.py `test_tap_check_41_sites`, `test_tap_check_real_block_at_40_sites`, `test_tap_check_catches_a_missing_tap` |
| corner-RC pairs | each Liberty corner timed with its spec RC corner's SPEF | (the spec's pairing is read from the flow's record) | the block run | tests/test_block.py `test_corner_rc_pairs_are_the_spec` |
| block picture | 1000 x 1000 px, at least 5 colours on 1 % of the pixels each, none over 60 % | an empty top cell; the block with Metal1 only | the real picture | tests/test_block.py `test_picture_of_the_routed_block` |

## Upset gates

| gate | limit | just past, fails | just inside, passes | tests |
|---|---|---|---|---|
| a node or pair with no exposed node survives | 100 fC per node (`tolerances.upset_stated`) | a copy of the latch's sweep with a target's critical charge 99 fC | 101 fC | tests/test_seu.py `test_stated_charge_on_each_side` |
| an exposed node's stored state comes back | 100 fC per node | QB lost at 99 fC | 101 fC | same |
| a kept-apart pair must upset within the range tried | 200 fC per node (`tolerances.upset_max`) | `<N3, QB>` surviving 200 fC | upsetting at 199 fC | same; `test_intolerable_pair_must_upset` on the real sweeps |
| the DICE feedback | a cut connection must be flagged | one feedback connection cut in a copy of the latch and of the flip-flop | the real cells | tests/test_seu.py `test_cut_dice_feedback_is_flagged` |

## Characterization gates

The arc and constraint cases below are placed at 0.9 and 1.1 times the spec's tolerance away
from the re-simulated value (9 % and 11 % with today's 10 %), so they follow the spec.

| gate | limit | just past, fails | just inside, passes | tests |
|---|---|---|---|---|
| arc re-simulation, tuf_inv_1 (typ, input 0.2 ns, load 0.02 pF) | the Liberty value within 10 % of the re-simulated one (`tolerances.arc`) | cell_rise, cell_fall, rise_transition, fall_transition each 11 % high and 11 % low, the others intact | each 9 % high and 9 % low | tests/test_char.py `test_arc_check_limit_on_each_table` |
| arc re-simulation, tuf_dfhr_1 CLK -> Q | as above | each of its four tables 11 % high and low | 9 % high and low | tests/test_char_seq.py `test_seq_arc_check_limit_clk_to_q` |
| constraint re-simulation, tuf_dlhr_1 and tuf_dfhr_1 (setup, hold, minimum pulse width, rise and fall; typ, 0.2 / 0.2 ns) | pass at the Liberty value + 5 ps (`tolerances.check_margin`), fail at it - max(5 ps, 10 %) (`tolerances.check`) | optimistic by more than the margin; pessimistic by more than the tolerance (the limit taken from the characterizer's own search bracket, one search step wide) | optimistic and pessimistic by less | tests/test_char_seq.py `test_timing_check_limits_latch`, `test_timing_check_limits_flip_flop` |
| post-layout function levels | a 1 above 90 % of VDD, a 0 below 10 % (spice.level) | a 1 at 2.969 V, a 0 at 0.331 V (typ) | 2.971 V, 0.329 V | tests/test_char.py `test_function_check_level_threshold` |
| an edge window settles | within 2 % of VDD of the rail (`tolerances.level_settle`) | 0.067 V / 3.233 V | 0.065 V / 3.235 V | tests/test_char.py `test_settle_check_level_threshold` |
| a storage cell holds (function bench) | a held 1 above 90 %, a held 0 below 10 %; a hold step never crosses VDD / 2 | held 1 at 2.969 V, 0 at 0.331 V; a minimum of 1.649 V holding 1, a maximum of 1.651 V holding 0 | 2.971 / 0.329 V; 1.651 / 1.649 V | tests/test_char.py `test_seq_function_check_level_threshold` |
| max_capacitance keeps max_transition | the transition at max_capacitance within max_transition (`liberty.max_transition`) | tuf_nor3_1 Y (slow) at the table maximum, 5 % and 1 % above the derived limit | the derived limit; 1 % below | tests/test_char.py `test_load_limit_check_catches_the_table_maximum` |
| leakage per stored state | one `when` per input and stored state | the latch's `!D&!GATE&Q` written `!D&!GATE`; that group removed | the committed Liberty | tests/test_char_seq.py `test_leakage_check_catches_missing_state` |
| committed views equal regenerated: Liberty | equal to the digit | one digit changed | the committed files | tests/test_char.py `test_liberty_comparison_catches_one_changed_digit`, `test_liberty_cell_equals_rebuild` |
| committed views equal regenerated: Verilog | bit for bit | tuf_inv_1's rise delay +1 in the last digit; its fall delay likewise | the committed file | tests/test_char.py `test_verilog_comparison_catches_changed_delay` |
| committed views equal regenerated: datasheets, upset report | equal | a leakage value changed; an upset row removed | the committed pages and report | tests/test_datasheet.py, tests/test_seu.py `test_committed_report_covers_the_cells` |
| pin capacitance | see `tolerances.pin_cap` above | | | tests/test_pincap.py (now with the flip-flop's CLK) |
