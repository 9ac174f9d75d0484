# Upset sweeps (tufrad/seu.py, `make seu`)

**Schematic-level (no layout parasitics) until the latch is routed.** The cells' hand-written CDL, simulated with the kit's models (ngspice, PSP103); no extracted capacitance, so the critical charges here are lower than a laid-out cell's would be.

* Strike: double-exponential current (hao2019, Sec. 3 Eq. 1), tau1 = 2 ps, tau2 = 10 ps (ngspice EXP, td2 = td1, charge = Ipeak (tau2 - tau1)); the unit pulse's charge is integrated in every session and must be 1 fC within 1 %.
* Direction: a node holding 1 is pulled low (n-drain strike), a node holding 0 high (p-drain strike). Pairs: the same charge on both nodes at the same time, each in its upsetting direction (double-node upsets as in yan2021, Sec. III).
* Timeline: written from a DC point (latch transparent, D = stored value; C-element inputs all = stored value), hold from 0.2 ns (GATE falls; C-element: C goes to the other value), latch D flips to the other value at 0.5 ns, strike at 1 ns, **we look 2 ns after the strike**. Outputs unloaded. Largest time step 20 ps.
* Survived: the output (Q, Y) never crossed mid-rail after the strike and is within 10 % of VDD of its stored level 2 ns after it. "restored": every listed storage node back on its pre-strike side of mid-rail by then (no: the output holds but an internal node stays flipped, e.g. the C-element floats Q until the next write).
* Critical charge: the smallest charge per node that upset, by bisection to 2 % (geometric once bracketed) between the largest charge survived and it; "> 200": 200 fC per node survived. Pair verdict at **100 fC per node** (yan2021 injected up to 45 fC).
* One ngspice session per cell and corner (pipe mode; each bisection round loads a deck of the copies still open, 4 copies per transient run); cells and corners side by side on 8 processes. Gear integration (see tufrad/seu.py SOLVER for the settings tried when a run stops). Charges above 200 fC per node are not tried: there the solver stops on nodes driven volts beyond the rails. Whole sweep: **84 s** wall clock.

## Gain over unhardened latches

Smallest charge per node that upset the output (it crossed mid-rail or ended off its level), both stored values; internal nodes and the output node Q apart (a strike on Q itself glitches the output of any latch).

| corner | cell | internal single node fC | internal pair fC | output Q fC | pair with Q fC | ratio internal single (tuf / reference) | ratio Q |
|---|---|---|---|---|---|---|---|
| typ | tuf_dlhr_1 (3.3 V, 25 C) | > 200 | > 200 | 13.3 | 13.2 | | |
| typ | ref_dlh_hv (3.3 V, 25 C) | 31.7 | - | 9.43 | - | > 6.3 | 1.41 |
| typ | sg13g2_dlhq_1 (1.2 V, 25 C) | 6.46 | - | 4.77 | - | > 31 | 2.8 |
| slow | tuf_dlhr_1 (3 V, 125 C) | > 200 | > 200 | 10.5 | 10.4 | | |
| slow | ref_dlh_hv (3 V, 125 C) | 25.5 | - | 6.82 | - | > 7.83 | 1.54 |
| slow | sg13g2_dlhq_1 (1.08 V, 125 C) | 5.55 | - | 3.3 | - | > 36 | 3.19 |

## tuf_dlhr_1, typ (mos_tt, 3.3 V, 25 C)

