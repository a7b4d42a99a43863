Amris design note
=================

Why 3.3 V devices
-----------------

Amris runs from a 2.7 V to 3.6 V analog supply, which is above the rating of the kit's 1.2 V core devices, so every transistor is an sg13_hv device. These devices also give the headroom that the stacks need under the 1.2 V reference.

The resistor node sits at the reference, 1.2 V above ground, so the reference branch has only vdda - 1.2 V for a PMOS unit and its cascode. At the lowest supply this is 1.5 V. A unit with 0.37 V of overdrive needs about 0.45 V of drain-source voltage and its cascode about 0.2 V, so 0.85 V of the 1.5 V is left as margin. The outputs are quoted up to vdda - 0.75 V for the same reason. A thin-oxide device would have a lower threshold and would save little headroom, because the overdrive of the units is set by matching and not by the threshold.

The OTA's NMOS pair takes its inputs at 1.2 V. The pair's gate-source voltage and its rppd degeneration leave about 0.24 V for the tail source at slow_cold, where the thresholds are highest. At fast_hot the thresholds drop by about 0.2 V, which moves the tail up and the gate bank towards vdda, and the OTA's output range must then reach vdda - 0.5 V. The 3.3 V devices tolerate the full supply across any single device, so no node needs protecting during power-up or with the resistor pin shorted.

Why a MIM compensation capacitor
--------------------------------

The compensation capacitor sits between the output-side folding node (about vdda - 0.4 V) and the resistor node (1.2 V). The voltage across it therefore changes with the supply from about 1.1 V to 2.0 V, and it is near zero during power-up. A MOS capacitor built from a gate changes its value by a large factor between accumulation, depletion and inversion, and its value follows that bias. The loop's crossover is about gm1 / (2 pi Cc), and the gain margin depends on the pole pair that Cc forms with the folding node, so a capacitor that moves with the supply would move both margins with it.

The kit's cap_cmim is a metal-insulator-metal capacitor of 1.5 fF/um2 with no voltage dependence and a temperature coefficient of a few ppm/K. Its spread over the corners is plus or minus 10%, which the loop bench covers at slow_cold and fast_hot. The top plate is connected to the folding node and the bottom plate, whose parasitic capacitance to the substrate is larger, to the resistor node, where the 5 pF of the pin already dominates.

Layout of the core
------------------

The drawn core is one cell, ``amris_core``, written by ``layout/amris_core.py`` from the kit's PCells. The unit array (``layout/unit_array.py``) lies along the bottom, the OTA with Cc (``layout/ota.py``) along the top, and a channel of Metal4 tracks between them carries every net from one block to the other and each port out to the left edge, where it is labelled. The core measures 151.6 um by 144.9 um (21967 um2, from ``make layout``), and its picture is ``doc/amris_core_layout.png`` (``layout/plot.py``).

The 42 units and a dummy at each row end stand in two rows of 23 in one NWell, inside an ntap ring on vdda. Each unit is two 3 um / 7 um devices that share their middle diffusion. The pattern string at the top of ``layout/unit_array.py`` places I1's two units at the centre of the rows and alternates reference (R) and I10 (T) units so that every column holds one of each. The reference, I10 and I1 groups then share one centroid, and ``make layout`` prints each group's distance from the array's centre (0.000 um for all three). The three cascodes stand beside the units in the same orientation, with the same 2 um fingers.

In the OTA, the pair is ten 10 um / 2 um fingers in the order D A B B A A B B A D, with the dummies on vssa, and the tail stands beside it. The NMOS mirror stack and the pair each sit in a ptap ring on vssa. Each 350 um degeneration resistor is ten 35 um rppd segments in series, and the two chains stand side by side. The folding cascodes form two aligned rows of 16 fingers under one NWell with the folding sources above them. Cc is one 57.7 um square cap_cmim whose top plate reaches ``fold`` through TopVia1.

``layout/rules.py`` measures the latch-up rule LU.b and the wide-metal spacing on the GDS, and ``make test`` runs it on the core. The farthest point of any N+ area from a substrate tie is 8.8 um, against 20 um.

Shorted-pin limiter
-------------------

With the rext pin shorted to vssa the feedback input sits at ground, so the OTA pulls the gate bank to its floor, and without a limiter the outputs rise to 5 to 9 times their values (``make pins``). The block ``amris_limit`` bounds them with a second loop on the gate bank, which stays off while the macro regulates.

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - vdda, vssa
     - Supply and ground
   * - gate
     - Gate bank of the unit array, a port of ``amris_core``
   * - vbn
     - NMOS bias line of ``amris_bias``

