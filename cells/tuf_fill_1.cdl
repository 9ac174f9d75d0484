* Filler, 1 site(s): rails, NWell, pSD and ThickGateOx only, to keep the row continuous.
*.PININFO VDD:P VSS:G
.SUBCKT tuf_fill_1 VDD VSS
.ENDS
