# The layout engine

One data flow, one module per step:

```
cells/<cell>.cdl + cells/library.toml      hand-written schematic + a few lines of spec
  + tech/rules.txt (tufrad/rules.py)       the kit's rules, read from the kit
  + tech/template.toml (tufrad/template.py) the row
  -> tufrad/cdl.py      parse; refuse bad input with file:line
  -> tufrad/place.py    CP-SAT: column order, orientation, folding, sensitive pairs
  -> tufrad/route.py    z3: Metal1 channel tracks for every net and gate pad
  -> tufrad/draw.py     GDS (klayout.db) in the kit's layers
  -> tufrad/lef.py      LEF read back from the GDS
  -> tufrad/checks.py   kit DRC, kit LVS, own deck, physical-only check
     tufrad/verify.py   sensitive spacings re-measured on the GDS
     tufrad/xor.py      no cell equals a kit cell
  -> tufrad/build.py    all of it for the library, reports/cells.md
```

## Row model (what the placer optimises)
* Every MOS is cut into fingers no wider than its diffusion band (`ng` in the CDL, more
  if the band needs it; LVS merges parallel fingers back).
* An n-finger and a p-finger with the same gate net share one gate column (one poly from
  band to band). A cross-coupled n/p pair (tie cells) shares a split-gate column: the
  n poly ends at the lower channel track, the p poly at the upper. Everything else
  stands alone in its column.
* Gates sit on site centres (= Metal2 tracks), so every gate pad is a pin a Metal2 track
  crosses. Neighbouring columns are 2 sites apart when both rows can share the diffusion
  between them, 3 or more when a row needs a break. The cell is 3 sites for its first
  column plus the sum of the pitches.
* CP-SAT (AddCircuit over the columns) picks the order and the source/drain orientation
  of every finger and minimises the last gate's site, i.e. the width. Fingers with
  source = drain and identical columns are fixed by symmetry breaking. The status is
  reported: OPTIMAL means the width is proven minimal in this model.
* `*.SENSITIVE A:B` in the CDL: every column with a drain of A stays far enough from
  every column with a drain of B that the diffusions are `sensitive_drain_space` apart
  even in the worst orientation. `tufrad/verify.py` then measures the drawn diffusion.

## Router
Supply diffusion is strapped straight to its rail. Every other net chooses one of its
*options*, each a complete set of shapes: a horizontal Metal1 segment on one of the two
channel tracks between the bands (joined to its diffusion by vertical straps and to its
gates by the gate pads; neighbouring columns with one gate net share a poly bar and one
pad); one horizontal Metal2 line reached by Via1 on straps and gate risers; or two Metal2
lines, one over each band, joined across the channel by the net's own poly or a straight
strap. A cell whose spec in `cells/library.toml` says `metal3 = true` may also use
horizontal Metal3 lines (one, or one over each band), each terminal reaching them through a
Via1 + Metal2 pad + Via2 stack, and the two lines of a net may be joined by a vertical
Metal2 jumper on the track of one of its own gate pads; Metal3 takes the kit's Mn width/space/area and M3.c/M3.c1
enclosures. An option that breaks a rule on its own (a notch between two of its shapes not
filled by a third, a shape within half a space of the cell edge) is dropped.

z3 then picks one option per net so that no two nets' shapes on a layer come closer than the
layer's space. The conflicts are found between distinct shapes, not between option pairs
(options of a net share most shapes): option -> its shapes, and two close shapes of
different nets exclude each other. The cheapest assignment wins. z3 runs under a
deterministic resource limit (`ROUTE_RLIMIT`, z3 units, not seconds; the row cells need
under 1e5, the DICE half of the latch 2.8e7); an unsatisfiable or given-up problem excludes the placement and CP-SAT is asked
for the next one (`generate.py`); rules are never relaxed.
`TUFRAD_ROUTE_DEBUG=1` prints the option counts and, for an unsatisfiable cell, a set of
nets that cannot be routed together.

## Views
GDS layers come from the kit's `sg13g2.lyp` by name. Pins are Metal1.pin with Metal1.text
labels. LEF is written from the drawn GDS: pin shapes are the Metal1.pin shapes under
each label, OBS the rest of Metal1, `SYMMETRY X Y`, `SITE TufradHvSite`, classes from
`cells/library.toml`.
