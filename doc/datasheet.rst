patch-rectifier datasheet
=========================

patch-rectifier turns the 13.56 MHz carrier of a patch coil into a rectified supply (VRECT), a power-good flag (PGOOD) and a switched load supply (VOUT) on IHP SG13G2. It is built for a wearable patch that is woken in bursts, so it is designed around the time from RF onset to a clean PGOOD: 0.5 to 0.8 us at tt, and 0.4 to 1.1 us over the corners, at the lowest input of either range. Everything runs from VRECT, and no supply, clock or logic is needed from outside.

You connect the coil and its series tuning capacitor to rf1 and rf2, a storage capacitor to vrect, the load to vout, and a 1.2 V reference to vref. You choose the power-good range with the range strap.

Operation
---------

When RF arrives, the rectifier starts in its passive mode. Each PMOS switch is held one replica drop, less about 0.2 V, below VRECT, so it conducts forward with a small drop and no bias. The early bias, a current referenced to VREF, is valid about 60 ns after VRECT passes 1.2 V, and once VRECT passes 1.7 V it enables the active diodes, which are ready about 60 to 80 ns later. The beta-multiplier bias starts from VRECT, and the detector compares a tap of its resistor divider with VREF. PGOOD rises when VRECT passes the selected rising threshold and falls when VRECT drops under the falling threshold, which is 84 mV (1.6 V range) or 96 mV (2.4 V range) lower by design. PGOOD also enables the active diodes, so they never drop out while PGOOD is high.

The load switch connects VOUT to VRECT about 1.2 us after PGOOD rises (0.7 us at fast_hot, 1.8 us at slow_cold), and VOUT rises over about 1 us, so a 2 mA load is carried 1.2 to 2.8 us after RF onset (power_up, 1.6 V range at 3.0 V peak). When PGOOD falls, the load switch opens at once. When RF is removed under load, a detector that needs no bias pulls PGOOD low before VRECT has fallen to 1.2 V.

Above about 2.6 V of VRECT the shunt limiter clamps the storage. A comparator that needs no bias arms it, so it also catches a 5 V peak onset. Once armed, the shunt's gate follows VRECT within the carrier cycle, and its error amplifier holds the cycle mean of VRECT near 2.7 V at 5 V peak, above the 2.4 V range's rising threshold. The amplifier compares its divider tap with VREF on a balanced pair, so its level does not move with its bias, and its loop keeps 63 deg of phase margin or more from 1 mA to 48 mA of shunt current over process, passives and temperature (doc/limiter_grid.rst). While the shunt conducts, the rectifier's large PMOS segments are driven as well.

Ports
-----

======  =========  ================================================================================
Port    Direction  Function
======  =========  ================================================================================
rf1     inout      coil terminal, 2.2 V to 5 V peak differential with rf2
rf2     inout      coil terminal
vrect   output     rectified supply; connect the storage capacitor here
vout    output     load supply, VRECT through the load switch about 1.2 us after PGOOD rises
pgood   output     high (VRECT level) while VRECT is above the selected threshold; drives 50 fF
range   input      strap: vss selects the 1.6 V range, vrect selects the 2.4 V range
vref    input      1.2 V reference through 10 kohm, present before RF onset
vss     supply     ground and substrate
======  =========  ================================================================================

Operating conditions
--------------------

The figures in this datasheet hold under these conditions, which are also those of the testbenches.

=========================  ==========================================================================
Condition                  Value
=========================  ==========================================================================
Carrier                    13.56 MHz, 2.2 V to 5 V peak source amplitude
Coil and tuning            4.7 uH with 20 ohm of series loss, tuned by 29.31 pF in series (Q of 20)
Storage on vrect           200 pF
Load on vout               up to 2 mA (1.2 kohm at 2.4 V), with 100 pF of decoupling
Reference                  1.2 V through 10 kohm
VRECT                      1.6 V to 3.5 V in operation
Temperature                -20 C to 85 C
=========================  ==========================================================================

Because the tuning capacitor is in series, the open-circuit amplitude at the rectifier equals the source amplitude. Under load the coil and switch drops lower VRECT, so each range needs more than its minimum input to hold a load. The holding amplitude below is the lowest source amplitude at which VRECT stays at the falling threshold with 2 mA drawn through the load switch, from the model's rectifier table with the active switches.

