* Decoupling capacitor: the tie pair of tuf_decap_4 biasing two nmos (gate hi) and two
* pmos (gate lo) gate-oxide capacitors.
*.PININFO VDD:P VSS:G
.SUBCKT tuf_decap_8 VDD VSS
MN0 lo hi VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP0 hi lo VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MN1 VSS hi VSS VSS sg13_hv_nmos w=2.68u l=0.45u ng=2 m=1
MP1 VDD lo VDD VDD sg13_hv_pmos w=3.40u l=0.40u ng=2 m=1
.ENDS
