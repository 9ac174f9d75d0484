* Tie-low: the same cross-coupled pair as tuf_tiehi, with the nmos drain as the output.
*.PININFO LO:O VDD:P VSS:G
.SUBCKT tuf_tielo LO VDD VSS
MN0 LO hi VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 hi LO VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
