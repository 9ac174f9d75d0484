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

**Why 2.0 um.** A particle track in bulk CMOS deposits charge that diffuses and is
collected by every reverse-biased junction nearby; in 130 nm bulk processes this charge
sharing between neighbouring devices is well documented (e.g. Amusan et al., "Charge
collection and charge sharing in a 130 nm CMOS technology", IEEE Trans. Nucl. Sci. 53(6),
2006; Black et al., IEEE TNS 55(6), 2008), and it decays with the distance between the
collecting junctions. DICE-style hardening (the HLCRT latch, yan2021 in
`../shared/references`) only works if the node pairs that must not upset together are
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
* **tuf_dlhr_1** (HLCRT latch, `cells/tuf_dlhr_1.cdl`, 38 transistors, the paper's node names,
  differences from the paper stated in its header): the schematic passes the transparent /
  hold / D-changes-in-hold bench at typ and slow and the upset sweeps (reports/upset.md):
  every internal node and every pair without Q survives 200 fC per node at both corners; Q
  itself (and so <N3, Q>) glitches at 13 fC (typ) / 10 fC (slow), as any latch output does.
  The placer pairs its series stacks finger by finger and places it in 40 sites (19.2 um x
  5.04 um = 96.8 um^2, proven minimal in the row model; the public 3.3 V `dlhq_1` is
  102.8 um^2). It is **not routed**. This session added Metal3 to the router and
  measured how far that gets:
  - The router can now use Metal3 (horizontal lines over the cell, reached by Via1 +
    Metal2 pad + Via2 stacks; `metal3 = true` in a cell's spec; tests/test_route_metal3.py
    signs off a Metal3-routed tuf_c3_1 with the kit's DRC and LVS). With Metal3 the latch's
    40-site placement gives 9 nets, about 3,400 route options, 4,300 distinct shapes and
    31,000 shape conflicts. z3 proved it unsatisfiable after 54 minutes; the same model
    handed to OR-Tools CP-SAT (a one-off experiment, not in the flow) was proven infeasible
    in 3 s. With Metal3 offered to the clock nets only, the nets {GATE, NCK, N1, N1b, N2,
    N2b} cannot be routed together (every five of them can).
  - A second placement, pairing n and p fingers by common gate before transmission gates
    (a one-off change to the placer, not kept), has 8 split-gate columns instead of 12 and
    42 sites; its routing problem is infeasible too (CP-SAT, 3 s).
  - What is measured about the demand: in the 40-site placement, 12 of 19 columns have split
    gates, so nothing crosses the channel at their x; counting for each band the nets whose
    terminals in that band lie on both sides of x, the peak is 6 nets per band (at
    x = 4.3-4.8 um: N2b, N1b, D, N2, NCK, GATE). A band has room for four Metal3 lines at
    the 0.41 um pitch between the rail keep-out and the channel, and Metal2 lines between
    them only where no other net's via stack is within 0.41 um in y. Which of the option
    menu's limits (one line per band spanning all of the band's terminals; joins across
    the channel only through the net's own poly or a straight strap) makes the problem
    infeasible was not isolated.
  - The router gives up on a placement after a deterministic z3 work limit
    (`ROUTE_RLIMIT`), so an unroutable latch placement costs about 11 s, not an hour.
  - The router now also joins two Metal3 lines by a vertical Metal2 jumper on the Metal2
    track of one of the net's own gate pads (cells with `metal3 = true` only). For the
    whole latch in one row that is still infeasible (CP-SAT, 7 s, on the 40-site placement).
  - Split in two, each half routes. The DICE half (TG1, TG2 and the four DICE split
    inverters, 16 T, `tests/cases/tuf_dice_half.cdl`) places in 17 sites and routes in
    20 s with Metal3 and the jumpers, kit DRC 0 between taps and kit LVS match
    (tests/test_route_metal3.py); without the jumpers its two clock nets alone cannot be
    routed (their gate pads are in both rows and they have nothing else that crosses the
    channel). The other half (TG3, the clock inverter, the N3 inverter and keeper, the
    C-element: 22 T) routed in 23 sites on its third placement (a one-off run, not in the
    tests).
  - Next step, not started: a double-height latch made of these two halves (two rows
    sharing the VDD rail; 23 sites x 10.08 um = 111 um^2, 1.08x the public 3.3 V dlhq_1),
    which needs a stitch between the rows for the six nets the halves share (D, GATE, NCK,
    N1b, N2b, N2), LEF/OpenROAD support for a two-row macro, and the sensitive-pair rule
    checked across the two rows.
* The flip-flop and the spare-gate cell wait for the latch.