21 targets x 2 stored values, one ngspice session: 11 rounds, 47 transient runs of up to 4 copies (0 re-run with another solver setting), 83.7 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | N1 | yes | yes | >= 200 | > 200 |
| 0 | N2 | yes | yes | >= 200 | > 200 |
| 0 | N1b | yes | yes | >= 200 | > 200 |
| 0 | N2b | yes | yes | >= 200 | > 200 |
| 0 | N3 | yes | yes | >= 200 | > 200 |
| 0 | Q | NO | yes | 13.2 | 13.3 |
| 0 | <N1, N2> | yes | no | >= 200 | > 200 |
| 0 | <N1, N1b> | yes | no | >= 200 | > 200 |
| 0 | <N1, N2b> | yes | yes | >= 200 | > 200 |
| 0 | <N1b, N2> | yes | yes | >= 200 | > 200 |
| 0 | <N1b, N2b> | yes | no | >= 200 | > 200 |
| 0 | <N2, N2b> | yes | no | >= 200 | > 200 |
| 0 | <N1, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N1b, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N2, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N2b, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N1, Q> | NO | yes | 13.1 | 13.2 |
| 0 | <N1b, Q> | NO | yes | 13.3 | 13.5 |
| 0 | <N2, Q> | NO | yes | 13.1 | 13.2 |
| 0 | <N2b, Q> | NO | yes | 13.5 | 13.6 |
| 0 | <N3, Q> | NO | no | 14.4 | 14.5 |
| 1 | N1 | yes | yes | >= 200 | > 200 |
| 1 | N2 | yes | yes | >= 200 | > 200 |
| 1 | N1b | yes | yes | >= 200 | > 200 |
| 1 | N2b | yes | yes | >= 200 | > 200 |
| 1 | N3 | yes | yes | >= 200 | > 200 |
| 1 | Q | NO | yes | 14.1 | 14.2 |
| 1 | <N1, N2> | yes | no | >= 200 | > 200 |
| 1 | <N1, N1b> | yes | yes | >= 200 | > 200 |
| 1 | <N1, N2b> | yes | no | >= 200 | > 200 |
| 1 | <N1b, N2> | yes | no | >= 200 | > 200 |
| 1 | <N1b, N2b> | yes | no | >= 200 | > 200 |
| 1 | <N2, N2b> | yes | yes | >= 200 | > 200 |
| 1 | <N1, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N1b, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N2, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N2b, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N1, Q> | NO | yes | 13.9 | 14.1 |
| 1 | <N1b, Q> | NO | yes | 14.2 | 14.4 |
| 1 | <N2, Q> | NO | yes | 13.9 | 14.1 |
| 1 | <N2b, Q> | NO | yes | 14.4 | 14.5 |
| 1 | <N3, Q> | NO | no | 16.4 | 16.6 |

## tuf_dlhr_1, slow (mos_ss, 3 V, 125 C)

21 targets x 2 stored values, one ngspice session: 12 rounds, 51 transient runs of up to 4 copies (1 re-run with another solver setting), 66.0 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | N1 | yes | yes | >= 200 | > 200 |
| 0 | N2 | yes | yes | >= 200 | > 200 |
| 0 | N1b | yes | yes | >= 200 | > 200 |
| 0 | N2b | yes | yes | >= 200 | > 200 |
| 0 | N3 | yes | yes | >= 200 | > 200 |
| 0 | Q | NO | yes | 10.4 | 10.5 |
| 0 | <N1, N2> | yes | no | >= 200 | > 200 |
| 0 | <N1, N1b> | yes | no | >= 200 | > 200 |
| 0 | <N1, N2b> | yes | yes | >= 200 | > 200 |
| 0 | <N1b, N2> | yes | yes | >= 200 | > 200 |
| 0 | <N1b, N2b> | yes | no | >= 200 | > 200 |
| 0 | <N2, N2b> | yes | no | >= 200 | > 200 |
| 0 | <N1, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N1b, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N2, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N2b, N3> | yes | yes | >= 200 | > 200 |
| 0 | <N1, Q> | NO | yes | 10.4 | 10.5 |
| 0 | <N1b, Q> | NO | yes | 10.5 | 10.6 |
| 0 | <N2, Q> | NO | yes | 10.3 | 10.4 |
| 0 | <N2b, Q> | NO | yes | 10.6 | 10.7 |
| 0 | <N3, Q> | NO | no | 11.5 | 11.6 |
| 1 | N1 | yes | yes | >= 200 | > 200 |
| 1 | N2 | yes | yes | >= 200 | > 200 |
| 1 | N1b | yes | yes | >= 200 | > 200 |
| 1 | N2b | yes | yes | >= 200 | > 200 |
| 1 | N3 | yes | yes | >= 200 | > 200 |
| 1 | Q | NO | yes | 11.1 | 11.2 |
| 1 | <N1, N2> | yes | no | >= 200 | > 200 |
| 1 | <N1, N1b> | yes | yes | >= 200 | > 200 |
| 1 | <N1, N2b> | yes | no | >= 200 | > 200 |
| 1 | <N1b, N2> | yes | no | >= 200 | > 200 |
| 1 | <N1b, N2b> | yes | no | >= 200 | > 200 |
| 1 | <N2, N2b> | yes | yes | >= 200 | > 200 |
| 1 | <N1, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N1b, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N2, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N2b, N3> | yes | yes | >= 200 | > 200 |
| 1 | <N1, Q> | NO | yes | 11.1 | 11.2 |
| 1 | <N1b, Q> | NO | yes | 11.2 | 11.3 |
| 1 | <N2, Q> | NO | yes | 11.1 | 11.2 |
| 1 | <N2b, Q> | NO | yes | 11.3 | 11.5 |
| 1 | <N3, Q> | NO | no | 12.4 | 12.5 |

