* amris_shift code bit level shifter
.subckt amris_shift vdda vssa vddd in sel selb

* complement of the bit on vddd
XNI inb in vssa vssa sg13_hv_nmos w=1u l=0.5u
XPI inb in vddd vddd sg13_hv_pmos w=2u l=0.5u

* pull-downs driven from vddd
* wide, so a flip still succeeds at ss, -40 C, vddd 1.08 V and vdda 3.6 V with the cross-coupled PMOS made 30 times wider
XN1 xb in vssa vssa sg13_hv_nmos w=10u l=0.5u ng=2
XN2 x inb vssa vssa sg13_hv_nmos w=10u l=0.5u ng=2

* cross-coupled loads
* narrow and long, so their drive stays far under the pull-downs'
XP1 xb x vdda vdda sg13_hv_pmos w=0.5u l=5u
XP2 x xb vdda vdda sg13_hv_pmos w=0.5u l=5u

* low-side keepers
* Without vddd both pull-downs are off and the low latch node floats near 2 V, so both buffers conduct
* tens of uA. The keepers close the latch on vdda alone and are long, so a flip barely has to fight them.
XNC1 xb x vssa vssa sg13_hv_nmos w=0.5u l=5u
XNC2 x xb vssa vssa sg13_hv_nmos w=0.5u l=5u

* buffers to the tap tree
XNB1 selb x vssa vssa sg13_hv_nmos w=2u l=0.5u
XPB1 selb x vdda vdda sg13_hv_pmos w=4u l=0.5u
XNB2 sel xb vssa vssa sg13_hv_nmos w=2u l=0.5u
XPB2 sel xb vdda vdda sg13_hv_pmos w=4u l=0.5u
.ends amris_shift
