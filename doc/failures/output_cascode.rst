Output cascode Vsd
==================

With 2 um / 2 um cascode fingers and bulk on vdda, body effect raised the cascode's Vsg to 1.06 V, so a vbpo of vdda - 1.4 V left the output units only 0.34 V of Vsd against 0.37 V of overdrive. The cascode fingers were shortened to 2 um / 1 um, which left 0.42 V on the units at typical with the same vbpo.
