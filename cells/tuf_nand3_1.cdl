* 3-input NAND, drive 1.  The three series nmos take the nand2's series width (1.18 um), so
* the pull-down is 1.5x slower than the nand2's and the cell stays 1 band high; the parallel
* pmos keep the inverter-class width (1.48 um).
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
.SUBCKT tuf_nand3_1 A B C Y VDD VSS
MN0 Y A n1 VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MN1 n1 B n2 VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MN2 n2 C VSS VSS sg13_hv_nmos w=1.18u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MP2 Y C VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
