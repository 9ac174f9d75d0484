* AND-OR-invert, Y = !((A1 & A2) | B1), drive 1 (the kit's a21oi pin names).  Pull-down:
* the A1-A2 stack at the nand2's series width (1.18 um), B1 alone at the nor2's (0.74 um);
* pull-up: two pmos in series on every path, so all three fill the pmos band (1.70 um).
*.PININFO A1:I A2:I B1:I Y:O VDD:P VSS:G
.SUBCKT tuf_a21oi_1 A1 A2 B1 Y VDD VSS
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MN2 Y B1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 p1 A1 VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MP1 p1 A2 VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MP2 Y B1 p1 VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
.ENDS
