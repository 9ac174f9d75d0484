* Antenna diode: a dantenna n+/p-substrate diode of the kit's minimum size, cathode on A.
*.PININFO A:I VDD:P VSS:G
.SUBCKT tuf_antenna A VDD VSS
D0 VSS A dantenna w=0.48u l=0.48u
.ENDS
