* amris_ota folded-cascode OTA
.subckt amris_ota vdda vssa inp inn out fold vbn vbnc vbp vbpc

* tail
* l=4u as the vbn reference, w=6u for 1.5 uA
Xmtail tail vbn vssa vssa sg13_hv_nmos w=6u l=4u

* input pair
* W/L=20 keeps 0.75 uA in weak inversion, 80 um2 for matching
Xmin1 folda inp sinp vssa sg13_hv_nmos w=40u l=2u ng=4
Xmin2 fold inn sinn vssa sg13_hv_nmos w=40u l=2u ng=4

* source degeneration
* about 90 kOhm sets gm1_eff near 6 uS, so I_tail/gm1_eff stays above 0.25 V
Xrdeg1 sinp tail vssa rppd w=1u l=350u
Xrdeg2 sinn tail vssa rppd w=1u l=350u

* folding sources
* 2.5 times the vbp reference, wide for a low saturation voltage at fast_hot
Xmfold1 folda vbp vdda vdda sg13_hv_pmos w=16u l=8u ng=2
Xmfold2 fold vbp vdda vdda sg13_hv_pmos w=16u l=8u ng=2

* folding cascodes
* W/L=40 keeps 1.75 uA in weak inversion, for gm above 4 times gm1_eff and the lowest Vsd at the top of out
* l=4u holds the output resistance down to 0.2 V of Vsd at fast_hot
Xmpcas1 diode vbpc folda vdda sg13_hv_pmos w=160u l=4u ng=16
Xmpcas2 out vbpc fold vdda sg13_hv_pmos w=160u l=4u ng=16

* mirror cascodes
* wide for a low Vgs, which leaves about 0.38 V on the mirror devices below vbnc
* short L on purpose, so the output resistance stays moderate and flat over the range of out
Xmncas1 diode vbnc mira vssa sg13_hv_nmos w=20u l=0.5u ng=2
Xmncas2 outlow vbnc mirb vssa sg13_hv_nmos w=20u l=0.5u ng=2

* output cascode
* The second NMOS cascode, with its gate on vbp, holds outlow near vdda - 1.8 V.
* It keeps the Vds of each NMOS below 1.5 V, because avalanche current above 2 V cuts the output resistance.
Xmnout out vbp outlow vssa sg13_hv_nmos w=20u l=0.5u ng=2

* mirror
* 8u/16u as two 8u/8u in series, long for a low gm, limited by the 0.28 V to 0.37 V of vdss left under vbnc
Xmmir1a mira diode mira1 vssa sg13_hv_nmos w=8u l=8u
Xmmir1b mira1 diode vssa vssa sg13_hv_nmos w=8u l=8u
Xmmir2a mirb diode mirb1 vssa sg13_hv_nmos w=8u l=8u
Xmmir2b mirb1 diode vssa vssa sg13_hv_nmos w=8u l=8u

.ends amris_ota
