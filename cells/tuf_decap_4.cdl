* Decoupling capacitor: a pmos gate-oxide capacitor biased through a cross-coupled tie
* pair (so no gate meets a rail); the tie's own devices add their gate capacitance.
*.PININFO VDD:P VSS:G
.SUBCKT tuf_decap_4 VDD VSS
MN0 lo hi VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 hi lo VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MP1 VDD lo VDD VDD sg13_hv_pmos w=1.70u l=0.40u ng=1 m=1
.ENDS
