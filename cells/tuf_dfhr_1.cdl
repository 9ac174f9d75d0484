* HLCRT flip-flop: D captured on the rising edge of CLK (like the kit's dfrbp, no reset),
* after Yan et al., J. Electron. Test. 37 (2021) 489-502, Sec. IV (yan2021 in the
* project's references): a master and a slave HLCRT latch (cells/tuf_dlhr_1.cdl, whose
* comments give the circuit, its differences from the paper and the sizes; every size
* here is the latch's).
*
* Clock phases: the paper's flip-flop has its master transparent while its CLK = 1 and
* so captures on the falling edge.  Here the master's gates see the paper's CLK/NCK
* swapped (transparent while CLK = 0, i.e. the paper's CLK is our NCK) and the slave's
* see them as in the latch (transparent while CLK = 1): Q takes the master's stored
* value at the rising edge.  One inverter makes NCK; no second clock buffer.
*
* Node names are the paper's.  Master: N1, N2 (written from D through TG1, TG2), N1b,
* N2b (its DICE), N3 (its C-element's third input), M (its output, TG3 from D).  Slave:
* N4, N5 (written from M through TG4, TG5), N4b, N5b (its DICE), N6, and Q, which TG6
* writes from the master's N1 (the paper's fast path N1 -> TG6 -> Q).
* The pairs the cell cannot lose together, <N6, Q> (paper) and the master's <N3, M>,
* are kept apart (*.SEPARATE).
*
*.PININFO D:I CLK:I Q:O VDD:P VSS:G
*.SENSITIVE N1:N2 N1:N1b N1:N2b N1b:N2 N1b:N2b N2:N2b N1:N3 N1b:N3 N2:N3 N2b:N3 N1:M N1b:M N2:M N2b:M N3:M
*.SENSITIVE N4:N5 N4:N4b N4:N5b N4b:N5 N4b:N5b N5:N5b N4:N6 N4b:N6 N5:N6 N5b:N6 N4:Q N4b:Q N5:Q N5b:Q N6:Q
*.SEPARATE N3:M N6:Q
.SUBCKT tuf_dfhr_1 D CLK Q VDD VSS
* clock inverter
MNC NCK CLK VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC NCK CLK VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* ---- master: transparent while CLK = 0 (n gates on NCK, p gates on CLK)
* TG1, TG2, TG3
MNT1 N1 NCK D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT1 N1 CLK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT2 N2 NCK D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT2 N2 CLK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT3 M NCK D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT3 M CLK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* DICE1; the drivers of N1, N2 clock-gated (off while transparent)
MPD1 N1b N1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND1 N1b N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD2 a2 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG2 N2 NCK a2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG2 N2 CLK b2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND2 b2 N2b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD3 N2b N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND3 N2b N1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD4 a4 N2b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG4 N1 NCK a4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG4 N1 CLK b4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND4 b4 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* clock-gated inverter N2 -> N3 (on while transparent)
MPI c1 N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPIG N3 CLK c1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNIG N3 NCK d1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNI d1 N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* weak keeper of N3 while holding: a 2-input C-element on M and N2
MPK e1 M VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPK2 e2 N2 e1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPKG N3 NCK e2 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNKG N3 CLK f1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK2 f1 N2 f2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK f2 M VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* CE1: clock-gated 3-input C-element N1b, N2b, N3 -> M (on while holding)
MPC1 g1 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC2 g2 N2b g1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC3 g3 N3 g2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPCG M NCK g3 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNCG M CLK h3 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC3 h3 N3 h2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC2 h2 N2b h1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC1 h1 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* ---- slave: transparent while CLK = 1 (n gates on CLK, p gates on NCK)
* TG4, TG5 from M; TG6 from the master's N1 (fast path)
MNT4 N4 CLK M VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT4 N4 NCK M VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT5 N5 CLK M VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT5 N5 NCK M VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT6 Q CLK N1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT6 Q NCK N1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* DICE2
MPE1 N4b N4 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNE1 N4b N5 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPE2 a6 N4b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPH2 N5 CLK a6 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNH2 N5 NCK b6 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNE2 b6 N5b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPE3 N5b N5 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNE3 N5b N4 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPE4 a8 N5b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPH4 N4 CLK a8 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNH4 N4 NCK b8 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNE4 b8 N4b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* clock-gated inverter N5 -> N6 (on while transparent)
MPJ c2 N5 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPJG N6 NCK c2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNJG N6 CLK d2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNJ d2 N5 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* weak keeper of N6 while holding: a 2-input C-element on Q and N5
MPL e3 Q VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPL2 e4 N5 e3 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPLG N6 CLK e4 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNLG N6 NCK f3 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNL2 f3 N5 f4 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNL f4 Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* CE2: clock-gated 3-input C-element N4b, N5b, N6 -> Q (on while holding)
MPF1 g4 N4b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPF2 g5 N5b g4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPF3 g6 N6 g5 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPFG Q CLK g6 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNFG Q NCK h6 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNF3 h6 N6 h5 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNF2 h5 N5b h4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNF1 h4 N4b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
.ENDS
