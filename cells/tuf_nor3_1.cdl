* 3-input NOR, drive 1.  The three series pmos fill the pmos band (1.70 um), as in the
* nor2; the parallel nmos keep the nor2's width (0.74 um).
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
.SUBCKT tuf_nor3_1 A B C Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN2 Y C VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 Y A p1 VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MP1 p1 B p2 VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MP2 p2 C VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
.ENDS
