* amris_limit shorted-pin current limiter
.subckt amris_limit vdda vssa gate vbn vref

* copy a quarter of one output unit onto lim
* eight 3u/7u in series, the unit's own width, so narrow-width effects do not skew the quarter
XR1 rep_1 gate vdda vdda sg13_hv_pmos w=3u l=7u
XR2 rep_2 gate rep_1 vdda sg13_hv_pmos w=3u l=7u
XR3 rep_3 gate rep_2 vdda sg13_hv_pmos w=3u l=7u
XR4 rep_4 gate rep_3 vdda sg13_hv_pmos w=3u l=7u
XR5 rep_5 gate rep_4 vdda sg13_hv_pmos w=3u l=7u
XR6 rep_6 gate rep_5 vdda sg13_hv_pmos w=3u l=7u
XR7 rep_7 gate rep_6 vdda sg13_hv_pmos w=3u l=7u
XR8 lim gate rep_7 vdda sg13_hv_pmos w=3u l=7u

* sink vref over rppd from lim
* fourteen 0.5u/1000u segments, about 7.2 MOhm, which centres the threshold between regulation and 2.5x
XRR1 top drop_1 vssa rppd w=0.5u l=1000u
XRR2 drop_1 drop_2 vssa rppd w=0.5u l=1000u
XRR3 drop_2 drop_3 vssa rppd w=0.5u l=1000u
XRR4 drop_3 drop_4 vssa rppd w=0.5u l=1000u
XRR5 drop_4 drop_5 vssa rppd w=0.5u l=1000u
XRR6 drop_5 drop_6 vssa rppd w=0.5u l=1000u
XRR7 drop_6 drop_7 vssa rppd w=0.5u l=1000u
XRR8 drop_7 drop_8 vssa rppd w=0.5u l=1000u
XRR9 drop_8 drop_9 vssa rppd w=0.5u l=1000u
XRR10 drop_9 drop_10 vssa rppd w=0.5u l=1000u
XRR11 drop_10 drop_11 vssa rppd w=0.5u l=1000u
XRR12 drop_11 drop_12 vssa rppd w=0.5u l=1000u
XRR13 drop_12 drop_13 vssa rppd w=0.5u l=1000u
XRR14 drop_13 vssa vssa rppd w=0.5u l=1000u
* the loop sets its current whatever lim does; long, so lim's swing barely disturbs the loop
XA lim drive top vssa sg13_hv_nmos w=4u l=8u

* hold top at vref
* large and long, for an offset of about 2 mV against 1.2 V
XN1 turn vref tail vssa sg13_hv_nmos w=8u l=4u
XN2 drive top tail vssa sg13_hv_nmos w=8u l=4u
XP1 turn turn vdda vdda sg13_hv_pmos w=8u l=4u
XP2 drive turn vdda vdda sg13_hv_pmos w=8u l=4u
* the string's capacitance to the substrate puts a pole near 500 kHz at top, so drive dominates
* tied to vdda, so drive starts high at power-up and reaches its level within 10 us of the ramp
XCD drive vdda cap_cmim w=26u l=26u

* tail from vbn
* ten vbn units in series, a tenth of the bias current
XS1 tail vbn sink_1 vssa sg13_hv_nmos w=4u l=4u
XS2 sink_1 vbn sink_2 vssa sg13_hv_nmos w=4u l=4u
XS3 sink_2 vbn sink_3 vssa sg13_hv_nmos w=4u l=4u
XS4 sink_3 vbn sink_4 vssa sg13_hv_nmos w=4u l=4u
XS5 sink_4 vbn sink_5 vssa sg13_hv_nmos w=4u l=4u
XS6 sink_5 vbn sink_6 vssa sg13_hv_nmos w=4u l=4u
XS7 sink_6 vbn sink_7 vssa sg13_hv_nmos w=4u l=4u
XS8 sink_7 vbn sink_8 vssa sg13_hv_nmos w=4u l=4u
XS9 sink_8 vbn sink_9 vssa sg13_hv_nmos w=4u l=4u
XS10 sink_9 vbn vssa vssa sg13_hv_nmos w=4u l=4u

* hold lim one Vgs under vdda in regulation
* narrow and long, so its Vgs at the sink's excess puts lim under the gate bank and keeps the follower off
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