=========  ===============  ===============
Corner     1.6 V range      2.4 V range
=========  ===============  ===============
tt         2.41 V peak      3.19 V peak
slow_cold  2.44 V peak      3.26 V peak
fast_hot   2.42 V peak      3.27 V peak
=========  ===============  ===============

These figures come from the model runs of ``make bursts`` on commit da94f9c, on the circuit before the segmented high side, and have not been renewed for it. By the model, the 1.6 V range does not hold 2 mA at its 2.2 V minimum, so plan on about 2.5 V peak for it and 3.3 V peak for the 2.4 V range, or draw less current. The transistor runs agree for the 2.4 V range, which holds 2 mA at 3.3 V peak and chatters at 3.0 V peak.

Below the holding amplitude PGOOD rises unloaded, the load pulls VRECT under the falling threshold after each release, and the load switch's release delay paces the cycle. The 2.4 V range at 3.0 V peak does exactly that (doc/power_up_high.rst), and at 3.3 V peak it releases once and holds. That record was made with the earlier release delay of about 5 us and has not been renewed, so with the present delay of about 1.2 us expect the cycle to repeat several times faster.

Results
-------

The table gives every row of the specification and of the project's own configuration (own) at each corner: tt at 27 C, slow_cold (ss, -20 C, worst-case passives) and fast_hot (ff, 85 C, best-case passives). A range is the spread over 20 fixed-seed mismatch samples. The netlist column says what the figure comes from. Extracted means the whole circuit with the power-good detector extracted from its layout (each coupling under 1 fF moved to ground) and every other block on its schematic with estimated wire loads. Schematic means a block testbench without the detector. Model means the Python model of the next sections.

Each figure is in the unit of its limit, and every figure comes from the CI run of commit b580ad8. That run ended with every missed row on the pending list, and the drawn detector signed off alone.

