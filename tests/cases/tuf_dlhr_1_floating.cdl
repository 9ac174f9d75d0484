* PLANTED CASE (issue 14): the HLCRT latch as built until 2026-12-16, kept as the case the
* long-hold criterion must fail: after a DICE double upset its C-element inputs disagree, Q and N3
* are left floating, and leakage finishes the upset microseconds to milliseconds later.
* Swept on its schematic only (tests/test_seu.py); the library cell is cells/tuf_dlhr_1.cdl.
*
* HLCRT latch, transparent while GATE is high (the kit's latch clock name), after
* Yan et al., J. Electron. Test. 37 (2021) 489-502, Sec. III-A (yan2021 in the
* project's references).  Node names are the paper's: N1, N2 (written from D through
* TG1, TG2), N1b, N2b (the DICE's other two nodes), N3 (the clock-gated inverter's
* output, the C-element's third input) and Q.  NCK is made inside from GATE.
*
* Transparent (GATE=1): TG1, TG2 drive N1, N2 from D; TG3 drives Q from D (the fast
* path); the inverter makes N3 = !N2; the DICE drivers and the C-element are gated off.
* Hold (GATE=0): the DICE closes its loops, the C-element drives Q from N1b, N2b, N3.
* The one node pair the latch cannot lose together is <N3, Q>: kept apart (*.SEPARATE).
*
* Differences from the paper, and why: the two DICE drivers of N1, N2 are clock-gated
* (the paper gates the two driving N1b, N2b), so TG1/TG2 never fight a DICE driver
* during the transparent phase at 3.3 V; the drivers of N1b, N2b are not gated, so
* N1b, N2b are precharged to !D while transparent (if they are gated too, N1b, N2b
* keep the previous value and, when the hold starts, the DICE loops race the stale
* value against the new N1, N2: a 0 written after a 1 was lost at both corners,
* tests/test_latch_function.py); a weak clock-gated keeper drives N3 in hold,
* so N3 (floating in hold in the paper) is static for an always-on register that may
* hold for hours (a clock-gated 2-input C-element on Q and N2, see below).  The paper's fourth transmission gate is in its Fig. 4 only, which
* the text copy lacks; its place is not described in the prose, so it is not drawn.
*
* Sizes (W in um; L at the kit's minimum hv lengths, 0.45 nmos / 0.40 pmos):
* TG1-TG3 0.74/1.48 (one x1 inverter each, strong enough to set N1, N2, Q alone);
* N1, N2 DICE drivers and inverter stacks 0.74/1.48 (two in series: half an x1 inverter);
* N1b, N2b DICE drivers 0.74/1.48 (one x1 split inverter each);
* C-element 4-stacks 0.74/1.48; keeper 0.30/0.30 (the kit's minimum: a keeper only).
*
*.PININFO D:I GATE:I Q:O VDD:P VSS:G
*.SENSITIVE N1:N2 N1:N1b N1:N2b N1b:N2 N1b:N2b N2:N2b N1:N3 N1b:N3 N2:N3 N2b:N3 N1:Q N1b:Q N2:Q N2b:Q N3:Q
*.SEPARATE N3:Q
.SUBCKT tuf_dlhr_1 D GATE Q VDD VSS
* clock inverter
MNC NCK GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC NCK GATE VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* TG1, TG2, TG3
MNT1 N1 GATE D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT1 N1 NCK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT2 N2 GATE D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT2 N2 NCK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT3 Q GATE D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT3 Q NCK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* DICE, split inverters: N1b(p:N1,n:N2) N2(p:N1b,n:N2b) N2b(p:N2,n:N1) N1(p:N2b,n:N1b);
* those driving N1, N2 clock-gated (off while transparent), those driving N1b, N2b not
MPD1 N1b N1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND1 N1b N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD2 a2 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG2 N2 GATE a2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG2 N2 NCK b2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND2 b2 N2b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD3 N2b N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND3 N2b N1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD4 a4 N2b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG4 N1 GATE a4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG4 N1 NCK b4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND4 b4 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* clock-gated inverter N2 -> N3 (on while transparent)
MPI c1 N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPIG N3 NCK c1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNIG N3 GATE d1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNI d1 N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* weak clock-gated keeper for N3 (on while holding): a 2-input C-element on Q and N2, so
* it pulls N3 only while Q and N2 agree; a strike on Q alone no longer drags N3 along
* (with a plain Q -> N3 inverter, ~40 fC on Q lost a stored 0: tests/test_seu.py)
MPK e1 Q VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPK2 e2 N2 e1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPKG N3 GATE e2 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNKG N3 NCK f1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK2 f1 N2 f2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK f2 Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* clock-gated 3-input C-element N1b, N2b, N3 -> Q (on while holding)
MPC1 g1 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC2 g2 N2b g1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC3 g3 N3 g2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPCG Q GATE g3 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNCG Q NCK h3 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC3 h3 N3 h2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC2 h2 N2b h1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC1 h1 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
.ENDS
