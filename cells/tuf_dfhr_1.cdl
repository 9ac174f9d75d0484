* Hardened flip-flop: D captured on the rising edge of CLK (like the kit's dfrbp, no reset), a
* master-slave pair of the hardened latch (cells/tuf_dlhr_1.cdl, whose comments give each
* stage, the differences from the paper and every size), after Yan et al., J. Electron. Test.
* 37 (2021) 489-502, "Design of Radiation Hardened Latch and Flip-Flop with Cost-Effectiveness
* for Low-Orbit Aerospace Applications", Sec. IV.
*
* Input stages: D enters through two inverters (DN x1, so the pin sees one small gate; DI x2,
* which writes the master through its three transmission gates); CLK through one clock buffer
* per latch (x1, then x2): NCKM, CKM clock the master, NCKS, CKS the slave.  Two
* buffers, not one, so each latch's clocks stay inside its two rows of the layout (one buffer's
* CK and NCK, rising through four rows to every part, could not be joined on Metal4/Metal5);
* CLK sees their two first stages; the master's is 3/4 of x1 (0.55 / 1.10): with both at x1 the
* pin measured 15.28 fF, 2.006 inv_1 inputs (extracted, typ), over the 2x limit of issue 15.
* Master transparent while CLK = 0 (its gates see CKM and NCKM where the latch has CK and NCK,
* swapped), slave while CLK = 1.
*
* Master: N1, N2 (written from DI through TG1, TG2), N1b, N2b (its DICE), N3 (its C-element's
* third input) and N3X = !N3, MB (its C-element output, TG3 from DI), M = !MB (an x3 inverter:
* the master's output, also its keeper's input).  Slave: the same with N4, N5, N4b, N5b, N6,
* N6X, QB, written from M through TG4, TG5, TG6, and Q = !QB from an x3 output inverter.
* The slave is written from M, the master's C-element output through an inverter, never from a
* DICE node: while the slave is transparent (master hold) a master DICE pair cannot reach Q
* (the paper's fast path N1 -> TG6 -> Q let <N1, N1b> upset Q at 44-58 fC; docs/hardening.md).
* Polarity: DI = D, N1 = N2 = MB = D, M = !D, N4 = N5 = QB = !D, Q = D.
*
* Sizes are the latch's (W in um; L 0.45 nmos / 0.40 pmos) but on the CLK -> Q path, sized for
* it (schematic, typ, inv_1 drivers, 4 x inv_1 load; latch sizes gave 464 / 520 ps): TG6 x2 (QB
* written from M), the M driver x3 and the Q driver x3.  The slave's first clock stage stays x1:
* at x1.5 (1.10 / 2.20) CLK->Q was 30-40 ps faster, but CLK measured 17.4 fF, 2.3 inv_1 inputs
* (extracted, typ), over the 2x limit of issue 15.
* The pairs neither latch can undo, <N3, MB> and <N6, QB>, are kept apart (*.SEPARATE).
*
*.PININFO D:I CLK:I Q:O VDD:P VSS:G
*.SENSITIVE N1:N2 N1:N1b N1:N2b N1b:N2 N1b:N2b N2:N2b N1:N3 N1b:N3 N2:N3 N2b:N3
*.SENSITIVE N1:MB N1b:MB N2:MB N2b:MB N1:M N1b:M N2:M N2b:M N3:M MB:M N3:MB N3X:MB N3:N3X
*.SENSITIVE N4:N5 N4:N4b N4:N5b N4b:N5 N4b:N5b N5:N5b N4:N6 N4b:N6 N5:N6 N5b:N6
*.SENSITIVE N4:QB N4b:QB N5:QB N5b:QB N4:Q N4b:Q N5:Q N5b:Q N6:Q QB:Q N6:QB N6X:QB N6:N6X
*.SEPARATE N3:MB N6:QB
.SUBCKT tuf_dfhr_1 D CLK Q VDD VSS
* ---- input buffer D -> DN (x1) -> DI (x2)
MNI0 DN D VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPI0 DN D VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNI1 DI DN VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPI1 DI DN VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
* ---- the master's clock buffer CLK -> NCKM (3/4 of x1: the CLK pin's limit) -> CKM (x2)
MNC NCKM CLK VSS VSS sg13_hv_nmos w=0.55u l=0.45u ng=1 m=1
MPC NCKM CLK VDD VDD sg13_hv_pmos w=1.10u l=0.40u ng=1 m=1
MNB CKM NCKM VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPB CKM NCKM VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
* ---- the slave's clock buffer CLK -> NCKS (x1; its pmos in two fingers) -> CKS (x2)
MNCS NCKS CLK VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPCS NCKS CLK VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=2 m=1
MNBS CKS NCKS VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPBS CKS NCKS VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
* ==== master: transparent while CLK = 0 (n gates of its TGs on NCKM, p gates on CKM)
MNT1 N1 NCKM DI VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT1 N1 CKM DI VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT2 N2 NCKM DI VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT2 N2 CKM DI VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT3 MB NCKM DI VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT3 MB CKM DI VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* DICE: N1b(p:N1,n:N2) N2(p:N1b,n:N2b) N2b(p:N2,n:N1) N1(p:N2b,n:N1b); drivers of N1, N2 gated
MPD1 N1b N1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND1 N1b N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD2 a2 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG2 N2 NCKM a2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG2 N2 CKM b2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND2 b2 N2b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD3 N2b N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND3 N2b N1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD4 a4 N2b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG4 N1 NCKM a4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG4 N1 CKM b4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND4 b4 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* N3 = !MB while MB agrees with N1 and N2, or (minimum devices) while MB agrees with N3X
MPK1 e1 MB VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPK4 e2 N1 e1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPK2 N3 N2 e2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPK3 N3 N3X e1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNK3 N3 N3X f1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK2 N3 N2 f2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNK4 f2 N1 f1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNK1 f1 MB VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPX N3X N3 VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNX N3X N3 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* clock-gated 3-input C-element N1b, N2b, N3 -> MB (on while the master holds)
MPC1 g1 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC2 g2 N2b g1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC3 g3 N3 g2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPCG MB NCKM g3 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNCG MB CKM h3 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC3 h3 N3 h2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC2 h2 N2b h1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC1 h1 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* keeper of MB: a 2-input C-element of M and N3
MPQ1 j1 M VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPQ2 MB N3 j1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNQ2 MB N3 k1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNQ1 k1 M VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* master output M = !MB (x3): writes the slave through TG4-TG6
MNO M MB VSS VSS sg13_hv_nmos w=2.22u l=0.45u ng=3 m=1
MPO M MB VDD VDD sg13_hv_pmos w=4.44u l=0.40u ng=3 m=1
* ==== slave: transparent while CLK = 1 (n gates of its TGs on CKS, p gates on NCKS), the latch
MNT4 N4 CKS M VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT4 N4 NCKS M VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT5 N5 CKS M VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT5 N5 NCKS M VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT6 QB CKS M VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPT6 QB NCKS M VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
* DICE: N4b(p:N4,n:N5) N5(p:N4b,n:N5b) N5b(p:N5,n:N4) N4(p:N5b,n:N4b); drivers of N4, N5 gated
MPE1 N4b N4 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNE1 N4b N5 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPE2 a6 N4b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPH2 N5 CKS a6 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNH2 N5 NCKS b6 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNE2 b6 N5b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPE3 N5b N5 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNE3 N5b N4 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPE4 a8 N5b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPH4 N4 CKS a8 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNH4 N4 NCKS b8 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNE4 b8 N4b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* N6 = !QB while QB agrees with N4 and N5, or (minimum devices) while QB agrees with N6X
MPL1 e3 QB VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPL4 e4 N4 e3 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPL2 N6 N5 e4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPL3 N6 N6X e3 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNL3 N6 N6X f3 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNL2 N6 N5 f4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNL4 f4 N4 f3 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNL1 f3 QB VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPY N6X N6 VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNY N6X N6 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* clock-gated 3-input C-element N4b, N5b, N6 -> QB (on while the slave holds)
MPF1 g4 N4b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPF2 g5 N5b g4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPF3 g6 N6 g5 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPFG QB CKS g6 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNFG QB NCKS h6 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNF3 h6 N6 h5 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNF2 h5 N5b h4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNF1 h4 N4b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* keeper of QB: a 2-input C-element of Q and N6
MPR1 j2 Q VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPR2 QB N6 j2 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNR2 QB N6 k2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNR1 k2 Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* output driver Q = !QB (x3)
MNS Q QB VSS VSS sg13_hv_nmos w=2.22u l=0.45u ng=3 m=1
MPS Q QB VDD VDD sg13_hv_pmos w=4.44u l=0.40u ng=3 m=1
.ENDS
