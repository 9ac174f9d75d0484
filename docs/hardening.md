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
  **In the library** since this release: 40 sites (19.2 um x 5.04 um = 96.8 um^2; 0.94x the
  public 3.3 V `dlhq_1`, 3.14x the kit's thin-oxide `sg13g2_dlhq_1`), kit DRC 0 between taps
  and in the abutment array, kit LVS match against the hand CDL, own deck clean; every
  sensitive pair's drain spacing is in reports/hardening.md (<N3, Q>: 6.16 um against 2.0).
  How it is built (tufrad/compose.py, `parts` in cells/library.toml):
  - In one row the whole latch cannot be routed on Metal1-Metal3 (measured in the previous
    release: infeasible for two placements, with and without Metal2 jumpers). It is therefore
    placed and routed as two parts side by side, each an ordinary row cell: the DICE part (TG1,
    TG2, the four DICE split inverters; 17 sites) and the rest (clock inverter, TG3, N3
    inverter and keeper, C-element; 23 sites). Each part's width is proven minimal by the
    placer; the split itself is the spec's choice, so the whole width is not proven minimal.
  - The six nets the parts share (D, GATE, NCK, N1b, N2, N2b) get, in each part, a point where
    a Via3 may land: on the net's own Metal3 line if it has one, else a Via2 + Metal3 pad on
    its Metal2 line, else a full Via1..Metal3 stack on its access point. The stack shapes are
    part of the net's route options, so the router keeps every other net clear of them.
  - z3 then joins each shared net by a Via3, a vertical Metal4 riser per point and one
    horizontal Metal5 line. With Metal4 alone it is unsatisfiable (every shared net spans the
    cell, so lines and risers cross); with risers on Metal4 and lines on Metal5 it is solved
    in about 9 s.
  - The router first checks feasibility on z3's QF_FD (SAT) engine, then asks the optimiser
    for the cheapest routing; on the DICE part the optimiser reaches the work limit and the
    feasible routing is used (`Routing.optimal` is False there). The QF_FD check settled the
    DICE part's placements in 2.5 s (sat) / 3.8 s (unsat) where the optimiser ran past its
    limit (about a minute) without an answer. The whole latch generates in about 75 s.
  - Not done: the latch's Liberty (it is in `tufrad.char.PENDING`), its post-layout function
    check on the extracted netlist, and upset sweeps on the extracted netlist (issue 6). The
    block does not use it yet; note that its Metal4/Metal5 are OBS, and the block's Metal4
    power stripes cannot cross it (issue 7 must move the stripes or keep them off the latch).
  - DICE node pairs other than <N3, Q> are reported, not bound: <N1, N2> is 1.36 um apart,
    under the 2.0 um design value; the placer is not asked to separate it.
* The flip-flop and the spare-gate cell wait for the latch.
