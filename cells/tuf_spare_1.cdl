* Spare-gate cell: an inverter, a 2-input NAND, a 2-input NOR and an HLCRT latch, kept
* idle in a block for a metal-only ECO.  Every input is tied low by a tie structure of
* its own kind (tuf_tielo's cross-coupled pair, net TL), never a gate straight to a rail;
* with TL low the latch holds (GATE low) whatever it powered up with, and the gates'
* outputs sit at INV_Y = 1, NAND_Y = 1, NOR_Y = 1.
*
* ECO access: the outputs INV_Y, NAND_Y, NOR_Y, LAT_Q and the tie net TL are pins.  Each
* input (INV A, NAND A/B, NOR A/B, latch D and GATE) is a gate of the TL net; an ECO cuts
* the input's branch of TL and brings the new signal to that gate (docs/datasheets/
* tuf_spare_1.md names the devices).  Device sizes are the library cells' (tuf_inv_1,
* tuf_nand2_1, tuf_nor2_1, tuf_tielo) and the latch's (cells/tuf_dlhr_1.cdl).
* The latch is tuf_dlhr_1 as it is (issue 15: the latch of issue 14, every node driven in
* hold, pins buffered), its D and GATE tied to TL, its Q the pin LAT_Q; it keeps its sensitive
* pairs and the pair kept apart, <N3, QB>.
*
*.PININFO INV_Y:O NAND_Y:O NOR_Y:O LAT_Q:O TL:O VDD:P VSS:G
*.SENSITIVE N1:N2 N1:N1b N1:N2b N1b:N2 N1b:N2b N2:N2b N1:N3 N1b:N3 N2:N3 N2b:N3
*.SENSITIVE N1:QB N1b:QB N2:QB N2b:QB N1:LAT_Q N1b:LAT_Q N2:LAT_Q N2b:LAT_Q N3:LAT_Q QB:LAT_Q N3:QB N3X:QB N3:N3X
*.SEPARATE N3:QB
.SUBCKT tuf_spare_1 INV_Y NAND_Y NOR_Y LAT_Q TL VDD VSS
* tie-low structure (tuf_tielo): TL is the nmos drain, its gate held high by the pmos
MNZ TL tz VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPZ tz TL VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* inverter (tuf_inv_1)
MNV INV_Y TL VSS VSS sg13_hv_nmos w=1.345u l=0.45u ng=1 m=1
MPV INV_Y TL VDD VDD sg13_hv_pmos w=1.705u l=0.40u ng=1 m=1
* 2-input NAND (tuf_nand2_1)
MNA0 NAND_Y TL na1 VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MNA1 na1 TL VSS VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MPA0 NAND_Y TL VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPA1 NAND_Y TL VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* 2-input NOR (tuf_nor2_1)
MNO0 NOR_Y TL VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNO1 NOR_Y TL VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPO0 NOR_Y TL po1 VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MPO1 po1 TL VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
* ---- hardened latch (tuf_dlhr_1) with D = GATE = TL, Q = LAT_Q
* input stage
MNI0 DB TL VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPI0 DB TL VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
* local clock buffer
MNC NCK TL VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC NCK TL VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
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
MPQ1 j1 LAT_Q VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPQ2 QB N3 j1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNQ2 QB N3 k1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNQ1 k1 LAT_Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* output inverter
MNO LAT_Q QB VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2 m=1
MPO LAT_Q QB VDD VDD sg13_hv_pmos w=2.96u l=0.40u ng=2 m=1
.ENDS
