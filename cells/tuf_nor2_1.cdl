* 2-input NOR, drive 1.  The series pmos fill the pmos band (1.70 um); the parallel nmos keep
* the inverter's width.
*.PININFO A:I B:I Y:O VDD:P VSS:G
.SUBCKT tuf_nor2_1 A B Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 Y A p1 VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
MP1 p1 B VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
.ENDS
