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
* The latch keeps its sensitive pairs and its intolerable pair <N3, LAT_Q>.
*
*.PININFO INV_Y:O NAND_Y:O NOR_Y:O LAT_Q:O TL:O VDD:P VSS:G
*.SENSITIVE N1:N2 N1:N1b N1:N2b N1b:N2 N1b:N2b N2:N2b N1:N3 N1b:N3 N2:N3 N2b:N3 N1:LAT_Q N1b:LAT_Q N2:LAT_Q N2b:LAT_Q N3:LAT_Q
*.SEPARATE N3:LAT_Q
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
* ---- HLCRT latch (tuf_dlhr_1) with D = GATE = TL, Q = LAT_Q
* clock inverter
MNC NCK TL VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC NCK TL VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* TG1, TG2, TG3
MNT1 N1 TL TL VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT1 N1 NCK TL VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT2 N2 TL TL VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT2 N2 NCK TL VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT3 LAT_Q TL TL VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT3 LAT_Q NCK TL VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* DICE, split inverters: N1b(p:N1,n:N2) N2(p:N1b,n:N2b) N2b(p:N2,n:N1) N1(p:N2b,n:N1b);
* those driving N1, N2 clock-gated (off while transparent), those driving N1b, N2b not
MPD1 N1b N1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND1 N1b N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD2 a2 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG2 N2 TL a2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG2 N2 NCK b2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND2 b2 N2b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD3 N2b N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND3 N2b N1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD4 a4 N2b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG4 N1 TL a4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG4 N1 NCK b4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND4 b4 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* clock-gated inverter N2 -> N3 (on while transparent)
MPI c1 N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPIG N3 NCK c1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNIG N3 TL d1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNI d1 N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* weak clock-gated keeper for N3 (on while holding): a 2-input C-element on Q and N2, so
* it pulls N3 only while Q and N2 agree; a strike on Q alone no longer drags N3 along
* (with a plain Q -> N3 inverter, ~40 fC on Q lost a stored 0: tests/test_seu.py)
MPK e1 LAT_Q VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPK2 e2 N2 e1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPKG N3 TL e2 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MNKG N3 NCK f1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK2 f1 N2 f2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK f2 LAT_Q VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* clock-gated 3-input C-element N1b, N2b, N3 -> Q (on while holding)
MPC1 g1 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC2 g2 N2b g1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPC3 g3 N3 g2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPCG LAT_Q TL g3 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNCG LAT_Q NCK h3 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC3 h3 N3 h2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC2 h2 N2b h1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNC1 h1 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
.ENDS
