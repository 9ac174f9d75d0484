* Inverter, drive 1.  Both diffusion bands filled (nmos 1.345 um, pmos 1.705 um): the best extracted FO4 in 3 sites (reports/characterization.md).
*.PININFO A:I Y:O VDD:P VSS:G
.SUBCKT tuf_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.345u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.705u l=0.40u ng=1 m=1
.ENDS