.. list-table::
   :header-rows: 1
   :widths: 22 18 11 11 11 14 13

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Netlist
     - Status
   * - startup_low
     - at most 10 us
     - 0.522
     - 0.674
     - 0.395
     - extracted
     - met
   * - startup_high
     - at most 10 us
     - 0.804
     - 1.081
     - 0.679
     - extracted
     - met
   * - function_typical
     - at least 1.6 V
     - 1.865
     - -
     - -
     - extracted
     - met
   * - function
     - at least 1.6 V
     - 1.865
     - 1.847
     - 1.864
     - extracted
     - met
   * - pce
     - at least 65 %
     - 83.93
     - 81.97
     - 84.61
     - extracted
     - met
   * - pce_typical_stretch
     - at least 75 % (stretch)
     - 83.93
     - -
     - -
     - extracted
     - met
   * - rise_low
     - 1.536 to 1.664 V
     - 1.616
     - 1.619
     - 1.615
     - extracted
     - met
   * - rise_high
     - 2.304 to 2.496 V
     - 2.417
     - 2.416
     - 2.416
     - extracted
     - met
   * - rise_low_mismatch
     - 1.536 to 1.664 V
     - 1.610 to 1.622
     - 1.612 to 1.625
     - 1.608 to 1.620
     - extracted
     - met
   * - rise_high_mismatch
     - 2.304 to 2.496 V
     - 2.407 to 2.428
     - 2.407 to 2.428
     - 2.407 to 2.427
     - extracted
     - met
   * - hysteresis_low
     - 50 to 150 mV
     - 112.98
     - 117.61
     - 106.44
     - extracted
     - met
   * - hysteresis_high
     - 50 to 150 mV
     - 129.18
     - 127.88
     - 127.74
     - extracted
     - met
   * - vrect_max
     - at most 3.5 V
     - 3.053
     - 3.092
     - 2.993
     - extracted
     - met
   * - limiter_stability
     - at least 45 deg
     - 72.50
     - 73.69
     - 72.55
     - schematic
     - met
   * - iq
     - at most 10 uA
     - 8.696
     - -
     - -
     - extracted
     - met
   * - bias_start
     - at most 1 us
     - 0.168
     - 0.176
     - 0.162
     - schematic
     - met
   * - model_agreement
     - at most 15 %
     - 15.35
     - 22.34
     - 8.09
     - model against extracted
     - missed at tt, slow_cold, listed
   * - pgood_fall_stretch
     - at most 2 us (stretch)
     - 0.189
     - 0.170
     - 0.192
     - extracted
     - met
   * - passive_low (own)
     - at least 1.7 V
     - 2.183
     - 2.470
     - 1.834
     - schematic
     - met
   * - passive_high (own)
     - at least 2.5 V
     - 2.890
     - 3.124
     - 2.669
     - schematic
     - met
   * - gate_stress (own)
     - at most 3.3 V
     - 3.913
     - 3.951
     - 3.901
     - extracted
     - missed at tt, slow_cold, fast_hot, listed
   * - shunt_leakage (own)
     - at most 20 uA
     - 3.5e-05
     - 6.6e-08
     - 0.0083
     - schematic
     - met
   * - load_switch_drop (own)
     - at most 50 mV
     - 18.92
     - 20.56
     - 18.41
     - schematic
     - met
   * - hold_low (own)
     - at most 1.6 V
     - 554 s
     - 463 s
     - 532 s
     - extracted
     - 457 s
   * - gate_stress_startup (own)
     - at most 3.3 V
     - 3.523
     - 3.559
     - 3.388
     - extracted
     - missed at tt, slow_cold, fast_hot, listed
   * - vrect_envelope (own)
     - at most 0.1 V
     - 0.00101
     - 0.00058
     - 0.00014
     - extracted
     - met
   * - brownout (own)
     - at least 1.0 V
     - 1.261
     - 1.243
     - 1.245
     - extracted
     - met
   * - onset_startup_high (own)
     - at most 0.6 us
     - 0.691
     - 0.932
     - 0.477
     - extracted
     - missed at tt, slow_cold, listed
   * - vout_ready (own)
     - at most 3 us
     - 1.683
     - 2.666
     - 1.162
     - extracted
     - met
   * - pgood_response (own)
     - at most 0.1 us
     - 0.833
     - 1.140
     - 0.567
     - extracted
     - missed at tt, slow_cold, fast_hot, listed
   * - clamp_light_spread (own)
     - at most 0.1 V
     - 0.146
     - 0.022
     - 0.172
     - extracted
     - missed at tt, fast_hot, listed
   * - clamp_light_vrect_max (own)
     - at most 3.5 V
     - 3.018
     - 3.044
     - 2.946
     - extracted
     - met
   * - clamp_light_pgood (own)
     - at most 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - clamp_trip_spread (own)
     - at most 0.1 V
     - 0.028
     - 0.019
     - 0.040
     - extracted
     - met
   * - clamp_trip_vrect_max (own)
     - at most 3.5 V
     - 2.895
     - 2.990
     - 2.889
     - extracted
     - met
   * - clamp_trip_pgood (own)
     - at most 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - rise_low_extracted
     - 1.536 to 1.664 V
     - 1.610 to 1.622
     - 1.612 to 1.625
     - 1.608 to 1.620
     - extracted, full
     - met

The rows marked listed are not met and stand in signoff/pending with their reasons. At 5 V peak the largest gate-drain voltage of the rf devices is 3.91 V at tt, 3.95 V at slow_cold and 3.90 V at fast_hot against the 3.3 V rating of sg13_hv devices (gate_stress), and 3.39 V to 3.56 V during start-up (gate_stress_startup). The cause is the active diode's turn-off, which comes 5 to 7 ns after the current zero, so at each commutation the rising rf node passes VRECT by about 1 V. With 2 mA the rating is already exceeded in steady operation at the holding amplitudes, at 3.3 V peak in the 2.4 V range and, at slow_cold, at 2.5 V peak in the 1.6 V range. The model's start-up in the 1.6 V range comes 15.3% early at tt and 22.3% early at slow_cold against the transistors, and agrees within 8.1% at fast_hot (model_agreement). The 2.4 V range's PGOOD after a 5 V onset takes 0.69 us at tt, 0.93 us at slow_cold and 0.48 us at fast_hot against the 0.6 us of onset_startup_high, most of it in the detector's response. PGOOD answers 0.40 to 1.14 us after VRECT crosses its rising threshold on a start-up towards a plateau 50 mV above it (pgood_response), against the 0.1 us that the product's start-up time needs.

