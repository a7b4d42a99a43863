* Amris bench-side circuits

* supply source resistance
.subckt env_supply source vdda
R1 source vdda 1
.ends env_supply

* bandgap-like reference output
.subckt env_reference source vref vssa
R1 source vref 20k
C1 vref vssa 2p
.ends env_reference

* board resistor and pin
* tc1 moves each corner further toward its own extreme of current
.subckt env_board rext vssa
R1 rext vssa r={rext} tc1=-10e-6
C1 rext vssa {cpin}
.ends env_board

* column mirror input for I10, two stacked diodes
.subckt env_column10 in vssa
XM1 in in mid vssa sg13_hv_nmos w=20u l=1u
XM2 mid mid vssa vssa sg13_hv_nmos w=20u l=1u
C1 in vssa 5p
.ends env_column10

* column mirror input for I1
.subckt env_column1 in vssa
XM1 in in mid vssa sg13_hv_nmos w=2u l=1u
XM2 mid mid vssa vssa sg13_hv_nmos w=2u l=1u
C1 in vssa 5p
.ends env_column1

* code pin driven by a tester channel
.subckt env_driver source pin vssa
R1 source pin 1k
C1 pin vssa 1p
.ends env_driver
