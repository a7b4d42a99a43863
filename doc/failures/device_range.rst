Devices beyond the kit's 10 um range
====================================

The first cut used 14 um output units, 12 um PMOS references and folding sources, a 16 um NMOS mirror and 20 um cascode fingers. The kit's hv MOS models are characterised for L and W up to 10 um, and its PCells draw nothing longer or wider, so those devices were simulated outside their model and could not have been drawn.

Every unit is now two 3 um / 7 um devices in series, which keeps its 42 um2 of gate area. The NMOS mirror is two 8 um / 8 um devices in series, the PMOS references and folding sources use L = 8 um, and wide devices are split into fingers of at most 10 um. A pytest case checks every MOS of the circuits against both limits.