Limiter at 5 V peak
-------------------

At 5 V peak the rectifier delivers more than any load draws, and the shunt limiter takes the rest. After the onset peak of 3.05 V at tt and 2.99 V at fast_hot, VRECT settles with a lowest cycle mean of 2.70 V and 2.74 V, troughs of 2.55 V and 2.57 V and peaks of 2.82 V and 2.86 V (tt and fast_hot, limit bench of the CI run), so PGOOD of either range holds. Below 5 V peak the clamp holds across the clamp flag's trip, which lies near 4 mA of shunt current, between about 4.0 V and 4.6 V peak. At 4.2 V peak in either range the cycle means of VRECT stay within 0.028 V, 0.019 V and 0.040 V of each other at tt, slow_cold and fast_hot, VRECT peaks at 2.99 V at most and PGOOD never falls (clamp_trip of the CI run of commit b580ad8). From 4.0 V to 4.6 V peak the clamp_sweep testbench of ``make crossings`` steps the input by 0.1 V at tt and fast_cold, and clamp_light and clamp_trip run at the fast crossings there too, but that record has not yet been made on this circuit (signoff/pending records_renewal). At the lightest clamp, 3.3 V peak in the 1.6 V range, the shunt carries well under 1 mA and the cycle means of VRECT wander at about 3 MHz by 0.146 V at tt and 0.172 V at fast_hot (0.020 V at slow_cold), while VRECT peaks at 2.92 V at most and PGOOD stays high (clamp_light of the same run, signoff/pending clamp_light_spread). At 3.6 V peak in the 2.4 V range the cycle means hold within 0.040 V. At slow_cold the clamp holds for about 4 us, and then the large PMOS segment turns off after its current has reversed, VRECT falls to about 1.4 V in every half cycle, and its cycle mean sits near 2.5 V with peaks up to 2.90 V (signoff/pending, clamp_slow_cold). Do not rely on the 2.4 V range's PGOOD at 5 V peak in a slow and cold part. In steady clamp the shunt sinks 16 to 18 mA on average, 44 to 49 mW, over the last 2 us of the limit bench's 0 degree onset run (read from its waveform), and the coil current, pi/2 times the rectified current, peaks near 25 to 30 mA. Size the coil's supply for that overload current, and route the shunt's vss return for it. The clamp needs no bias, so it acts from the first carrier cycles, and it stays off while VRECT is below its level, so it draws only 25 uA to 47 uA during a start-up ramp (limiter_block).

Start-up
--------

.. image:: startup_tt.png

The plot shows VRECT and PGOOD from RF onset at each range's minimum input, with no load. It comes from the startup bench at tt of the CI run of commit 25aaefb, on the whole circuit with the extracted detector, drawn by bench/plot_startup.py (``make plots``). VRECT passes the 1.6 V threshold about 0.2 us after onset. PGOOD follows once the detector's bias has started and its comparator has decided, about 0.3 us later. In the 2.4 V range the active diodes take over at the 1.7 V hand-over level, VRECT overshoots to about 3 V, where the clamp catches it, and PGOOD rises at 0.86 us.

.. image:: model_curves.png

These curves were made on the circuit before the segmented high side and have not been renewed for it (signoff/pending, records_renewal). The left plot gives the start-up time against the source amplitude, from the model at tt, with the transistor start-up of the same model run at each range's minimum input. A larger amplitude raises the passive level and with it the comparator's overdrive, so start-up shortens to about 0.27 us (1.6 V range) and 0.6 us (2.4 V range) at 5 V peak, where the limiter holds VRECT near 3 V. The right plot gives the rectifier's efficiency at VRECT 2.4 V against the load current, from the model's table of the active switches at tt. Both come from the model run of ``make curves`` on commit da94f9c. The efficiency comes from the table of the active switches, whose rows below about 1 mA of loop current did not settle (doc/failures.rst), so the curve starts at 1 mA of load. At 2 mA it reads 83.6%, where the pce bench gives 83.66% on the transistors.

Thresholds
----------

.. image:: thresholds_temperature.png

