# The row template (`tech/template.toml`)

One file fixes the row every generator draws into. `tufrad.template.load()` reads it,
turns it into integer nanometres and checks each choice against the kit's rule table
(`tufrad/rules.py`, dumped in `tech/rules.txt`); an impossible template is refused with
one line naming the file and the broken rule (`tests/test_template.py` shows each refusal).
Rule names below are the kit's.

## Row height: 12 tracks of 0.42 um = 5.04 um
The public 3.3 V row for this kit is 17 tracks (7.14 um). The height is set by the
thick-oxide well rules, not by the transistors:
* NWell must enclose P+Activ in ThickGateOx by NW.c1 = 0.62 um and stay NW.d1 = 0.62 um
  from N+Activ, so 1.24 um of every row is a diffusion-free gap around the NWell edge.
  We use that gap for the gate contacts and the in-cell Metal1 channel.
* Rows are flipped about the rails, so poly end caps of two rows face each other
  (Gat.c + Gat.b/2 = 0.27 um), and ThickGateOx is drawn to the row edge, so a gate
  keeps TGO.c = 0.34 um to it: each band stays 0.34 um from the row edge.
pSD ends at the row edge too, so the top pmos gate keeps pSD.i1 = 0.40 um to it.
What is left is 1.345 um for nmos and 1.705 um for pmos diffusion (the channel-side edges also keep a band-edge contact M1.b from a channel segment)
(`[devices]`), enough for the x1..x4 drives as one or more fingers. 11 tracks would
leave 1.0 + 1.4 um, too little for a pmos that matches an nmos of useful width.

## Site: 0.48 um, `TufradHvSite`
One site is one Metal2 pitch (0.48 >= M2.a + M2.b = 0.41), so vertical Metal2 tracks
(x = 0.24 + 0.48 k) land on the kit grid in every cell. Gates sit on those same x
positions, so every gate contact is a pin an M2 track crosses. The SITE has its own
name: these rows never abut `sg13g2_stdcell` (CoreSite) rows.

## Rails
VSS at y = 0 and VDD at y = 5.04, on Metal1, 0.48 um wide, centred on the row edge.
A rail wider than M1.e_w = 0.3 um makes the wide-line spacing M1.e = 0.22 um apply to
every other Metal1 shape near it; the loader derives that spacing (`rail_space`).

## Pin tracks
* Metal1: two channel tracks at y = 1.95 and 2.67 um, inside the diffusion-free gap.
  Each keeps a gate contact Cnt.e = 0.14 um from Activ, and two pads of area M1.d
  (0.30 x 0.30 um) on the two tracks still keep M1.b apart.
* Metal2: vertical tracks at x = 0.24 + 0.48 k; every pin shape is crossed by one.

## NWell and pSD edges
Both at y = 2.31 um, full cell width, running to the top edge. NWell goes on past the
top edge by what NW.c1 still needs over the highest pmos (0.62 - 0.40 = 0.22 um): in a
block that lands in the NWell of the flipped row above, and a lone row still meets NW.c1. Any two cells then abut,
mirrored in X or not, with one continuous NWell and pSD band, and rows flipped in Y
share NWell across the VDD rail. pSD.i1/pSD.j1 (0.40 um from a thick-oxide gate) are
met with 0.62 um to spare.

## Tap policy: tapless cells between guard-ringed tap cells
Cells carry no taps. A tap cell with a closed ptap ring (VSS) and a closed ntap ring
(VDD), each at least `ring_width` = 0.30 um (a contact plus Cnt.c each side), is placed
in every row.

Latch-up argument: the kit allows 20 um from any P+ (N+) diffusion to the nearest
well (substrate) tie (LU.a, LU.b). A heavy-ion strike injects far more current into
the well than electrical noise, and the voltage it builds across the well resistance
is what forward-biases the parasitic PNPN; halving the distance to a tie halves that
resistance. For single-event latch-up margin we allow half the kit's limit:
`max_distance_fraction = 0.5`, i.e. at most 10 um from any transistor diffusion to a
tap of its well.  The tap's rings sit `pSD.a + pSD.d1` = 0.34 um inside its edges, so a
point between two tap cells is at most half the gap plus 0.34 um from a ring: the gap
between two tap cells (edge to edge) is at most 2 x (10 - 0.34) um, in whole sites
19.2 um = 40 sites (`Template.tap_max_gap`); the widest cells (the spare-gate cell, 38
sites; the flip-flop, 32 sites in four rows) fit.  Arrays and the block place taps by
that gap; the block puts its tap cells in aligned columns (one every 44 sites, a tap
column at both ends of every row), so a multi-row cell finds the same gap in each of its
rows.
Rule TAP.a of the own deck (`tech/tufrad_hardening.drc`) enforces the distance on any
layout; RING.a/RING.b enforce the ring width and continuity.

## Hardening spacing
`[hardening] sensitive_drain_space` is the project's own rule SENS.a; see
`docs/hardening.md`.
