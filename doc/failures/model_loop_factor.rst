Loop-gain factor on the whole reference
=======================================

The first model multiplied the whole pin voltage, V_ref + V_os + (V_gate - V_gate0) / A_ota, by (1 - 1/T). At fast_hot the loop gain is 97.9 dB, so the factor took 12.7 ppm off I10, and the model read 0.0022% from the transistors. The transistors do not show that error. V_gate is the gate level at which the bank delivers V_ref / R_ext, measured by the mirror deck, so the loop needs no gate movement to hold V_ref. It has only the input error to correct, and it leaves 1/(1 + T) of that error on the pin.

The factor now acts on the input error alone, V_res = V_ref + (V_os + (V_gate - V_gate0) / A_ota) (1 - 1/(1 + T)). The loop term dropped to below 0.1 ppm at every corner, and the fast_hot error fell to 0.0009% (signoff sim of the model bench at fast_hot).
