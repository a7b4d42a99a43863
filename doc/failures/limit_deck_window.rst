Limit deck's fine window missed the crossing
============================================

With the limiter whose sink is vref over the string, the model bench failed at typical with "meas dc gate find v(bank) when excess=0 failed". The limit deck's coarse sweep of the gate bank in 4 mV steps found ``lim`` at 2.344 V at 2.168 V, 2.415 V at 2.164 V with the string's top at 1.273 V in place of 1.2007 V, and 2.998 V at 2.160 V. Operating points solved one at a time at those gate-bank voltages put ``lim`` at 2.344 V at 2.168 V and 2.949 V at 2.166 V, with the top at 1.2007 V at each, so the sweep's middle point lay off the curve. The crossing interpolated through it fell at 2.1619 V, 5 mV under the true jump, and the fine sweep of 5 mV either side never crossed.

The fine sweep now spans 10 mV either side of the coarse crossing, two and a half coarse steps. The model bench then gave thresholds at all three corners (``signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 0 -j 3``).
