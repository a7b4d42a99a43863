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

Bias start-up
-------------

The beta multiplier in ``amris_bias`` can rest at zero current, so a start-up lifts it out. A sense device of half a unit on the PMOS gate line, cascoded on vbpc, pulls the node ``su`` up to vdda once current flows. Against it, a pull-down chain (an NMOS with its gate on vdda over three 0.3 um / 10 um diodes) pulls ``su`` down while the core is off, and two PMOS kick devices, with their gates on ``su`` and their sources on vdda, then drive current into ng and vbnc. Once the core runs, the sense holds ``su`` at vdda and the kick is off. The chain then draws 0.0035 uA at typical and at most 0.050 uA at 125 C and 3.6 V (the bias bench's istartup_ua, which adds the kick devices' currents, at the three corners and the crossings), so the start-up adds under 0.1 uA to the quiescent current.

The chain conducts under 1 pA at -40 C, so at slow_cold it cannot move ``su`` within a power-up, and the start-up works by charge. A 75 fF cap_cmim from ``su`` to vssa holds ``su`` near its starting level while vdda rises, against the capacitance of the kick gates and of the sense cascode's drain to vdda, and takes up the charge that the chain's inner nodes keep through a power-down. Without it, the bias stayed off after a power cycle at -40 C (failure note "Bias start-up dead after a power cycle at -40 C").

The startup bench ramps vdda over 10 us from 0 V, with vref rising alongside, arriving 20 us late or up from the start. The slowramp bench ramps vdda over 10 ms, so slowly that the start-up alone must lift the core. The powercycle bench (``benches/powercycle.spice``) powers the macro up, takes vdda from regulation to 0 V in 1 us at 30 us, holds it there for 20 us with vref held, ramps it back in 10 us, and runs 24 us beyond the ramp. Its rows hold the settling within 1% of I10 before the power-down, counted from the end of the return ramp, to 20 us, and I10 at the end of the run to the I10 window. The variant's trimsettle bench takes vdda through the same cycle after its code step, with vddd and the trimmed code held.

At typical, slow_cold and fast_hot the startup bench settles 1.9 us, 1.8 us and 2.0 us after the ramp, 4.9 us, 5.3 us and 4.7 us after a late reference and 2.5 us, 0.5 us and 2.2 us with the reference up first, with a peak I10 of 11.0 uA, 11.3 uA and 10.8 uA (12.3 uA, 11.7 uA and 12.8 uA with the reference up first). After the power cycle I10 is back within 1% in 2.5 us, 0.5 us and 2.2 us (``signoff sim signoff/amris.toml startup slowramp shorted powercycle --corner typical,slow_cold,fast_hot --samples 0 -j 3``), and in 0.5 us to 3.3 us at the twelve crossings of ``runs/crossings.md``, among them tt at -40 C and 2.7 V (1.6 us), ff at -40 C and 2.7 V (1.7 us) and ss at -40 C and 3.6 V (3.3 us). The variant's cycle settles in 0.46 us, 0.12 us and 0.70 us at the three corners and within 2.5 us at its thirteen crossings. At ss, -40 C, 3.6 V a power-up into a shorted pin settles in 19.3 us, 0.7 us under row shorted_settle's 20 us, against 17.6 us for the bias block without the hold capacitor. There the bias now starts about 2 us earlier in the ramp, and the limiter's approach to its level, which sets that figure, ends later.

Two planted faults guard the start-up. ``startup_dead.patch`` puts the gate of the kick into ng on vdda, and the bias then stays at zero current at typical and slow_cold in every start-up run (rows startup_final, late_final, early_final and slow_final, and trim_final and trim_settle in the variant). ``startup_no_hold.patch`` leaves out the hold capacitor, and I10 then ends the power-cycle run at 2e-5 uA at slow_cold (rows powercycle_final and powercycle_settle, which reads 24 us, the whole run after the return) and the variant's at 1.6e-5 uA (row trim_cycle_final_cold, and trim_cycle_settle with ``--release``).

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
   * - vref
     - Reference input of the macro

A replica of a quarter of one output unit (eight 3 um / 7 um devices in series, the unit's own width at four times its length) sources its current onto node ``lim``. Against it, a long NMOS device sinks vref over a 7.2 MOhm rppd string, fourteen segments of 0.5 um by 1000 um. A small amplifier holds the string's top at vref through that device: an NMOS pair of 8 um / 4 um devices on a tail of a tenth of the bias current, a PMOS mirror load, and a 1 pF cap_cmim on its output. The string's top carries no signal when the limiter acts, so its slow node (the string's 1.3 pF to the substrate behind 7.2 MOhm) stays outside the limiter loop. In regulation the sink is the stronger, and an NMOS clamp from vdda (gate on vdda, source on ``lim``) supplies the difference, about 0.04 uA, so ``lim`` sits one Vgs under vdda (1.04 V to 1.10 V). The NMOS follower (drain on vdda, gate on ``lim``, source on the gate bank) then sees a Vgs of -0.08 V to 0.07 V, far under its threshold of about 1 V with body effect, and adds no current to the gate bank. Once the outputs pass the threshold, the replica wins, ``lim`` rises to within 0.19 V to 0.23 V of vdda, and the follower sources the OTA's pull-down current into the gate bank until the outputs hold. A 0.2 pF cap_cmim behind about 1 MOhm of rhigh on ``lim`` makes ``lim`` the dominant pole of the limiter loop, and the resistor's zero offsets the pole that the follower's source and the gate bank's 6 pF form. These levels are read from design decks of the macro at the three corners, built from the shorted bench's netlist with a 1 Ohm short across the pin.

The replica drives ``lim`` directly, so when the limiter holds, its drain sits only 0.19 V to 0.23 V under vdda and it runs in triode. It then carries about 0.19 of a unit at typical in place of a quarter, and the share moves with the corner. This adds to the string's own spread, but it spares the two weak-inversion mirrors that the previous limiter used to keep the replica in saturation, which alone added about 4% of sigma to its threshold at slow_cold. The amplifier's capacitor is tied to vdda, so that the sink starts high at power-up and settles 7 us to 10 us after the ramp. The failure notes "Limiter replica in triode", "Limiter narrow replica", "Limiter ringing", "Limiter creep on partial shorts", "Limiter with a current output", "Limiter threshold spread set by the bias block", "Limiter comparing the replica's voltage on rppd" and "Limiter sink slow at power-up" give the measurements behind these choices.

