* amris_bias self-biased cascode bias with start-up
.subckt amris_bias vdda vssa vbn vbnc vbp vbpc vbpo

* core PMOS mirror
* 4u/8u, the same length as the vbp reference
xmp1 pa pg vdda vdda sg13_hv_pmos w=4u l=8u
xmp2 pb pg vdda vdda sg13_hv_pmos w=4u l=8u
* widest short device, so the mirror keeps about 0.4 V of Vsd under vbpc
xmpc1 ng vbpc pa vdda sg13_hv_pmos w=10u l=0.5u
xmpc2 pg vbpc pb vdda sg13_hv_pmos w=10u l=0.5u

* core NMOS cascodes
* Vgs about 0.7 V under vbnc leaves 0.25 V to 0.35 V on the pair
xmnc1 ng vbnc na vssa sg13_hv_nmos w=4u l=1u
xmnc2 pg vbnc nb vssa sg13_hv_nmos w=4u l=1u

* core NMOS pair
* 4u/4u vbn unit, and four repeated units for the 1:4 ratio
xmn1 na ng vssa vssa sg13_hv_nmos w=4u l=4u
xmn2a nb ng src vssa sg13_hv_nmos w=4u l=4u
xmn2b nb ng src vssa sg13_hv_nmos w=4u l=4u
xmn2c nb ng src vssa sg13_hv_nmos w=4u l=4u
xmn2d nb ng src vssa sg13_hv_nmos w=4u l=4u

* source resistor
* three 100-square segments, about 78 kOhm, set 1 uA at typical
xr1 src r1 vssa rppd w=1u l=100u
xr2 r1 r2 vssa rppd w=1u l=100u
xr3 r2 vssa vssa rppd w=1u l=100u

* vbnc reference
xmp3 vbnc pg vdda vdda sg13_hv_pmos w=4u l=8u
* narrow diode, a unit Vgs plus about 0.3 V
xmnd3 vbnc vbnc vssa vssa sg13_hv_nmos w=1.4u l=10u

* vbpc reference
xmn4 vbpc ng vssa vssa sg13_hv_nmos w=4u l=4u
* replica of the OTA folding cascode at its current density, bulk on vdda as there
xmpd4 vbpc vbpc rep vdda sg13_hv_pmos w=90u l=4u ng=9
* the core's own resistor type carries the core current, so the drop is PTAT like the
* folding sources' saturation voltage and sets their Vsd
xr4 vdda rep1 vssa rppd w=1u l=380u
xr5 rep1 rep2 vssa rppd w=1u l=380u
xr6 rep2 rep vssa rppd w=1u l=380u

* vbpo reference
xmn5 vbpo ng vssa vssa sg13_hv_nmos w=4u l=4u
* narrow diode for a 1.40 V drop
xmpd5 vbpo vbpo vdda vdda sg13_hv_pmos w=1.4u l=10u

* vbn reference
xmp6 p6 pg vdda vdda sg13_hv_pmos w=4u l=8u
xmpc6 vbn vbpc p6 vdda sg13_hv_pmos w=10u l=0.5u
xmnd6 vbn vbn vssa vssa sg13_hv_nmos w=4u l=4u

* vbp reference
xmn7 n7 ng vssa vssa sg13_hv_nmos w=4u l=4u
xmnc7 vbp vbnc n7 vssa sg13_hv_nmos w=4u l=1u
* wide for a low saturation voltage of the folding sources, which copy it 2.5 times
xmpd7 vbp vbp vdda vdda sg13_hv_pmos w=6.4u l=8u

* start-up pull-down
* three diodes under the always-on device hold the running draw below 0.05 uA at 3.6 V fast hot
xmsu1 su vdda su3 vssa sg13_hv_nmos w=0.3u l=10u
xmsu2 su3 su3 su2 vssa sg13_hv_nmos w=0.3u l=10u
xmsu3 su2 su2 su1 vssa sg13_hv_nmos w=0.3u l=10u
xmsu4 su1 su1 vssa vssa sg13_hv_nmos w=0.3u l=10u

* start-up sense
* half a unit, far stronger than the pull-down once the core runs
* the cascode on vbpc lets su rise only when current flows, because pg can sit low while vbpc is still off
xmsus sus pg vdda vdda sg13_hv_pmos w=2u l=8u
xmsusc su vbpc sus vdda sg13_hv_pmos w=2u l=1u

* start-up kick into ng and vbnc
* sources on vdda, so the kick still turns on when leakage leaves su near 1.2 V at -40 C
xmsuk1 ng su vdda vdda sg13_hv_pmos w=1u l=2u
xmsuk2 vbnc su vdda vdda sg13_hv_pmos w=1u l=2u

* start-up hold
* Without it su has capacitance to vdda alone and rides up with a returning supply, above the
* reach of the pull-down chain, whose inner nodes keep their charge through a power-down.
* About 75 fF, over ten times the least that restarts after a power cycle at -40 C.
xcsu su vssa cap_cmim w=7u l=7u

* wire loads
xcp1 vbn vssa cparasitic c=20f
xcp2 vbnc vssa cparasitic c=20f
xcp3 vbp vssa cparasitic c=20f
xcp4 vbpc vssa cparasitic c=20f
xcp5 vbpo vssa cparasitic c=20f
xcp6 ng vssa cparasitic c=10f
xcp7 pg vssa cparasitic c=10f

.ends amris_bias
