* Buffer, drive 4: an x1 input stage (fan-out 4 inside) driving an x4 output stage.
*.PININFO A:I X:O VDD:P VSS:G
.SUBCKT tuf_buf_4 A X VDD VSS
MN0 net1 A VSS VSS sg13_hv_nmos w=1.345u l=0.45u ng=1 m=1
MP0 net1 A VDD VDD sg13_hv_pmos w=1.705u l=0.40u ng=1 m=1
MN1 X net1 VSS VSS sg13_hv_nmos w=5.38u l=0.45u ng=4 m=1
MP1 X net1 VDD VDD sg13_hv_pmos w=6.82u l=0.40u ng=4 m=1
.ENDS
