* Inverter, drive 4: four fingers of the x1 devices.
*.PININFO A:I Y:O VDD:P VSS:G
.SUBCKT tuf_inv_4 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=4 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=6.82u l=0.40u ng=4 m=1
.ENDS
