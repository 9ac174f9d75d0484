* 3-input C-element with held state.  The C stage (three pmos in series, three nmos in
* series) drives x low when A=B=C=1 and high when A=B=C=0; with mixed inputs it lets go,
* and a weak keeper (Y -> x) holds x, so the state is static, not a
* charge on a floating node.  The output inverter buffers x: Y follows the inputs when
* they agree and holds otherwise.  Each keeper half is three minimum devices in series, so
* the three-high C stack overpowers it at every corner (a single minimum keeper held Y at 1
* for good: found by the function bench, tests/test_latch_function.py); a long-L keeper
* would do the same in fewer devices but the row model keeps one gate length per cell.
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
.SUBCKT tuf_c3_1 A B C Y VDD VSS
MP0 p1 A VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MP1 p2 B p1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MP2 x C p2 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MN0 x C n2 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN1 n2 B n1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MN2 n1 A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNK1 x Y k1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK2 k1 Y k2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MNK3 k2 Y VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MPK1 x Y j1 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPK2 j1 Y j2 VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MPK3 j2 Y VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MN3 Y x VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP3 Y x VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