## tuf_c3_1, typ (mos_tt, 3.3 V, 25 C)

2 targets x 2 stored values, one ngspice session: 11 rounds, 11 transient runs of up to 4 copies (0 re-run with another solver setting), 5.5 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | x | NO | no | 16.6 | 16.7 |
| 0 | Y | NO | no | 15.9 | 16 |
| 1 | x | NO | no | 19.3 | 19.5 |
| 1 | Y | NO | yes | 16 | 16.2 |

## tuf_c3_1, slow (mos_ss, 3 V, 125 C)

2 targets x 2 stored values, one ngspice session: 12 rounds, 12 transient runs of up to 4 copies (0 re-run with another solver setting), 6.4 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | x | NO | no | 14.4 | 14.5 |
| 0 | Y | NO | no | 12.4 | 12.5 |
| 1 | x | NO | no | 16.9 | 17.1 |
| 1 | Y | NO | yes | 11.8 | 12 |

## ref_dlh_hv, typ (mos_tt, 3.3 V, 25 C)

unhardened reference, thick oxide 3.3 V (tests/cases/ref_dlh_hv.cdl).

3 targets x 2 stored values, one ngspice session: 12 rounds, 21 transient runs of up to 4 copies (0 re-run with another solver setting), 7.1 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | M | NO | no | 36.5 | 36.9 |
| 0 | MB | NO | no | 31.4 | 31.7 |
| 0 | Q | NO | yes | 9.33 | 9.43 |
| 1 | M | NO | no | 33.9 | 34.2 |
| 1 | MB | NO | no | 31.7 | 32.1 |
| 1 | Q | NO | yes | 9.33 | 9.43 |

## ref_dlh_hv, slow (mos_ss, 3 V, 125 C)

unhardened reference, thick oxide 3.3 V (tests/cases/ref_dlh_hv.cdl).

3 targets x 2 stored values, one ngspice session: 12 rounds, 21 transient runs of up to 4 copies (0 re-run with another solver setting), 7.0 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | M | NO | no | 31.4 | 31.7 |
| 0 | MB | NO | no | 25.3 | 25.5 |
| 0 | Q | NO | yes | 6.82 | 6.89 |
| 1 | M | NO | no | 29.1 | 29.4 |
| 1 | MB | NO | no | 27.3 | 27.6 |
| 1 | Q | NO | yes | 6.74 | 6.82 |

## sg13g2_dlhq_1, typ (mos_tt, 1.2 V, 25 C)

unhardened reference: the kit's 1.2 V thin-oxide latch at its own corners.

3 targets x 2 stored values, one ngspice session: 13 rounds, 24 transient runs of up to 4 copies (0 re-run with another solver setting), 11.5 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | qint | NO | no | 7.93 | 8.02 |
| 0 | qint_b | NO | no | 11.2 | 11.3 |
| 0 | Q | NO | yes | 5.86 | 5.92 |
| 1 | qint | NO | no | 6.39 | 6.46 |
| 1 | qint_b | NO | no | 13.1 | 13.2 |
| 1 | Q | NO | yes | 4.72 | 4.77 |

## sg13g2_dlhq_1, slow (mos_ss, 1.08 V, 125 C)

unhardened reference: the kit's 1.2 V thin-oxide latch at its own corners.

3 targets x 2 stored values, one ngspice session: 13 rounds, 24 transient runs of up to 4 copies (0 re-run with another solver setting), 12.5 s.

| stored | target | survives 100 fC | restored at 100 fC | largest survived fC | critical fC |
|---|---|---|---|---|---|
| 0 | qint | NO | no | 6.53 | 6.6 |
| 0 | qint_b | NO | yes | 8.84 | 8.94 |
| 0 | Q | NO | yes | 3.76 | 3.8 |
| 1 | qint | NO | no | 5.49 | 5.55 |
| 1 | qint_b | NO | no | 9.74 | 9.85 |
| 1 | Q | NO | yes | 3.26 | 3.3 |
