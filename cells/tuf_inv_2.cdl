* Inverter, drive 2: two fingers of the x1 devices.
*.PININFO A:I Y:O VDD:P VSS:G
.SUBCKT tuf_inv_2 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=2.69u l=0.45u ng=2 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=3.41u l=0.40u ng=2 m=1
.ENDS
