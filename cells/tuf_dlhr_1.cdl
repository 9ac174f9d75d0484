* Hardened latch, transparent while GATE is high (the kit's latch clock name): a DICE cell,
* a clock-gated 3-input C-element and an output inverter, after the HLCRT latch of
* Yan et al., "Design of Radiation Hardened Latch and Flip-Flop with Cost-Effectiveness for
* Low-Orbit Aerospace Applications", J. Electron. Test. 37 (2021) 489-502, Sec. III-A.  Node names are the paper's: N1, N2 (written through TG1, TG2), N1b, N2b (the
* DICE's other two nodes), N3 (the C-element's third input); QB is the C-element's output,
* Q the pin, N3X the inverse of N3.
*
* Pins are buffered (issue 14): D enters through an inverter (DB), GATE through a two-inverter
* clock buffer (NCK, CK), and Q leaves through an inverter from QB, so no transmission gate
* joins a pin to another pin or to Q's load.  Polarity: DB = !D; transparent, TG1, TG2 write
* N1 = N2 = DB, TG3 writes QB = DB (the fast path), N3 = !QB = D; Q = !QB = D.
* Hold: the DICE closes its loops, the C-element drives QB from N1b, N2b, N3 (all = D).
*
* Every node is driven in hold, so the state holds through hours of clock gating (the paper's N3
* and C-element output float in hold, and after a DICE double upset leakage finished the upset
* microseconds to milliseconds later: tests/cases/tuf_dlhr_1_floating.cdl, docs/hardening.md):
* - QB's keeper is a 2-input C-element of Q and N3: it holds QB while Q and N3 agree (so after a
*   DICE double upset, when the C-element's inputs disagree and it lets go) and lets go when a
*   strike flips Q or N3; it never fights the C-element, whose third input is N3.
* - N3 is driven to !QB while QB agrees with both N1 and N2 (how N3 is written while transparent,
*   and how it is restored after a strike on N3 alone), and through minimum devices while QB
*   agrees with N3X (holds N3 while the DICE is flipped).  No double strike makes QB, N1 and N2
*   agree on a wrong value; a strike on QB (alone or with one DICE node) leaves QB agreeing with
*   neither, so N3 keeps its value until the C-element restores QB.  (A plain keeper QB -> N3
*   lost QB alone at 100 fC; N2 alone in the restore path lost <N2, QB>: schematic, typ.)
* The one node pair whose upset the latch cannot undo is <N3, QB>: kept apart (*.SEPARATE).
*
* Differences from the paper, and why: the two DICE drivers of N1, N2 are clock-gated (the
* paper gates the two driving N1b, N2b), so TG1/TG2 never fight a DICE driver while
* transparent at 3.3 V; the drivers of N1b, N2b are not gated, so N1b, N2b follow !DB while
* transparent (gated, they kept the previous value and a 0 written after a 1 was lost at both
* corners when the hold started).  N3 is written as above instead of by a clock-gated inverter
* from N2.  The paper's fourth transmission gate is in its Fig. 4 only, which the text copy
* lacks; it is not drawn.
*
* Sizes (W in um; L at the kit's minimum hv lengths, 0.45 nmos / 0.40 pmos): the input inverter,
* the clock buffer's second stage (CK) and the output inverter x2 (two fingers of x1: with x1,
* DB, which charges N1, N2 and QB through TG1-TG3, made D->Q 728 / 951 ps at typ, extracted);
* the clock buffer's first stage (GATE's load), TG1-TG3, DICE drivers, C-element stacks and N3's
* restore path 0.74/1.48 (x1); N3's hold path, N3X and QB's keeper 0.30/0.30 (the kit's minimum).
*
*.PININFO D:I GATE:I Q:O VDD:P VSS:G
*.SENSITIVE N1:N2 N1:N1b N1:N2b N1b:N2 N1b:N2b N2:N2b N1:N3 N1b:N3 N2:N3 N2b:N3
*.SENSITIVE N1:QB N1b:QB N2:QB N2b:QB N1:Q N1b:Q N2:Q N2b:Q N3:Q QB:Q N3:QB N3X:QB N3:N3X
*.SEPARATE N3:QB
.SUBCKT tuf_dlhr_1 D GATE Q VDD VSS
* input stage
MNI0 DB D VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPI0 DB D VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
* local clock buffer
MNC NCK GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC NCK GATE VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNB CK NCK VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPB CK NCK VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
* TG1, TG2, TG3
MNT1 N1 CK DB VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT1 N1 NCK DB VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT2 N2 CK DB VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT2 N2 NCK DB VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT3 QB CK DB VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT3 QB NCK DB VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* DICE, split inverters: N1b(p:N1,n:N2) N2(p:N1b,n:N2b) N2b(p:N2,n:N1) N1(p:N2b,n:N1b);
* those driving N1, N2 clock-gated (off while transparent), those driving N1b, N2b not
MPD1 N1b N1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND1 N1b N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD2 a2 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG2 N2 CK a2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG2 N2 NCK b2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND2 b2 N2b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD3 N2b N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND3 N2b N1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD4 a4 N2b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG4 N1 CK a4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG4 N1 NCK b4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND4 b4 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* N3 = !QB, driven while QB agrees with both N1 and N2 (all three are written from DB while
* transparent, so this is also how N3 is written; after a strike on N3 alone it restores N3),
* or through a minimum device while QB agrees with N3X = !N3 (holds N3 while the DICE is
* flipped).  A double strike cannot make QB, N1 and N2 agree on the wrong value, so the strong
* path never drives N3 wrong; a strike that flips QB leaves QB agreeing with neither, and N3
* keeps its value until the C-element restores QB.
MPK1 e1 QB VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPK4 e2 N1 e1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPK2 N3 N2 e2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPK3 N3 N3X e1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNK3 N3 N3X f1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK2 N3 N2 f2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNK4 f2 N1 f1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNK1 f1 QB VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPX N3X N3 VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNX N3X N3 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* clock-gated 3-input C-element N1b, N2b, N3 -> QB (on while holding)
MPC1 g1 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC2 g2 N2b g1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC3 g3 N3 g2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPCG QB CK g3 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNCG QB NCK h3 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC3 h3 N3 h2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC2 h2 N2b h1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC1 h1 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* keeper of QB: a 2-input C-element of Q and N3, so it drives QB only while Q and N3 agree (it
* never fights the C-element, whose third input is N3, and lets go when a strike flips Q)
MPQ1 j1 Q VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPQ2 QB N3 j1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNQ2 QB N3 k1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNQ1 k1 Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* output inverter
MNO Q QB VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPO Q QB VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
.ENDS
