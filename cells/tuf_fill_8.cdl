* Filler, 8 site(s): rails, NWell, pSD and ThickGateOx only, to keep the row continuous.
*.PININFO VDD:P VSS:G
.SUBCKT tuf_fill_8 VDD VSS
.ENDS
