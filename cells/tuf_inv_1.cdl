* Inverter, drive 1.  pmos twice the nmos width: hv pmos carries about half the current per um.
*.PININFO A:I Y:O VDD:P VSS:G
.SUBCKT tuf_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
