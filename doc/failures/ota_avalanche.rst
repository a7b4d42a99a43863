OTA output cascode avalanche
============================

With a single NMOS cascode on the output side of the OTA's mirror, that cascode saw 2 V to 2.7 V of Vds at fast_hot. Impact ionisation in the hv NMOS then cut its output resistance, the OTA gain fell to 64 dB and collapsed towards the top of the output range. A second NMOS cascode with its gate on vbp now holds the node below it about 1.8 V under vdda, so every NMOS keeps less than 1.5 V of Vds.
