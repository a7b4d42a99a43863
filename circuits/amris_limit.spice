* amris_limit shorted-pin current limiter
.subckt amris_limit vdda vssa gate vbn

* copy a quarter of one output unit
* eight 3u/7u in series, the unit's own width, so narrow-width effects do not skew the quarter
XR1 rep_1 gate vdda vdda sg13_hv_pmos w=3u l=7u
XR2 rep_2 gate rep_1 vdda sg13_hv_pmos w=3u l=7u
XR3 rep_3 gate rep_2 vdda sg13_hv_pmos w=3u l=7u
XR4 rep_4 gate rep_3 vdda sg13_hv_pmos w=3u l=7u
XR5 rep_5 gate rep_4 vdda sg13_hv_pmos w=3u l=7u
XR6 rep_6 gate rep_5 vdda sg13_hv_pmos w=3u l=7u
XR7 rep_7 gate rep_6 vdda sg13_hv_pmos w=3u l=7u
XR8 sense gate rep_7 vdda sg13_hv_pmos w=3u l=7u

* halve it in the NMOS mirror
* two diode devices against one, long for matching at 0.06 uA each
XD1 sense sense vssa vssa sg13_hv_nmos w=4u l=8u
XD2 sense sense vssa vssa sg13_hv_nmos w=4u l=8u
XM mirror sense vssa vssa sg13_hv_nmos w=4u l=8u

* mirror it onto lim
* wide for weak inversion, so the output still sources its current 0.15 V under vdda
XP1 mirror mirror vdda vdda sg13_hv_pmos w=8u l=4u
XP2 lim mirror vdda vdda sg13_hv_pmos w=8u l=4u

* set the threshold from vbn
* ten vbn-length units in series at 0.97 of the vbn unit's width, a tenth of the bias current less 3%,
* which brings the margins of the sampled threshold at slow_cold and fast_hot closer together
XS1 lim vbn sink_1 vssa sg13_hv_nmos w=3.88u l=4u
XS2 sink_1 vbn sink_2 vssa sg13_hv_nmos w=3.88u l=4u
XS3 sink_2 vbn sink_3 vssa sg13_hv_nmos w=3.88u l=4u
XS4 sink_3 vbn sink_4 vssa sg13_hv_nmos w=3.88u l=4u
XS5 sink_4 vbn sink_5 vssa sg13_hv_nmos w=3.88u l=4u
XS6 sink_5 vbn sink_6 vssa sg13_hv_nmos w=3.88u l=4u
XS7 sink_6 vbn sink_7 vssa sg13_hv_nmos w=3.88u l=4u
XS8 sink_7 vbn sink_8 vssa sg13_hv_nmos w=3.88u l=4u
XS9 sink_8 vbn sink_9 vssa sg13_hv_nmos w=3.88u l=4u
XS10 sink_9 vbn vssa vssa sg13_hv_nmos w=3.88u l=4u

* hold lim one Vgs under vdda in regulation
* The clamp carries the sink's excess, about 0.04 uA, and leaves lim 1.04 V to 1.09 V under vdda,
* where the follower still sees a Vgs of -0.1 V to 0.1 V, so lim swings under 1 V, not 2.4 V, to act.
* narrow and long, so its Vgs at 0.04 uA puts lim near the gate bank and keeps the follower off
XK vdda vdda lim vssa sg13_hv_nmos w=1u l=4u

* lift the gate bank
* wide, so it passes the OTA's pull-down of up to 2.2 uA in weak inversion at a low Vgs
XF vdda lim gate vssa sg13_hv_nmos w=40u l=1u ng=4

* compensate the limiter loop
* 0.2 pF of MIM makes lim the dominant pole
* about 1 MOhm of rhigh in series puts a zero near the gate bank's pole, so the loop does not ring
XRZ lim zero vssa rhigh w=0.5u l=370u
XC zero vssa cap_cmim w=11.5u l=11.5u
.ends amris_limit
