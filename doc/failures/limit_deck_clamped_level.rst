Limit deck found no crossing on the clamped limiter
===================================================

The model's limit deck (``model/limit.spice``) first read the threshold as the I10 at which node ``lim`` crosses mid-supply. It was written while the limiter's output node still swung from near vssa to near vdda. The limiter now holds ``lim`` one Vgs under vdda with its clamp, so in regulation ``lim`` already sits above mid-supply, and the deck found no crossing. The model bench then failed at every corner (``model/yield_estimate.py --jobs 5``, first run after the clamp was merged), as its guard on a missing threshold requires.

The deck now takes the level halfway between ``lim`` at the first step of its sweep, which is the clamped level, and vdda, and reads I10 where ``lim`` crosses it. At typical that gives 15.173 uA, 1.517 times the regulated I10, against 1.537 on the shorted bench (``signoff sim signoff/amris.toml model --corner typical --samples 0``).
