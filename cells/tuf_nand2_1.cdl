* 2-input NAND, drive 1.  The series nmos are 1.6x the inverter's, as wide as the band allows
* at equal width; the parallel pmos keep the inverter's width.
*.PININFO A:I B:I Y:O VDD:P VSS:G
.SUBCKT tuf_nand2_1 A B Y VDD VSS
MN0 Y A n1 VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MN1 n1 B VSS VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