The plot gives the four thresholds of the extracted detector against temperature at each process corner, from the pgood testbench of ``make curves`` on commit da94f9c. The testbench ramps VRECT at 10 mV/us, so the rising threshold reads about 15 mV above the static one and the hysteresis a little wider. The thresholds move by a few mV over process and temperature, because both the divider ratio and the comparator's reference are ratios of matched devices.

Threshold yield
---------------

The model draws 10^5 detectors with the comparator's offset and the divider's mismatch, each taken from 20 fixed-seed mismatch samples of the extracted detector, and with the comparator's noise. The noise is an estimate from a .noise run, because ngspice has no noise in transient, and it adds under 0.11 mV rms. Every threshold falls within the specification's 4% in all draws at every corner, and the largest 3-sigma spread is about 0.6% (2.4 V range). doc/yield.rst gives the figures of each corner and the run.

.. image:: yield.png

Burst train
-----------

The burst train below was run on the circuit before the segmented high side (commit da94f9c) and has not been renewed for it. The model runs a duty-cycled burst train of 10^4 bursts in each range at tt: 200 dies, each woken 50 times. Each burst drives the coil for 20 us at an amplitude drawn evenly from the range's minimum to 5 V peak, and the gap before the next burst is drawn from 1 to 100 us on a log scale. The 2 mA load is released after the load switch's delay and dropped when PGOOD falls, and each die's thresholds carry one draw of offset and divider mismatch, with noise on top.

=========  ===========  ======  =====  ===============  ================
Range      At or above  Missed  False  Median start-up  Longest start-up
           holding
=========  ===========  ======  =====  ===============  ================
1.6 V      9254         0       0      0.26 us          0.63 us
2.4 V      9018         0       0      0.56 us          0.79 us
=========  ===========  ======  =====  ===============  ================

No burst at or above the holding amplitude missed its power-good, and no PGOOD rose below the specification's lowest rising threshold or stayed high below 1.0 V. The bursts below the holding amplitude gave PGOOD edges as the load was released and dropped, paced by the release delay. A burst that wakes while the storage still holds charge starts from there, so the median start-up is shorter than the start-up from rest. The plot gives the distributions of start-up time and of VRECT at each wake. Note that VRECT at a wake can read high in the model, because the model's passive level creeps upward after the power-good decision (see The model below). doc/bursts.rst gives the full counts and the run.

.. image:: bursts.png

The model
---------

The model is Python in model/, with its parameters taken from block runs at the same corner. Its rectifier is a table of the input fundamental (in phase with the loop current and in quadrature) and the DC output against VRECT and loop current, measured through the coil network at a held VRECT, with the passive gates held at 0, 0.3 and 0.6 V below their holds. Each passive gate's hold is a state of the model, charged by its replica into the hold capacitance as block runs of the hold chain give them, and the loop reads the table at the hold's present lag. The storage is filled beside the IP's own capacitance and start-up current at VRECT, also from a block run. Its start-up integrates the averaged loop, 2L dI/dt = A - Rcoil I - V1 and C dVRECT/dt = Idc - Iload, with the loop current as a phasor against the source. The switches follow the passive table until VRECT passes the hand-over level, and the active table from the drivers' ready delay on, as the early bias sequences them. The detector is its four thresholds, the lag of its divider and the comparator's delay against overdrive, all from block runs, plus the offset and noise used by the yield and the burst train. The model bench (``python3 -m model.agree``) runs these block runs and the transistor start-up of both ranges at each corner, and prints the start-up error.

Note that the model's passive level is right only up to the power-good decision. The passive switch's gate settles over microseconds, which a table cannot hold, so after about 1 us the model's VRECT keeps rising on a passive input where the transistors level off (doc/failures.rst, Model). On the circuit before the segmented high side the start-up time agreed within 8.3% at every corner. On the present circuit the passive gate holds lag VRECT by up to 0.9 V in the first 0.25 us, which the hold state now carries. The model still comes early in the 1.6 V range, by 15.3% at tt and 22.3% at slow_cold, and agrees within 8.1% at fast_hot (model bench of the CI run of commit b580ad8). In the second to fourth carrier cycles its table gives about 1.5 times the charge that reaches the storage in the transistors. This row is listed in signoff/pending.
