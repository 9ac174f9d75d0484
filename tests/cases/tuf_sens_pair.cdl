* Test case for the placer's sensitive-pair constraint: two inverters whose outputs
* must not upset together, so their drains stay the own spacing rule apart.
*.PININFO A1:I A2:I Y1:O Y2:O VDD:P VSS:G
*.SEPARATE Y1:Y2
.SUBCKT tuf_sens_pair A1 A2 Y1 Y2 VDD VSS
MN1 Y1 A1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP1 Y1 A1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MN2 Y2 A2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2 Y2 A2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
