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
  102.8 um^2). It is **not routed**, and this session showed that no router of this
  row can route that placement:
  - The router can now use Metal3 (horizontal lines over the cell, reached by Via1 +
    Metal2 pad + Via2 stacks; `metal3 = true` in a cell's spec; tests/test_route_metal3.py
    signs off a Metal3-routed tuf_c3_1 with the kit's DRC and LVS). With Metal3 the latch's
    40-site placement gives 9 nets, about 3,400 route options, 4,300 distinct shapes and
    31,000 shape conflicts. z3 proved it unsatisfiable after 54 minutes; the same model
    handed to OR-Tools CP-SAT (a one-off experiment, not in the flow) was proven infeasible
    in 3 s. Without Metal3 for the four DICE nets, the nets {GATE, NCK, N1, N1b, N2, N2b}
    are the smallest set found that cannot be routed together (every five of them route).
  - Why: 12 of the 19 columns have split gates (the DICE's split inverters and the clocked
    transmission gates and stacks), so their n gate pad is on the lower channel track and
    their p gate pad on the upper one at the same x, and nothing crosses the channel there.
    Each of the nine nets has terminals in both rows on both sides of the cell's middle, so
    at the middle it needs one line over each band: 18 lines. A band offers four Metal3
    lines at the 0.41 um Metal3 pitch between the rail keep-out and the channel, and Metal2
    lines between them only away from the other nets' via stacks: fewer than 18 in all.
  - The router now gives up on a placement after a deterministic z3 work limit
    (`ROUTE_RLIMIT`), so an unroutable latch placement costs about 11 s, not an hour.
  - Next step (not started): a double-height hardened cell (two rows, four bands, two
    channels, 10.08 um) or a different row for the hardened cells. Stretching this row
    does not help: the shortage is in y, at every x.
* The flip-flop and the spare-gate cell wait for the latch.