The limiter is placed beside the bias block, outside the drawn core. The core's layout, extraction and centroids stay as they were signed off, and the core gains only the port ``gate``, whose Metal4 track runs to the left edge with a label. Until the bias block is drawn, the limiter is simulated on its schematic, and the wire that joins it to the core's gate track is not in any extraction. The string sets its area. Its fourteen segments at a 0.5 um width and about 0.4 um spacing cover about 12600 um2, and the other devices about 1650 um2 (the replica 168 um2, the amplifier's tail and pair 224 um2, the follower 160 um2, the rhigh resistor 185 um2, the two capacitors 808 um2, which can sit over the string). The limiter therefore needs about 0.014 mm2, 63% of the core's 0.022 mm2. A half-unit replica would halve the string for 0.125 uA more supply current, and rhigh, at five times the sheet resistance of rppd, spreads 25% over process and moves by 2300 ppm/K, more than the window allows.

Threshold
~~~~~~~~~

The threshold is the output current at which the replica's current equals vref over the string. Both margins of the threshold must be at least 4.5 sigma of its sampled spread: above the regulated outputs at slow_cold, so that mismatch never brings the limiter into a regulating part, and under 2.5 times them at fast_hot. With S the largest relative sigma that the design allows, the rows hold, over 30 mismatch samples, the sigma over the mean to at most S at slow_cold and fast_hot, the mean to at least 1 / (1 - 4.5 S) at slow_cold and the mean to at most 2.5 / (1 + 4.5 S) at fast_hot. The design takes S = 0.025, which gives the window 1.127 to 2.247.

The threshold cannot follow the bias current. The bias current spreads from 0.775 uA at slow_cold to 1.442 uA at fast_hot (1.86:1), and a threshold that follows it fits the window only if 2.5 (1 - 4.5 S) / (1 + 4.5 S) >= 1.88, so S would be at most 0.031, centred to within 0.2%. The previous limiter, whose sink was a tenth of the bias current, read a sampled sigma of 5.96% at slow_cold and 3.63% at fast_hot, and with every limiter device and the vbn branch of the bias block simulated without mismatch, 19 samples at slow_cold still gave 3.5%. The bias core's own mismatch therefore exceeded S before the limiter added anything (the failure note "Limiter threshold spread set by the bias block").

The threshold now comes from vref over rppd, against a board resistor that holds the outputs at vref over 120 kOhm, so vref cancels and the threshold follows the ratio of the two resistors. The string's sheet resistance spreads by 10% over process and moves by about 170 ppm/K, and the replica's share of a unit in triode moves with the corner as well. The shorted bench reads 1.361 at slow_cold and 2.031 at fast_hot (1.49:1), which leaves the window room on both sides. The string's length sets the centre. Fourteen segments put the two corners' margins, counted in the sampled sigma, within a factor of 1.6 of each other. No weak-inversion mirror carries the threshold any more. Its sampled sigma was not split by device, and a replica with a hundredth of its gate area left it unchanged (subsection "Planted faults").

The sampled bench (``benches/shortsample.spice``) powers the macro up over 10 us, averages I10 and I1 from 16 us to 20 us, closes a 1 Ohm switch across the pin at 20 us, and averages them again from 34 us to 38 us. It prints both ratios, shorted over regulated. The slow_cold and fast_hot columns come from the sampled rows of ``signoff run signoff/amris.toml`` and the typical column from ``signoff sim signoff/amris.toml shortsample --corner typical --samples 30 -j 2``, which no row runs. The samples changed when the bias block gained its start-up hold capacitor, whose own mismatch draw moves the draws of every device after it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal I10 ratio
     - Mean of 30
     - Sigma / mean
     - Lowest, highest
     - Margin above 1 (sigma)
     - Margin under 2.5 (sigma)
   * - typical
     - 1.765
     - 1.767
     - 0.568%
     - 1.749, 1.781
     - 76
     - 73
   * - slow_cold
     - 1.361
     - 1.362
     - 0.628%
     - 1.346, 1.375
     - 42
     - 133
   * - fast_hot
     - 2.031
     - 2.032
     - 0.361%
     - 2.021, 2.043
     - 141
     - 64

For I1 the same runs give means of 1.767, 1.363 and 2.031, with a sigma over mean of 0.562%, 0.617% and 0.363% (typical, slow_cold, fast_hot), so its margins are 43 sigma above regulation at slow_cold and 64 sigma under 2.5 at fast_hot. The nominal ratios come from the shorted bench. Every sampled row (``short_i10_sigma_cold``, ``short_i10_sigma_hot``, ``short_i10_low``, ``short_i10_high`` and their I1 rows) is met. Against S the sigma rows keep a factor of 4.0 at slow_cold and 6.9 at fast_hot, and the mean rows keep 0.235 above 1.127 and 0.215 under 2.247.

With the pin shorted by 1 Ohm the shorted bench (``signoff sim signoff/amris.toml shorted --corner CORNER --samples 0``) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - I10 and I1 shorted over regulated
     - Settling after the short (us)
     - Settling after a power-up into the short (us)
     - Peak I10 after the short over regulated
   * - typical
     - 1.765
     - 7.0
     - 11.9
     - 3.1
   * - slow_cold
     - 1.361
     - 9.5
     - 9.1
     - 2.6
   * - fast_hot
     - 2.031
     - 4.9
     - 9.2
     - 3.8

A power-up into the short settles more slowly than a short in regulation at typical and fast_hot, because the limiter's sink settles only 7 us to 10 us after the ramp. The power-up figures are those of the bias block with its start-up hold capacitor.

Speed
~~~~~

A pin resistance between 1 Ohm and the threshold resistance R_th = 120 kOhm / ratio is the common failure of a cracked or contaminated board resistor. Near the threshold the replica exceeds the sink by only a few nA, so the limiter's speed is set by the swing of ``lim`` and the capacitance that it charges. The clamp cuts the swing from about 2.4 V to 0.9 V, and the rhigh zero lets the capacitor shrink from 0.5 pF to 0.2 pF without ringing (failure note "Limiter creep on partial shorts"). The shorted bench measures the result at every corner (subsection "Partial shorts" below): every partial short settles within 9.2 us and spends at most 1.2 us above 2.5 times the regulated I10. Design decks of the macro with a 1 Ohm short 40 us after power-up show the shape behind the 1 Ohm figures. I10 peaks 1.5 us after the short, falls to about 2% above its final value within 3 us, stays there for about 4 us, and then steps to its final value within 2 us, with no ringing. The step follows a slow change elsewhere in the loop, most likely in the OTA's pull-down current, which was not traced further.

In regulation
~~~~~~~~~~~~~

The limiter costs the outputs nothing in regulation. The dc bench gives, on the macro as it was before the limiter (``make bench BENCH=dc`` on that revision) and with this limiter (``signoff sim signoff/amris.toml dc --corner CORNER --samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - I10 without / with (uA)
     - I1 without / with (uA)
     - Quiescent current without / with (uA)
   * - typical
     - 10.00095 / 10.001
     - 1.000095 / 1.0001
     - 22.246 / 22.515
   * - slow_cold
     - 9.982935 / 9.9829
     - 0.9982955 / 0.9983
     - 19.354 / 19.585
   * - fast_hot
     - 10.02205 / 10.022
     - 1.002205 / 1.0022
     - 27.491 / 27.820

I10 and I1 agree to the five digits that the bench prints, so the change is under 0.01%. The limiter adds 0.27 uA of supply current at typical, 0.23 uA at slow_cold and 0.33 uA at fast_hot (the replica, the sink through the clamp and the amplifier's tail). The loop bench gives 76.7 deg and 18.8 dB at typical, 80.1 deg and 19.3 dB at slow_cold, and 71.8 deg and 18.4 dB at fast_hot, the figures of the previous limiter, with crossovers of 156 kHz, 137 kHz and 174 kHz. The start-up figures are those of the section "Bias start-up", whose hold capacitor came later. Every start-up, slowramp, line, loop, dc and shorted row was met at the three corners in these runs (``signoff sim signoff/amris.toml loop startup slowramp line --corner typical,slow_cold,fast_hot --samples 0 -j 3`` and the dc bench above). Mismatch does not bring the limiter in either, because the lowest sampled threshold (1.350 at slow_cold) stays 35% above the regulated outputs.

Planted faults
~~~~~~~~~~~~~~

Each limiter row has a planted fault, a patch under ``tests/faults/``. The figures below come from ``signoff sim`` of the row's bench on a copy of the project with the patch applied:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - Seven of the fourteen string segments left out
     - ``limit_string_half.patch``
     - ``shorted_i10`` and ``shorted_i1`` (2.571, 2.132 and 3.049 at typical, slow_cold and fast_hot)
   * - Three string segments left out
     - ``limit_string_eleven.patch``
     - ``short_i10_high`` and ``short_i1_high`` (sampled means 2.322 and 2.322 at fast_hot, 30 samples on two threads)
   * - Seven string segments too many
     - ``limit_string_twentyone.patch``
     - ``short_i10_low`` and ``short_i1_low`` (sampled means 1.052 and 1.056 at slow_cold, 30 samples on three threads)
   * - The sink five vbn units in series, as a bias-derived sink
     - ``limit_bias_sink.patch``
     - ``short_i10_sigma_cold`` and ``short_i1_sigma_cold`` (3.34% and 3.37% at slow_cold, mean 1.383)
   * - The sink one 0.4 um / 2 um device on vbn
     - ``limit_bias_sink_small.patch``
     - ``short_i10_sigma_hot`` and ``short_i1_sigma_hot`` (3.85% and 3.87% at fast_hot, mean 3.042)
   * - The replica one 0.3 um / 5.6 um device
     - ``limit_replica_small.patch``
     - ``short_i10_low`` (sampled mean 1.107 at slow_cold)
   * - Compensation capacitor left out
     - ``limit_no_cap.patch``
     - ``shorted_dip`` (13.9%, 26.8% and 12.3% at typical, slow_cold and fast_hot)
   * - Capacitor on ``lim`` twenty times too large
     - ``limit_slow_cap.patch``
     - ``shorted_settle`` (50.5 us, 68.9 us and 36.7 us), ``shorted_partial_settle`` (100 us, 100 us and 48.7 us) and ``shorted_above`` (9.9 us, 4.0 us and 12.2 us at typical, slow_cold and fast_hot)

The faults on the slow_cold means and sigmas run 30 samples at slow_cold, about 5 minutes of CPU each, and those on the fast_hot sigmas 30 samples at fast_hot, so they carry ``release = true`` and run only with ``signoff run --release``. Four planted cases are kept although no row catches them, because each lies inside the margin that the rows leave or outside what they measure. Two string segments left out (``limit_string_twelve.patch``) raise the sampled mean at fast_hot to 2.208, under the 2.247 of ``short_i10_high``. Four segments too many (``limit_string_eighteen.patch``) lower it at slow_cold to 1.157, above the 1.127 of ``short_i10_low``. The five-unit bias-derived sink gives a sigma of 1.99% at fast_hot, under S, so only its slow_cold runs are a fault entry. The replica drawn as one small device leaves the sampled sigma at 0.533% at slow_cold, although its threshold-voltage mismatch is ten times that of the stack, so the sigma rows do not see it. The string runs the threshold only about half as far as its resistance moves, because the replica runs deeper in triode as the outputs rise. The patch ``limit_sink_vbnc.patch`` (the limiter on vbnc in place of vbn) serves the netlist test in ``tests/test_netlists.py``, which checks that the limiter shares the core's gate bank and vref and the bias block's vbn.

Without its 0.2 pF, the limiter still settles within 1% in 10.4 us at most, but it rings for a few cycles of about 1 us after the short, and I10 dips 12% to 27% under its final value after the first peak. Row ``shorted_dip`` holds that dip to 5%. With the capacitor the dip is 1.92%, 2.18% and 2.59% at typical, slow_cold and fast_hot (``signoff sim signoff/amris.toml shorted --corner typical,slow_cold,fast_hot --samples 0 -j 3``), and it comes from the step described under "Speed", not from ringing.

Partial shorts
~~~~~~~~~~~~~~

A cracked or contaminated board resistor leaves the pin at some resistance between 1 Ohm and the board value. Above the threshold resistance R_th, the board resistor over the I10 ratio that the limiter holds with the pin shorted, the loop regulates I10 to vref over the pin. Under R_th the limiter must take over. R_th follows the threshold, so it moves with the corner (68.00 kOhm at typical, 88.29 kOhm at slow_cold and 59.04 kOhm at fast_hot), and a fixed test resistance misses the slowest case, which lies just under it.

After its two 1 Ohm runs, the shorted bench takes R_th from the I10 ratio of the short in regulation and powers the macro up twice more. 30 us after power-up it closes a switch that puts a resistor in parallel with the board resistor, computed in the same ngspice run so that the pin steps to 0.5 R_th and to 0.9 R_th. Each case runs for 100 us after the step. The bench prints these figures beside those of the 1 Ohm runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``rth_kohm``
     - R_th (kOhm)
   * - ``pin_half_kohm``, ``pin_near_kohm``
     - Pin resistance of the two cases, 0.5 R_th and 0.9 R_th (kOhm)
   * - ``i10_half_ratio``, ``i10_near_ratio``
     - Mean I10 over the last 10 us over the regulated I10
   * - ``settle_half_us``, ``settle_near_us``
     - Time after the step until I10 stays within 1% of that mean (us)
   * - ``above_late_us``, ``above_half_us``, ``above_near_us``
     - Time that I10 spends above 2.5 times the regulated I10 after the 1 Ohm short in regulation and after each step (us)
   * - ``settle_partial_us``
     - The longer of the two settling times, read by row ``shorted_partial_settle`` (at most 50 us)
   * - ``above_us``
     - The longest of the three times above 2.5x, read by row ``shorted_above`` (at most 10 us)

Note that the last 10 us are taken as the final value only if I10 moves by less than 0.1% and ``lim`` by less than 2 mV between the last two 10 us stretches, and if I10 ends within 1% of that mean. Just under R_th, I10 can sit flat at the loop's value for more than 100 us while ``lim`` creeps up toward the level at which the follower turns on (the failure note "Shorted bench read a creeping limiter as settled"). A case that fails the test reads the whole window, 100 us, as its settling time. Both rows apply at every corner. The 1 Ohm settling needs no row of its own, because row ``shorted_settle`` holds it to 20 us. The bench steps only where the case lies 0.1% or more under the board resistor, because a parallel resistor cannot raise the pin.

With the limiter as it stands, ``signoff sim signoff/amris.toml shorted --corner CORNER --samples 0`` reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - R_th (kOhm)
     - Settling at 0.5 R_th / 0.9 R_th (us)
     - Above 2.5x at 1 Ohm / 0.5 R_th / 0.9 R_th (us)
   * - typical
     - 68.00
     - 3.7 / 5.7
     - 0.8 / 0.8 / 0.0
   * - slow_cold
     - 88.29
     - 4.6 / 9.1
     - 0.2 / 0.0 / 0.0
   * - fast_hot
     - 59.04
     - 3.0 / 4.8
     - 1.1 / 1.2 / 0.0

The 1 Ohm settling times are those of the table under "Threshold". Both rows are met at every corner, with 40.9 us of margin on settling (0.9 R_th at slow_cold) and 8.8 us on the time above 2.5x (0.5 R_th at fast_hot), from ``signoff sim signoff/amris.toml shorted --corner typical,slow_cold,fast_hot --samples 0 -j 3``. At the twelve crossings of ``runs/crossings.md`` the same rows read at most 9.7 us and 1.1 us, and row shorted_dip at most 3.8%. With the limiter before its clamp and zero, the same bench read 0.9 R_th as not settled in 100 us at all three corners and 72.8 us above 2.5x at fast_hot, as finding T2 of "Design review of the architecture" (section "Review of the limiter, the fitted model and the checks") records, and the limiter with the bias-derived sink that followed read 32.8 us and 2.2 us. The bench caps its step at 50 ns in place of a forced 20 ns, because at 0.2 us three planted limiter faults stopped on the time step in the supply ramp (the failure note "Shorted bench settling and the time step"). The faults ``limit_slow_cap_settle``, ``limit_slow_cap_partial`` and ``limit_slow_cap_above`` plant a capacitor on ``lim`` twenty times too large (4 pF in place of 0.2 pF), and the table of planted faults above gives what the bench reads with it.

You can sweep the pin with ``make pins``, which runs the shorted bench at typical, slow_cold and fast_hot with its two cases set to 10 kOhm to 120 kOhm and to 0.5, 0.8, 0.9, 0.95 and 1.05 R_th, with a 400 us window, and writes ``runs/pins.md``. Each cell below gives the final I10 over the regulated I10 and the settling time after the step. The 1 Ohm row is the bench's short in regulation. At 120 kOhm the pin stays on the board resistor at typical and fast_hot, where the board resistor lies within 0.1% of it.

.. list-table::
   :header-rows: 1

   * - Pin
     - typical
     - slow_cold
     - fast_hot
   * - 1 Ohm
     - 1.765, 7.0 us
     - 1.361, 9.5 us
     - 2.031, 4.9 us
   * - 10 kOhm
     - 1.765, 6.1 us
     - 1.361, 8.6 us
     - 2.031, 4.4 us
   * - 20 kOhm
     - 1.765, 4.1 us
     - 1.361, 7.5 us
     - 2.031, 3.9 us
   * - 30 kOhm
     - 1.765, 3.7 us
     - 1.361, 5.3 us
     - 2.030, 3.0 us
   * - 40 kOhm
     - 1.765, 3.9 us
     - 1.361, 4.6 us
     - 2.023, 3.5 us
   * - 50 kOhm
     - 1.762, 4.4 us
     - 1.361, 4.6 us
     - 1.967, 4.4 us
   * - 60 kOhm
     - 1.721, 5.5 us
     - 1.360, 5.1 us
     - 1.858, 5.9 us
   * - 70 kOhm
     - 1.632, 7.8 us
     - 1.359, 6.5 us
     - 1.691, 6.6 us
   * - 80 kOhm
     - 1.490, 1.0 us
     - 1.337, 9.4 us
     - 1.497, 0.7 us
   * - 100 kOhm
     - 1.200, 0.5 us
     - 1.201, 0.8 us
     - 1.199, 0.6 us
   * - 120 kOhm
     - 1.000, 0.0 us
     - 1.000, 0.0 us
     - 1.000, 0.0 us
   * - 0.5 R_th
     - 1.765, 3.7 us
     - 1.361, 4.6 us
     - 2.030, 3.0 us
   * - 0.8 R_th
     - 1.751, 4.8 us
     - 1.358, 6.6 us
     - 1.988, 4.0 us
   * - 0.9 R_th
     - 1.713, 5.7 us
     - 1.339, 9.1 us
     - 1.938, 4.8 us
   * - 0.95 R_th
     - 1.686, 6.4 us
     - 1.322, 11.7 us
     - 1.907, 5.2 us
   * - 1.05 R_th
     - 1.615, 8.2 us
     - 1.272, 27.5 us
     - 1.830, 6.3 us

Where the pin lies well above R_th (from 1.13 R_th at slow_cold, 1.18 R_th at typical and 1.36 R_th at fast_hot) the loop regulates and settles within 1 us. Nearer R_th the limiter already acts, because it starts at a lower ratio than it holds with the pin shorted (subsection "Limiter threshold" under "Model and yield"), and the outputs end between vref over the pin and the shorted ratio. Under R_th every case ends at the limited value or within 7% of it. The longest settling is 27.5 us at 1.05 R_th at slow_cold, and every case under R_th settles within 12 us, so every case meets the 50 us of the rows, which hold 0.5 R_th and 0.9 R_th, and all but that one the 20 us target. The longest time above 2.5x is 1.4 us (40 kOhm at fast_hot). The table comes from ``make pins`` with ``JOBS=3``, run on the limiter whose sink is vref over its string, and ``runs/pins.md`` lists no case outside the two rows' bounds.

Model and yield
---------------

The model (``model/amris_model.py``) turns block figures into I10 and I1. The OTA's offset and the gate-bank level that its finite gain needs move the resistor voltage, the loop gain leaves 1/(1 + T) of that error, and each output mirror scales the reference current by its ratio and loses what its output resistance passes between the resistor voltage and the column load. The model bench (``signoff sim signoff/amris.toml model --corner CORNER``) runs one block deck for each group of figures and the whole macro at the corner, feeds the figures to the model and prints each term in ppm of the ideal output.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
   * - ``model/ota.spice``
     - OTA offset and gain, read with a servo that holds the output 1 V under the supply
   * - ``model/mirror.spice``
     - Gate-bank level and transconductance at the target current, both mirror ratios, the output characteristics
   * - ``model/load.spice``
     - Board resistor at temperature, load lines of both column mirrors
   * - ``model/limit.spice``
     - Limiter threshold, the I10 at which node ``lim`` leaves its held level
   * - ``model/macro.spice``
     - I10, I1, resistor voltage and gate level of the whole macro after a 10 us supply ramp

The macro deck caps its time step at 50 ns. Only the last 10 us of the 200 us run are read. A 0.1 us cap gave the same seven digits and stopped on the time step in a few slow_cold samples with the clamped limiter (the failure notes "Model macro deck on a coarse time step" and "Supply ramp stopped on the time step with longer steps"), and a 20 ns step takes about four times as long.

Limiter threshold
~~~~~~~~~~~~~~~~~

The limit deck places the bias block, the core and ``amris_limit`` with the gate bank driven by a source and every drain held at vref, as in the mirror deck. It lowers the gate bank from 0.7 V under the supply in 4 mV steps until ``lim`` passes halfway between its level at the first step and vdda, then steps 50 uV across 10 mV either side of that crossing and reads I10 where ``lim`` crosses. The limiter's clamp holds ``lim`` about 1 V under vdda until the replica wins, so ``lim`` never reaches mid-supply, and a deck that looked for mid-supply found no crossing on the clamped limiter and failed the model bench at every corner (``model/yield_estimate.py --jobs 5``). The deck uses only the limiter's ports (vdda, vssa, gate, vbn and vref) and the node name ``lim``, so it serves any limiter built on them. The fine sweep spans 10 mV either side of the coarse crossing, because on the present limiter the coarse sweep landed one point off its curve where ``lim`` jumps, which put its crossing 5 mV from the true one and left a 5 mV window without a crossing at typical. A deck in which ``lim`` never crosses prints no threshold and fails the model bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (uA)
     - Over regulated I10
     - Shorted bench, I10 shorted over regulated
   * - typical
     - 13.397
     - 1.340
     - 1.765
   * - slow_cold
     - 12.238
     - 1.226
     - 1.361
   * - fast_hot
     - 14.614
     - 1.458
     - 2.031

The thresholds come from the model bench without mismatch that ``make yield`` runs (``signoff sim signoff/amris.toml model --corner typical,slow_cold,fast_hot --samples 0 -j 3`` gave the same figures) and the last column from the shorted bench in the limiter's section above. The shorted pin holds the outputs 11% to 39% above the deck's threshold. There ``lim`` settles within 0.23 V of vdda, where the follower carries the OTA's pull-down and the replica runs deep in triode, so the replica needs a higher gate drive, and the outputs a higher current, to carry the sink's current than at the deck's halfway point. The deck's threshold is where the limiter starts to act, which is the figure that decides whether it acts on a regulating part.

Fit over temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The predict bench (``signoff sim signoff/amris.toml predict --corner typical``) runs the OTA, mirror and load decks at five fit points: -40 C, 27 C and 125 C at 3.3 V, and 2.7 V and 3.6 V at 27 C. It fits every figure as a quadratic in temperature and in supply, without a cross term, and compares the model from the fit with the macro at three held-out points. Two of them sit at 90 C at both supply ends and the third at -10 C and 3.6 V. The change of each output from 2.7 V to 3.6 V at 90 C is compared as well, because the fit's error in the offset at 90 C cancels in it.

.. list-table::
   :header-rows: 1

   * - Held-out point
     - I10 error (ppm)
     - I1 error (ppm)
   * - 90 C, 2.7 V
     - 31.0
     - 31.3
   * - 90 C, 3.6 V
     - 23.5
     - 22.8
   * - -10 C, 3.6 V
     - 2.3
     - 2.3
   * - Change from 2.7 V to 3.6 V at 90 C
     - 7.5 (117.4 predicted, 124.9 simulated)
     - 8.6 (117.3 predicted, 125.9 simulated)

Rows predict_i10 and predict_i1 hold the largest error to 100 ppm, and rows predict_i10_supply and predict_i1_supply hold the error of the change to 30 ppm. The bench takes 71 s at typical, and 79 s at slow_cold, where no row runs it. With the fit's supply terms removed (``tests/faults/model_fit_no_supply.patch`` in a copy, same command), the change is missed by 125 ppm and 126 ppm, and the largest errors read 100.7 ppm and 101.1 ppm, so only the rows on the change catch that fault with a margin.

Which check covers each term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A row sees a term only where the term is larger than the row's limit. The sizes below are the terms of I10 in the model bench's runs without mismatch (typical, slow_cold and fast_hot). The pytest cases in ``tests/test_model.py`` hold every term to a known value, whatever its size, and the offset, gain, ratio and output-resistance terms to their sign.

.. list-table::
   :header-rows: 1

   * - Term
     - Size in I10 (ppm)
     - Rows and faults
     - Other checks
   * - Offset
     - 98, -12.8, 220
     - model_i10_close and model_i1_close (20 ppm) at typical and fast_hot, model_i10_offset with fault model_no_offset
     - pytest, planted slips model_offset_sign and model_no_offset, the 50 ppm check of ``make yield``
   * - Gain
     - -0.31, -0.64, 2.0
     - None, the term is under every row's limit
     - pytest only
   * - Loop gain
     - -0.0001, 0.00001, -0.003
     - None
     - pytest only
   * - Mirror ratios
     - 0 without mismatch
     - None
     - pytest, and the 50 ppm check of ``make yield`` on each of the 30 mismatch runs, where the ratios move by tenths of a percent
   * - Output resistance
     - -3.0, -25.3, -0.63
     - model_i10_close at slow_cold only, with 5 ppm to spare
     - pytest
   * - Fit in temperature
     - Largest fit error 31 at the held-out points
     - predict_i10 and predict_i1 with fault predict_no_temperature
     - planted slip model_fit_no_temperature
   * - Fit in supply
     - I10 changes by 125 from 2.7 V to 3.6 V at 90 C
     - predict_i10_supply and predict_i1_supply with fault predict_no_supply
     - planted slip model_fit_no_supply
   * - Limiter threshold
     - Threshold at 1.19 to 2.21 times I10
     - None
     - pytest cases of known answer for the share of draws with the limiter acting, and a limit log without a crossing

Yield
~~~~~

``make yield`` runs the model bench at the three corners without mismatch and with 30 fixed-seed mismatch samples, takes the covariance of the OTA offset, both mirror ratios and the limiter's threshold over the samples, and draws 5000 parts at each corner around the run without mismatch. A part fails when I10 or I1 leaves its window, or when its threshold lies at or below its I10, where the limiter would act while the part regulates. The board resistor is not drawn. Typical uses 120 kOhm, slow_cold 120.12 kOhm and fast_hot 119.88 kOhm, the end of the resistor's 0.1% tolerance that moves the currents toward each corner's own extreme, and the testbench's tc1 of -10 ppm/K takes them to 120.2 kOhm at -40 C and 119.76 kOhm at 125 C. The record ``runs/yield.md`` lists the commands, the sigmas, the number of parts outside each window and with the limiter acting, and the yield as a 95% lower bound.

``make yield`` (run as ``model/yield_estimate.py --jobs 3``, which ran the two ``signoff sim`` commands listed in the record in 22 min beside other runs, with the bias block's start-up hold capacitor, whose mismatch draw moved the samples) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold sigma (% of its mean)
     - Parts outside a window
     - Parts with the limiter acting
     - Yield, 95% lower bound
   * - typical
     - 0.23
     - 0
     - 0
     - 99.94%
   * - slow_cold
     - 0.34
     - 0
     - 0
     - 99.94%
   * - fast_hot
     - 0.19
     - 0
     - 0
     - 99.94%

Every draw lies inside both windows with its limiter idle, and 99.94% is the lower bound that 5000 passing draws allow. At slow_cold the threshold sits at 1.226 times I10 with a sigma of 0.34% of its mean, about 54 sigma above I10. With the previous limiter, whose sink followed the bias current, the same estimate counted 64 parts of 5000 at slow_cold with the limiter acting while they regulated (threshold 1.158 times I10, sigma 6.2%), a yield of at least 98.42% there.

On-chip resistor variant
------------------------

``amris_trim`` replaces the board resistor with an on-chip string, ``amris_rtrim``, and keeps ``amris_bias`` and the drawn ``amris_core`` as they are. The reference device drives the top of the string (``res``), and a 7-bit code selects the tap that the OTA senses (``fb``), so I10 = vref / R_tap, where R_tap is the string below the selected tap. The current path has no switch: the tap tree carries only the OTA's gate current, so the switches' on-resistance and its temperature coefficient do not enter the current. The variant's figures below come from ``signoff run signoff/amris_trim.toml`` (run T of the datasheet), in which the core is extracted and the bias block and the string are schematics.

The variant has no resistor pin, so a pin cannot be shorted, and it holds no limiter. The core's ``gate`` port is left unconnected in ``circuits/amris_trim.spice``.

String
~~~~~~

From the top, the string is a trim part of 127 equal rppd segments, 1.7 um wide and 1.39 um long, with 128 taps, then a fixed part of ten rppd segments, 2 um by 75 um, in series with one rhigh, 2 um by 10.8 um, to vssa. At typical the string's own bench (``benches/rstring.spice``, 10 uA forced into the top) reads R_tap of 105.00 kOhm at code 0, 121.14 kOhm at code 64 and 137.04 kOhm at code 127, so a step is about 252 Ohm, 0.208% at code 64. The fixed rppd is about 97.3 kOhm and the rhigh about 7.73 kOhm.

The segment width sets the trim part's TC. An rppd body has a tc1 of about +170 ppm/K and each contact head, 35 Ohm um / w, about -950 ppm/K. At 1.7 um a segment holds about 213 Ohm of body and 41 Ohm of heads, so its tc1 is about -12 ppm/K, close to the -15 ppm/K chosen for the whole string, and the string's TC hardly moves with the code. The 75 um segments of the fixed part have a head share of 0.4%.

The rhigh share tilts the string's first-order TC. rhigh has a tc1 of about -2300 ppm/K, so 7.73 kOhm of it, 7.4% of R_tap at code 0, 6.4% at code 64 and 5.6% at code 127, brings tc1 from the rppd's +166 ppm/K to -15 ppm/K. Both tc2 are positive (rppd 0.4 ppm/K2, rhigh 2.1 ppm/K2), and the string's tc2 reads 0.50 ppm/K2 at code 64. With tc1 at -15 ppm/K and tc2 at 0.5 ppm/K2, R_tap rises by about 0.33% both at -40 C and at 125 C against 27 C, so the two ends of the range sit at the same height and a trim at 27 C leaves I10 about 0.3% low at both. The bench gives, over 14 temperatures from -40 C to 125 C:

.. list-table::
   :header-rows: 1

   * - Corner (passives)
     - Code
     - R_tap at 27 C (kOhm)
     - tc1 (ppm/K)
     - R_tap change at -40 C / 125 C (%)
     - Box over -40 C to 125 C (ppm/K)
   * - typical (typ)
     - 0 / 64 / 127
     - 105.00 / 121.14 / 137.04
     - -15.6 / -15.2 / -14.9
     - +0.34 / +0.38, +0.33 / +0.35, +0.32 / +0.34
     - 23.4 / 22.1 / 21.0
   * - slow_cold (wcs)
     - 0 / 64 / 127
     - 116.60 / 134.10 / 151.32
     - -37.6 / -32.5 / -28.7
     - +0.49 / +0.17, +0.45 / +0.19, +0.41 / +0.21
     - 33.7 / 30.1 / 27.5
   * - fast_hot (bcs)
     - 0 / 64 / 127
     - 93.40 / 108.19 / 122.75
     - +12.2 / +6.5 / +2.2
     - +0.15 / +0.64, +0.17 / +0.56, +0.19 / +0.50
     - 39.2 / 34.0 / 30.1

tc1 is taken from 17 C and 37 C, tc2 (0.50, 0.51 and 0.48 ppm/K2 at code 64 at the three corners) from 17 C, 27 C and 37 C, and the box is the span of R_tap over the 14 temperatures divided by R_tap at 27 C and by 165 K. The rhigh share spreads with rhigh's corner spread, which moves tc1 by about -20 ppm/K at wcs and +20 ppm/K at bcs. The row ``string_tc`` holds the worst box of the three codes to 60 ppm/K at each corner; the largest is 39.2 ppm/K at fast_hot, code 0. The box counts the string alone; the core's own drift adds to it in the trim rows below.

The range covers the passives' spread: at wcs code 0 gives 116.6 kOhm, below the 120 kOhm needed, and at bcs code 127 gives 122.8 kOhm, above it. The search finds code 60 at typical, 12 at slow_cold and 115 at fast_hot, so at least 12 codes (about 2.4%) remain at each end for mismatch. The top of the string sits at 1.2 V x 151.3 / 116.6 = 1.56 V at wcs and code 0, which leaves the reference device and its cascode 1.14 V at 2.7 V.

The noise bench (``benches/rnoise.spice``) runs .noise on one rppd and one rhigh of the string's widths, each alone on a source of no current, and divides the noise density at 1 MHz by sqrt(4kTR) at the resistance and temperature of its own operating point. Both ratios read 1.000 at the three corners, so both resistor types make their thermal noise in .noise, and the rows ``rppd_noise`` and ``rhigh_noise`` hold them between 0.9 and 1.1. KLU returned no noise from the kit's resistors, so the bench sets ``.option sparse``.

Tap tree
~~~~~~~~

Seven levels of transmission gates join the 128 taps to ``fb``; level k is switched by bit k - 1, with 64 gates at the first level and one at the last. In regulation the selected tap sits at vref, 1.2 V, so the NMOS of each gate on the path passes it with 1.5 V or more of gate drive at 2.7 V; at 2 um by 0.5 um an NMOS has 1.3 kOhm to 1.8 kOhm over the process corners. The PMOS serves only taps near vdda during power-up. It is 1 um wide, because the junctions of its well on vdda leak into the string when hot; at 4 um that leak was 15 nA at fast_hot (the failure note "Tap tree well leakage into the string"), and at 1 um the string bench reads at most 2.5 nA at typical, 1.6 nA at slow_cold and 3.9 nA at fast_hot (``ileak_na``). A code step moves the tap, and ``fb`` floats for the few nanoseconds while the selects change; the settle bench shows that (below).

Level shifters
~~~~~~~~~~~~~~

Each code bit enters through ``amris_shift``, a cross-coupled latch of sg13_hv devices on vdda with two pull-downs driven from the bit on vddd and its complement from an inverter on vddd. The binding case is a low vddd against a high vdda, cold, with slow NMOS: the pull-down must overcome the cross-coupled PMOS. The pull-downs are 10 um by 0.5 um in two fingers against cross-coupled PMOS of 0.5 um by 5 um, so the PMOS has a fortieth of the pull-down's width over length before the mobility ratio. Two cross-coupled NMOS keepers, 0.5 um by 5 um, close the latch on vdda alone, so without vddd the outputs are full rail and draw no current (the failure note "Level shifter latch open without vddd"); the state they hold until vddd and the code arrive depends on the corner. The corners pair vddd at 1.08 V with vdda at 2.7 V, so the trim, code-sweep and mixed rows run again at slow_cold with vdda at 3.6 V and vddd at 1.08 V (the rows named ``_binding``, ``at = { vdd = 3.6 }``). There the search finds code 12 and holds I10 at 9.963 uA, the code sweep flips every shifter, all but trim6's in both directions, with no wrong step, and the mixed run, whose every load flips shifters at -40 C, loads code 10 and gives 10.008 uA. The trim bench also runs at the crossings ss_cold_high and sf_cold_high (ss and sf, -40 C, vdda 3.6 V, vddd 1.08 V) in ``runs/crossings.md``, where it finds codes 12 and 60 and holds I10 at 9.963 uA and 9.957 uA. The quiescent row at typical (``trimsettle.iq_ua``) includes the shifters and the tree; it reads 22.23 uA, against 22.24 uA for the external-resistor macro without its limiter.

Power-up order
~~~~~~~~~~~~~~

The benches raise vddd and the code in 100 ns before the vdda ramp starts, as a chip's digital supply and register would be up first. With vdda first, the shifters hold an undefined code until vddd arrives, and the macro regulates to that code meanwhile. The settle bench starts with the trimmed code applied and a 10 us vdda ramp, steps the code by 16 and back, and then, at 80 us, takes vdda to 0 V for 20 us and back in 10 us with vddd and the code held.

Loop and settling
~~~~~~~~~~~~~~~~~

The resistor node no longer sees the 5 pF of the pin, only Cc and the string's own capacitance, so the variant's loop is measured again at codes 0, 64 and 127 (``benches/trim_loop.spice``). Each ac analysis solves its operating point by gmin stepping from zero, with the plain Newton attempt before it skipped (failure note "Loop bench of the variant spent its time in a Newton attempt that never converged"). Code 127, the worst of the three at each corner, gives a phase margin of 81.3 deg and a gain margin of 19.4 dB at typical, 83.2 deg and 19.8 dB at slow_cold, and 78.4 deg and 19.1 dB at fast_hot. After a 10 us supply ramp with the trimmed code, I10 stays within 1% of its final value from 0.56 us, 0.07 us and 0.70 us after the ramp at typical, slow_cold and fast_hot. After a step of 16 codes and the step back it settles in 0.26 us, 0.29 us and 0.27 us, and the step changes I10 by 3.25%, 3.51% and 3.17%. After the power cycle, I10 is back within 1% of its value before it 0.46 us, 0.12 us and 0.70 us after the return ramp.

Trim search
~~~~~~~~~~~

The bench ``trim`` (``benches/trim.py``) runs the search as a production test would, at the corner's process and passives, 27 C and 3.3 V. It powers the macro up with vddd and the code first, then sets each trial code for 5 us and reads I10, averaged over its last 1 us, from the most significant bit down: a bit stays set while I10 stays above 10 uA. It then checks the four codes around the result and keeps the one whose I10 is nearest 10 uA, and holds that code through power-ups at the corner's own supply and temperature and at the other end or ends of -40 C to 125 C. The search is one ngspice run whose control block runs the whole procedure, so a mismatch sample keeps its draw through every trial. A mismatch sample of row trim_sigma, which signoff marks by its seed, holds the code at the corner's own temperature only, because that row reads nothing else. The deck runs with KLU, about a fifth faster than Sparse with the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Step beside the code (%)
     - I10 at the corner (uA)
     - I10 at the other ends (uA)
     - Largest error (%)
   * - typical
     - 60
     - 0.210
     - 9.9897
     - 9.9570 at -40 C, 9.9552 at 125 C
     - 0.448
   * - slow_cold
     - 12
     - 0.228
     - 9.9612
     - 9.9932 at 125 C
     - 0.388
   * - fast_hot
     - 115
     - 0.193
     - 9.9533
     - 9.9839 at -40 C
     - 0.467

The error stays under the 0.6% target at the three corners. Half a step (0.1%) comes from the code's resolution and the rest from the string's curvature and the core's drift, which leave I10 low at both ends of the range.

At slow_cold the 30 fixed-seed mismatch samples, each trimmed on its own (row ``trim_sigma``), found codes 8 to 13 and gave a trimmed I10 of 9.938 uA to 9.963 uA, a mean of 9.949 uA and a sigma of 0.068% of the mean, against the 0.2% of the row (``signoff run signoff/amris_trim.toml``). Their mean lies 0.12% under the 9.961 uA of the run without mismatch. In the sample set drawn before the bias block's start-up hold capacitor moved the draws, sample 12 stopped on the time step at 50 ns and came through at 20 ns (the failure note "Trim variant power-up stopped on the time step").

Code sweep
~~~~~~~~~~

The trim bench reads only the steps beside the code that it finds, so the bench ``codesweep`` (``benches/code_sweep.spice``) steps all 128 codes through the level shifters at the corner's own supply and temperature. It is one dc sweep in which each code starts from the last one's solution, so a shifter that cannot flip against its latch keeps its old state and shows as a flat or rising step. The codes go in Gray order, so that one shifter flips at each code, with three points between two codes, and the post reads the whole points and sorts them back by code (failure note "Code sweep at slow_cold found no operating point").

.. list-table::
   :header-rows: 1

   * - Corner
     - I10 at code 0 (uA)
     - I10 at code 127 (uA)
     - Smallest step (%)
     - Largest step (%)
     - Steps that do not fall
   * - typical
     - 11.431
     - 8.758
     - 0.184
     - 0.240
     - 0
   * - slow_cold
     - 10.241
     - 7.898
     - 0.180
     - 0.233
     - 0
   * - fast_hot
     - 12.773
     - 9.730
     - 0.188
     - 0.246
     - 0
   * - slow_cold, vdda 3.6 V
     - 10.243
     - 7.899
     - 0.180
     - 0.233
     - 0

The largest step is at code 0, where R_tap is smallest. In CI a sweep takes 74 s to 85 s at each corner.

Trim register
~~~~~~~~~~~~~

``amris_trim_reg`` holds a 7-bit shift register and the 7-bit code, both reset to 64 by rst_n. A two-stage synchroniser releases the reset, and the shift register and code take their asynchronous reset from its second stage, so the release reaches every flip-flop on a clock edge and the first two edges after rst_n rises shift nothing. sclk runs only while a tester writes, so the datasheet's load sequence gives those two pulses before the data (review finding D1). ``load`` is sampled on the same edge as ``sdi`` and copies the shift register into the code in one edge, so the code never passes through the intermediate values of a shift.

The testbench ``benches/logic/register_tb.sv`` compares ``trim`` and ``sdo`` after every edge with a reference model written in it, over 4000 clock periods of fixed-seed random shifts, loads, idle periods and resets at random points (mid-period, between edges), and runs the load sequence for codes 0, 2, 66 and 127 and four random codes, judged against the code itself rather than the model, with a readback of all seven bits on ``sdo``. It makes 8154 checks with no failure. The reset test ``benches/logic/reset_tb.sv`` holds every input unknown until the release, drives them at the release, and finds no cycle with an unknown bit on ``trim`` or ``sdo`` and the code 64 after 16 shifts without a load.

The flow (``flow/run.sh``) takes the RTL through the stock OpenROAD flow for ihp-sg13g2 with both standard-cell corners (slow 1.08 V and 125 C, fast 1.32 V and -40 C), a hold margin of 0.1 ns, clock-tree clusters of 8 (the Liberty's fanout limit), tracks of 0.48 um by 0.42 um, a global-route layer adjustment of 0.3 and filler cells without decaps. The SDC gives sclk 100 ns and 5% derating, inputs that change 5 ns to 30 ns after the rising edge, sdo needed 30 ns before the next edge and trim within half a period. The core is 54.7 um by 56.7 um, the smallest that the platform's power grid accepts, in a die of 89.3 um by 94.5 um. The run gives a worst setup slack of 49.13 ns at the slow corner, set by the trim outputs' budget, a worst hold slack of 0.13 ns at the fast corner, no routing or antenna violation, 54 cells and 1212 um2 of instance area. The stock reports give each path group's worst slack over both corners, so a hook in the final stage writes it for each corner alone (``flow/corner_slack.tcl``), and ``flow/report.py`` reads that and checks it against the flow's own metrics.

Mixed run
~~~~~~~~~

The bench ``mixed`` (``benches/mixed.py``) compiles the register and a wrapper with one input and one output vector (``benches/mixed_reg.sv``) with Icarus into its run folder, and runs them by d_cosim beside ``amris_trim`` on transistors. The tester's sclk, sdi, load and rst_n are PWL sources on vddd with 2 ns edges, the input bridge switches at half of vddd with 100 ps of delay, and the output bridge swings 0 to vddd with 300 ps edges into the same 1 kOhm and 1 pF pin drivers as the other benches. The run powers up with rst_n low, releases it after the vdda ramp with sclk stopped, gives the two release pulses and reads I10 at the reset code. It then runs the trim bench's search at the corner's own supply and temperature, each trial and each checked code written by seven data pulses and one load pulse at 10 MHz and read 5 us later, and loads the code found last. Before it prints a figure it checks that the pins read 64 after the reset, that they keep the last code while a new one is shifted in, and that after each load they read the code written with its most significant bit on sdo, because a missing compiled register leaves every output at 0 with no error.

.. list-table::
   :header-rows: 1

   * - Corner
     - I10 at the reset code (uA)
     - Code found
     - I10 after the last load (uA)
     - Settling after it (us)
   * - typical
     - 9.907
     - 60
     - 9.990
     - 0.34
   * - slow_cold
     - 8.908
     - 10
     - 10.007
     - 0.15
   * - fast_hot
     - 11.033
     - 113
     - 9.992
     - 0.45
   * - slow_cold, vdda 3.6 V
     - 8.910
     - 10
     - 10.008
     - 0.15

The codes differ from the trim bench's at slow_cold and fast_hot, because this search runs at the corner's temperature and the trim bench's at 27 C. The last load moves the code by at most three steps from the last code checked, so its settling is short.

Planted faults
~~~~~~~~~~~~~~

``signoff/amris_trim.toml`` plants each fault below in a copy and runs the row that must catch it. Twenty-three run in every ``signoff run``. Six run only with ``--release``: four whose runs take 10 minutes to two hours, mixed_string_fixed_long_i1, which repeats the run of mixed_string_fixed_long for the I1 row, and trim_startup_no_hold_settle, which repeats the run of trim_startup_no_hold for the settling row.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tree_select_swap
     - The select lines of the tree's first two levels exchanged at their level shifters
     - rows trim_step and trim_monotonic, and the code sweep's row code_monotonic_binding (32 steps that do not fall)
   * - tree_leaf_swap
     - Taps 30 and 31 joined to the tree's first level in exchanged order, far from every code that a search finds
     - the code sweep's rows code_monotonic_binding (one step that rises, codes 30 to 31) and code_step_binding (0.436%)
   * - string_fixed_long
     - The fixed part drawn too long, so the range misses 120 kOhm
     - rows trim_i10, trim_i1 and trim_code
   * - string_rhigh_as_rppd
     - The rhigh of the fixed part drawn as rppd
     - rows string_tc and trim_error
   * - shifter_input_vdda
     - A level shifter's input inverter on vdda instead of vddd
     - row trim_quiescent
   * - shifter_weak_pulldown
     - A level shifter's pull-downs drawn at the keepers' size, so a bit cannot flip the latch at the full supply
     - row trim_codestep, and the code sweep's row code_monotonic_binding (71 steps that do not fall)
   * - mixed_string_fixed_long, mixed_string_fixed_long_i1 (release)
     - The fixed part drawn too long, in the mixed run
     - rows mixed_i10_binding and mixed_i1_binding (the search ends at code 0 with 9.143 uA and 0.914 uA)
   * - reg_load_every_shift
     - The register copies the shift register into the code on every shift instead of on load
     - row logic_failures
   * - reg_no_code_reset
     - The code register without its reset
     - row reset_x_cycles
   * - reg_release_three_stages
     - Three synchroniser stages on the reset release instead of two
     - row logic_failures, through the load sequence
   * - flow_clock_fast
     - sclk constrained at 0.5 ns in the flow's SDC
     - row flow_setup_slack
   * - trim_startup_dead
     - The gate of the bias block's start-up kick on vdda, so the bias can rest at zero current
     - rows trim_final and trim_settle
   * - trim_startup_no_hold, trim_startup_no_hold_settle (release)
     - The start-up's hold capacitor on su left out of the bias block
     - rows trim_cycle_final_cold and trim_cycle_settle (1.6e-5 uA and 24 us at slow_cold)
   * - rnoise_noiseless
     - The rppd and rhigh of the noise bench replaced by ideal resistors without noise
     - rows rppd_noise and rhigh_noise
   * - code_low_bits_grounded (release)
     - The three lowest code inputs of the string wired to vssa in the macro
     - row trim_sigma
   * - trim_cc_wrong_fold (release)
     - Cc's top plate on the OTA's diode-side folding node, in the schematic and the layout of the core
     - rows trim_codestep_settle and trim_phase_margin
   * - trim_tail_dead (release)
     - The gate of the OTA's tail tied to vssa, in the schematic and the layout of the core
     - row trim_gain_margin

mixed_string_fixed_long_i1 failed its row in a whole ``signoff run signoff/amris_trim.toml`` made before it was marked for release (0.914 uA at slow_cold with vdda at 3.6 V). With ``startup_no_hold.patch`` applied to a copy, ``signoff sim signoff/amris_trim.toml trimsettle --corner slow_cold --samples 0`` read 24 us for trim_cycle_settle and 1.6e-5 uA for trim_cycle_final and trim_cycle_final_cold. The other four release faults were each seen to fail their rows once, in runs made for the purpose. With ``code_low_bits_grounded.patch`` applied to a copy, ``signoff sim signoff/amris_trim.toml trim --corner slow_cold --samples 30`` gave a trimmed I10 sigma of 0.68% of the mean, against the 0.2% of row trim_sigma. In the fault phase of a whole ``signoff run signoff/amris_trim.toml``, made before these faults were marked for release and stopped before its end, the core with Cc on the wrong folding node gave a phase margin of -76 deg to -65 deg at the three corners and a settling of 40 us after the code step at slow_cold, and the core with the tail dead failed the loop bench's operating-point check at typical (fb at 2.43 V) and slow_cold (fb at 0 V), so no margin was measured there; that fault's fast_hot run and its verdict were cut off when the run was stopped. ``signoff run --release`` on the configuration, which would run all four again, has not been run.
