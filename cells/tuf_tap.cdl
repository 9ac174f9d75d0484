* Tap cell: a ptap ring to VSS and an ntap ring to VDD; no devices (plain taps are
* connections in the kit's LVS, not devices).
*.PININFO VDD:P VSS:G
.SUBCKT tuf_tap VDD VSS
.ENDS
