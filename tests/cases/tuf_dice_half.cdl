* Test input written by the project (not a library cell): the DICE half of the HLCRT
* latch cells/tuf_dlhr_1.cdl (TG1, TG2 and the four DICE split inverters, devices and sizes
* as there), with the clocks and the four DICE nodes brought out as pins.  It is the part
* of the latch whose routing needs Metal3 and vertical Metal2 jumpers across the channel
* (docs/hardening.md); tests/test_route_metal3.py routes it and signs it off.
*.PININFO D:I GATE:I NCK:I N1:O N2:O N1b:O N2b:O VDD:P VSS:G
.SUBCKT tuf_dice_half D GATE NCK N1 N2 N1b N2b VDD VSS
MNT1 N1 GATE D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT1 N1 NCK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNT2 N2 GATE D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT2 N2 NCK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPD1 N1b N1 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND1 N1b N2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD2 a2 N1b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG2 N2 GATE a2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG2 N2 NCK b2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND2 b2 N2b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD3 N2b N2 VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MND3 N2b N1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPD4 a4 N2b VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPG4 N1 GATE a4 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNG4 N1 NCK b4 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MND4 b4 N1b VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
.ENDS
