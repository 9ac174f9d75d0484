* OR-AND-invert, Y = !((A1 | A2) & B1), drive 1 (the kit's o21ai pin names).  Pull-down:
* two nmos in series on every path, all at the nand2's series width (1.18 um); pull-up:
* the A1-A2 stack fills the pmos band (1.70 um), B1 alone at the nand2's pmos width (1.48 um).
*.PININFO A1:I A2:I B1:I Y:O VDD:P VSS:G
.SUBCKT tuf_o21ai_1 A1 A2 B1 Y VDD VSS
MN0 n1 A1 VSS VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MN2 Y B1 n1 VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MP0 p1 A1 VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MP1 Y A2 p1 VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MP2 Y B1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
