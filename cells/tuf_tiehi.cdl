* Tie-high: a cross-coupled pair, so no gate meets a rail.  HI drives the nmos gate, which
* holds lo low, which keeps the pmos on and HI high.
*.PININFO HI:O VDD:P VSS:G
.SUBCKT tuf_tiehi HI VDD VSS
MN0 lo HI VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 HI lo VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
