* Unhardened reference latch for the upset sweeps (tufrad/seu.py), transparent while
* GATE is high: written by the project from the same thick-oxide devices and x1 sizes as
* the tuf_ cells (not a library cell).  The kit's sg13g2_dlhq_1 topology: D through a
* transmission gate to M, inverter M -> MB, a clock-gated feedback inverter MB -> M
* (on while holding), output inverter MB -> Q.  Storage nodes: M, MB (and Q).
*.PININFO D:I GATE:I Q:O VDD:P VSS:G
.SUBCKT ref_dlh_hv D GATE Q VDD VSS
* clock inverter
MNC NCK GATE VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPC NCK GATE VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* input transmission gate
MNT M GATE D VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPT M NCK D VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* forward inverter M -> MB
MNF MB M VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPF MB M VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
* clock-gated feedback inverter MB -> M (on while holding)
MPB a1 MB VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MPBG M GATE a1 VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
MNBG M NCK b1 VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MNB b1 MB VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
* output inverter MB -> Q
MNO Q MB VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MPO Q MB VDD VDD sg13_hv_pmos w=1.48u l=0.40u ng=1 m=1
.ENDS