A replica of a quarter of one output unit (eight 3 um / 7 um devices in series, the unit's own width at four times its length) drains into two NMOS diodes. A third NMOS device takes half of that current into a PMOS mirror, which sources it onto node ``lim``. Against it, ten vbn units in series sink a tenth of the bias current. In regulation the sink is the stronger, so ``lim`` sits 50 mV to 80 mV above vssa. The NMOS follower (drain on vdda, gate on ``lim``, source on the gate bank) then sees a Vgs of -1.5 V at slow_cold to -2.6 V at fast_hot and adds no current to the gate bank. Once the outputs pass the threshold, the mirror wins, ``lim`` swings to within 0.16 V to 0.27 V of vdda, and the follower sources the OTA's pull-down current into the gate bank until the outputs hold. These levels are read from the shorted bench's waveforms (``shorted_late.txt``) at the three corners. A 0.5 pF cap_cmim on ``lim`` makes it the dominant pole of the limiter loop.

The replica does not drive ``lim`` directly. The follower's source sits about 2 V above the substrate, so its Vgs is about 1 V, and ``lim`` must rise to within 0.2 V of vdda, where a replica drain would leave the unit's saturation. The NMOS diode holds the replica's drain at 0.4 V to 0.7 V in both states, and the PMOS output stays in saturation up to 0.15 V under vdda because it runs in weak inversion. The failure notes "Limiter replica in triode", "Limiter narrow replica" and "Limiter ringing" give the measurements behind these choices.

The limiter is placed beside the bias block, outside the drawn core. The core's layout, extraction and centroids stay as they were signed off, and the core gains only the port ``gate``, whose Metal4 track now runs to the left edge with a label (``signoff extract signoff/amris_core.toml amris_core`` matches the schematic). The threshold tolerates an error of several percent, so the replica needs no place in the array's common centroid, and the sink takes its bias from ``vbn`` next to it. Until the bias block is drawn, the limiter is simulated on its schematic, and the wire that joins it to the core's gate track is not in any extraction.

Threshold
~~~~~~~~~

The threshold is the output current at which the halved replica current equals the sink, so it follows the bias current. The shorted bench (``make bench BENCH=shorted CORNER=typical``) closes a 1 Ohm switch across the pin 60 us after power-up, once the macro regulates, and then powers the macro up into the closed switch. Each ratio is the larger of the two runs over the first run's regulated current, and the settling is the time after the short, or after the end of the supply ramp, until I10 stays within 1% of its final value. Every run below held the outputs at 1.55 to 1.57 times their values per uA of bias current. Over the corners the bias current spreads from 0.775 uA to 1.442 uA (``make bench BENCH=bias`` at slow_cold and fast_hot, and the loop bench's operating point at typical), and the shorted bench reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias current (uA)
     - I10 and I1 shorted over regulated
     - Settling after the short (us)
     - Settling after a power-up into the short (us)
     - Peak I10 after the short over regulated
   * - typical
     - 1.012
     - 1.583
     - 9.1
     - 9.9
     - 5.3
   * - slow_cold
     - 0.775
     - 1.201
     - 10.3
     - 9.9
     - 4.2
   * - fast_hot
     - 1.442
     - 2.257
     - 7.7
     - 6.3
     - 6.9
   * - fs_cold (crossing)
     - 0.866
     - 1.341
     - 7.5
     - 8.1
     - 4.5
   * - ff_hot_low (crossing)
     - 1.44
     - 2.255
     - 7.4
     - 6.5
     - 6.2

The first three rows come from ``make bench BENCH=shorted`` at each corner, the crossings from ``signoff sim benches/crossings.toml shorted --corner ff_hot_low,fs_cold --samples 0``, and the crossings' bias currents from ``runs/crossings.md``. The ratios are the same for I10 and I1 to four digits, and the short after regulation and the power-up into the short end at the same value. The peak comes about 4 us after the short, while ``lim`` slews up, and it does not enter the rows. The rows ``shorted_i10`` and ``shorted_i1`` hold the ratio to 2.5 and ``shorted_settle`` the settling to 20 us at every corner. The slow_cold threshold of 1.20 leaves the sink 20% above the halved replica current in regulation, and the lowest bias current sets that margin, so a sink scaled up for slow_cold would take fast_hot over 2.5.

In regulation
~~~~~~~~~~~~~

The limiter costs the outputs nothing in regulation. The dc bench (``make bench BENCH=dc``) gives, on the macro as it was before the limiter and with the limiter:

.. list-table::
   :header-rows: 1

   * - Corner
     - I10 without / with (uA)
     - I1 without / with (uA)
     - Quiescent current without / with (uA)
   * - typical
     - 10.00095 / 10.00095
     - 1.000095 / 1.000095
     - 22.246 / 22.502
   * - slow_cold
     - 9.982935 / 9.982935
     - 0.9982955 / 0.9982955
     - 19.354 / 19.609
   * - fast_hot
     - 10.02205 / 10.02205
     - 1.002205 / 1.002205
     - 27.491 / 27.749

I10 and I1 agree to the seven digits that the bench's averages print, and the limiter adds 0.26 uA of supply current at each corner (the replica and the two mirror branches). Mismatch does not bring the limiter in either. At slow_cold, where the threshold is lowest, the dc bench's 30 mismatch samples with the limiter (``signoff sim signoff/amris.toml dc --corner slow_cold --samples 30``) give a sigma of 0.272% for I10 and 0.358% for I1, the figures of the macro without it in the Results section of the Amris README. At typical the loop bench gives 76.7 deg of phase margin and 18.8 dB of gain margin with the limiter, against 77.4 deg and 18.4 dB without. The crossover falls from 159 kHz to 156 kHz, as the replica's gates and the follower's source load the gate bank. The startup bench at typical settles 2.4 us after the ramp, 4.9 us after a late reference and 3.0 us with the reference up before the supply, against 2.6 us, 4.9 us and 3.2 us without. The limiter lowers the start-up peak of I10 from 20.5 uA to 18.4 uA, and from 22.9 uA to 20.8 uA with the reference up first.
