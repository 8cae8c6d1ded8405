Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in it worked concrete cases through the plan by hand, and each fault below was then checked against the plan and the kit. The plan carries every fix. A second review of the plan found two more cases (A and B). The review of the first cut found cases 12 to 16, the review of the drawn detector and the model found cases 17 to 23, and the review of the segmented high side found cases 24 to 32, entered at the end of the table. Cases 24 and 28 to 31 are planned and not built yet. Cases 18 and 19 (detector response and time to VOUT) are still open and are listed in signoff/pending.

The figure column gives the result at the typical corner, from the runs named in the README's results table, where a bench prints one; cases 17, 20 to 26 and 32 give it at tt, slow_cold and fast_hot or at their crossings, in that order. A dash means that no bench gives a figure for the case yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure at tt
   * - 1
     - At 5 V peak the tank fills the storage within a few carrier cycles and VRECT passes 3.3 V about 80 ns after onset, long before a bias-fed limiter can act.
     - serious
     - A bias-free clamp path turns the shunt on within 3 ns and the error amplifier only trims the level. The shunt is sized for 40 mA at ss and -20 C.
     - limit bench from rest at 0 and 90 degrees and on restart from 2.5 V, every corner
     - vrect_max_v 3.05 V; VRECT never passed 3.3 V, so no clamp delay is printed (limit)
   * - 2
     - The limiter loop was to be checked on a resistive plant. Seen from the shunt, the tank is 11.6 uH in series with the loop resistance, which resonates with 200 pF at 3.3 MHz.
     - serious
     - The loop bench feeds the limiter through that series L and R. The clamp gives at least 4 mS of in-cycle conductance from 1 to 30 MHz.
     - limiter_loop bench at 1 mA and 20 mA sink, every corner
     - margin 72.5 deg, the smallest of 1 to 48 mA with no load and of 1 mA and 48 mA with 2 mA (limiter_loop)
   * - 3
     - Start-up was budgeted on a voltage envelope with a 0.47 us time constant. The series tank is a current source, so the storage fills in 0.1 to 0.3 us.
     - serious
     - The budget and the model use the averaged loop with the loop current as a state, the loop current as a phasor against the source, with V1, its quadrature part and the DC output taken from a rectifier table measured through the coil network.
     - model_agreement row at every corner (model bench), and the test ``test_averaged_loop_follows_the_transient`` in tests/test_model_loop.py, in which the averaged loop matches a cycle-by-cycle transient of the bench's source network into an ideal bridge, storage and load, unclamped and with a fixed clamp, within 10%
     - start-up error 19.8% (model bench, tt), missed and listed: the passive gate holds lag VRECT during the first 0.25 us, which the table does not see
   * - 4
     - With plain PMOS diodes, passive VRECT at 2.2 V peak and ss -20 C is 1.05 to 1.24 V, below the 1.6 V threshold, so low-range start-up stalls.
     - serious
     - Threshold-compensated passive mode. Each switch gate is held one replica drop, less about 120 mV, below VRECT.
     - rectifier_block bench (passive VRECT at 2.2 V peak, 32 uA), startup bench at every corner
     - 2.18 V at 2.2 V peak, 2.89 V at 3.0 V peak (rectifier_block)
   * - 5
     - At low VRECT the comparator is too slow, so late turn-off returns more charge than each half cycle delivers.
     - serious
     - The delay table gets a second sizing point at the hand-over level, ss and -20 C. The active diodes run above the 1.7 V hand-over level, while PGOOD is high and while the clamp flag is high (see cases B and 23).
     - active_diode delay table (make tables), startup bench at slow_cold
     - 6.85 ns at 2.4 V (delay table), against 2 ns, missed
   * - 6
     - The ripple was budgeted at half its value and the average, not the peak, was regulated.
     - moderate
     - The limiter regulates the peak with the clamp's in-cycle conductance. Ripple is budgeted at 39 V/A on 200 pF.
     - limit bench over a settled window of 5 us, every corner
     - vrect_max_v 3.05 V (limit)
   * - 7
     - sg13_hv gates are rated for 3.3 V only at L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and rf peaks above VRECT.
     - moderate
     - Every device uses at least those lengths. The whole-circuit benches print the largest gate voltage.
     - stress_v of the startup and limit benches, every corner
     - stress_v 3.91 V (limit), 3.52 V (startup)
   * - 8
     - An NMOS-input amplifier cannot pull the shunt gate below about 0.68 V, which leaks about 0.18 mA at ff and 85 C.
     - moderate
     - The amplifier's output stage pulls the shunt gate to vss whenever the tap is below VREF.
     - limiter_block bench (shunt leakage), pce at fast_hot, iq at tt
     - 35 pA (limiter_block, shunt_leak_ua)
   * - 9
     - The 2.4 V range cannot hold 2 mA at its 3.0 V minimum, so PGOOD and the load chatter.
     - moderate
     - The datasheet gives each range's holding amplitude, from the model at every corner. The load switch releases about 1.2 us after PGOOD and opens at once when it falls, and every release waits the full delay.
     - load_switch_block bench, power_up bench (PGOOD edges), the two 2.4 V range runs of `make power-up-high`, recorded in doc/power_up_high.rst, and the holding amplitudes of the model records (`make bursts`)
     - release 1.15 / 1.80 / 0.67 us, drop 18.9 / 20.6 / 18.4 mV at 2 mA (load_switch_block, tt / slow_cold / fast_hot, signoff sim outside CI)
   * - 10
     - Kit resistors and capacitors as bench loads move by about 10% with the corners, and the iq bench left RANGE open.
     - moderate
     - Bench loads are exact ideal elements. The iq bench ties RANGE to vss. The pce bench prints the load current.
     - pce (iload_ma), iq
     - 2.00 mA (pce), iq 8.65 uA (iq)
   * - 11
     - The CPU estimate was low by 2.5 to 4.5 times.
     - moderate
     - A per-bench CPU table, start-up runs stopped once their figures are decided, a seeded pce search of at most three steps.
     - CPU times of the CI run in the README
     - see README
   * - A
     - At 5 V peak with VRECT held to 3.3 V, the rf node peaks 0.3 to 0.4 V above VRECT and drives the opposite NMOS gate to about 3.6 V.
     - serious
     - Not fixed yet. The limiter now holds the peak of VRECT near 2.8 V at 5 V peak (case 22), and the rf node still passes VRECT by about 1 V at each commutation (case 17).
     - gate_stress row of the project's own (stress_v of the limit bench at most 3.3 V), every corner, pending
     - stress_v 3.91 V against 3.3 V, missed (limit)
   * - B
     - In the 1.6 V range with 2 mA at VRECT 1.62 V, the plan's 1.7 V hand-over returns the diodes to passive mode while PGOOD is high, VRECT collapses and the load cycles.
     - serious
     - The active diodes are enabled by PGOOD as well as by the hand-over level, so they never drop out while PGOOD is high. Their delay is sized at the 1.7 V hand-over level.
     - hold_low bench and the project's hold_low row: 2 mA through the load switch while the input falls slowly, lowest cycle-mean VRECT with PGOOD still high at most 1.6 V, every corner. The delay at 1.7 V is the table's second sizing point (7.90 ns at ss and -20 C against 4 ns, missed and listed).
     - lowest held VRECT 1.445 V, against at most 1.6 V (hold_low)
   * - 12
     - At 5 V peak the rf nodes overstress the rectifier's gate oxides. The cross-coupled NMOS sees the whole rf swing from gate to drain, and the late turn-off of the active diode spikes rf at each commutation.
     - serious
     - The stress figure takes the largest \|Vgs\| and \|Vgd\| of every device on an rf node. Switches of about 8 ohm together, a faster turn-off path and four times the shunt's in-cycle conductance were tried and none met 3.3 V. The architecture then changed (case 17), which lowered the stress but not under 3.3 V. Open and listed.
     - gate_stress row on the limit bench and gate_stress_startup row on the startup bench, every corner
     - stress_v 3.91 V (limit) and 3.52 V (startup) against 3.3 V, missed
   * - 13
     - The whole circuit oscillates at the 3.1 MHz envelope resonance after the load is released at ff and 85 C.
     - serious
     - The comparator's built-in early trip (15 uA against 8.4 uA) put its trip about 0.1 V above VRECT at ff and 85 C, which is the switch drop at light load, so it cut the switch off in mid-conduction and the output current rose with VRECT. The sink is now 10 uA and the early trip a few tens of mV.
     - function and pce at every corner, and the vrect_envelope row (peak-to-peak of the cycle-mean VRECT over the last 2 us of power_up, at most 0.1 V)
     - vout_min 1.86 V, envelope 0.66 mV (power_up), pce 83.4% (pce)
   * - 14
     - PGOOD follows VRECT down when VRECT collapses under 2 mA after RF removal, so the load switch stays closed.
     - serious
     - A bias-free brown-out detector compares VRECT with VREF plus a PMOS drop less an NMOS drop and pulls PGOOD low at 1.35 to 1.42 V. Its inverter runs from an RC-held copy of VRECT.
     - rf_removal bench with its load through the load switch, and the brownout row (VRECT when PGOOD is low, at least 1.0 V), every corner
     - 1.25 V with the extracted detector (rf_removal)
   * - 15
     - CI took 38 to 40 minutes before any layout or model.
     - moderate
     - Start-up, power-up, hold and removal runs stop once their figures are decided, the start-up ranges and limit runs are parallel jobs, and the whole circuit carries the extracted detector with its small couplings moved to ground. The load switch releases about 1.2 us after PGOOD, the pce bench decides in one run, and the model bench reads the startup bench's transistor runs. The power-up and RF removal share one run, the block benches' development runs are out of CI, and the configurations solve with KLU, which removed the sparse solver's fill-in at slow_cold.
     - CPU table of the README, from the CI run
     - 74 minutes (CI run of 592cfed, README, CPU time), missed against 30
   * - 16
     - A shunt on the rf nodes was proposed for case 12. It makes the rf swing soft, so the coil current rises to 60 to 105 mA and VRECT settles near 4 V.
     - serious
     - Rejected. The shunt stays on VRECT behind the rectifier.
     - vrect_max and gate_stress on the limit bench, limiter_stability at 1 and 48 mA with no load and with 2 mA, every corner
     - vrect_max 3.05 V (limit), margin 72.5 deg (limiter_loop)
   * - 17
     - The first-cut rectifier cannot be brought under 3.3 V at 5 V peak. The off gate sits at VRECT, so the series-tuned source drives each rising rf node until its comparator fires, and the switch drops add to a VRECT peak of 3.1 V.
     - serious
     - The high side is segmented: a 160 um active PMOS for light load, a 2400 um segment driven only while the limiter's clamp flag is high, and a 320 um passive PMOS at the threshold-compensated hold beside them, on a 1000 um NMOS pair. A switched comparator sink moves the turn-off ahead while the large segment runs. The stress is still over 3.3 V: the turn-off comes 5 to 7 ns after the current zero at 70 mA (commutation), and the rising rf node then passes VRECT by about 1 V until the off-gated large segment conducts as a MOS diode. The passive PMOS does not bound this overshoot. Open and listed.
     - gate_stress and gate_stress_startup rows, the limit bench's 2.4 V range onset, pce, function and vrect_envelope at every corner; the commutation bench; the planted fault of the large segments wired to the small segments' gates, caught by passive_low
     - stress_v 3.91 / 3.95 / 3.92 V (limit) and 3.52 / 3.56 / 3.39 V (startup), missed; pce 84.0 / 82.0 / 84.6% (pce), CI run of 7c092a1
   * - 20
     - At a 5 V onset the clamp overshoots and then holds the storage down: VRECT peaked at 3.04 V and its cycle mean fell to 1.49 V with the shunt still sinking, so the 2.4 V range's PGOOD waited for the recovery.
     - serious
     - The shunt gate is held at vss until a comparator that needs no bias arms it. Once armed, a 1:1 mirror of the reference side's current pulls the mirror node up as soon as the tap is back under VREF, so no charge is held on the shunt gate after the first peak.
     - onset_startup_high row (2.4 V range onset of the limit bench, at most 0.6 us), every corner; the clamp's cycle mean and trough printed by the limit bench
     - onset_startup_high 0.69 / 0.93 / 0.48 us, missed at tt and slow_cold; lowest steady cycle mean 2.70 / 2.49 / 2.74 V (limit, CI run of 7c092a1); at slow_cold the clamp collapses each half cycle from about 4 us after onset (clamp_slow_cold, listed)
   * - 21
     - The passive devices cannot carry the 5 V overload, and the active switches came too late to, because their bias arrived about 0.5 us and their ready wait 1.7 us after the clamp fired.
     - serious
     - The early bias, a 0.5 uA current from VREF through rppd, is valid about 60 ns after VRECT passes 1.2 V. The active diodes are ready 55 to 85 ns after their enable, which comes at the hand-over level of 1.7 V, from PGOOD or from the clamp flag.
     - gate_stress and gate_stress_startup; vrect_envelope, pce and function at every corner; the early_bias_block bench (bias valid time, hand-over levels)
     - bias valid 58 / 64 / 53 ns, hand-over 1.70 V rising and 1.62 V falling at every corner (early_bias_block); envelope 0.0009 / 0.0007 / 0.0002 V (power_up, CI run of 592cfed)
   * - 22
     - A 2.7 V peak over a 2.55 V mean needs about 170 mS of in-cycle shunt conductance; a capacitive drive that strong also couples the start-up ramp into the shunt.
     - serious
     - A 4000 um shunt whose gate follows VRECT through 35 pF of cap_cmim once armed, and is held at vss while not, so the start-up ramp draws at most 27 to 48 uA. The loop bench runs at 1 mA and 48 mA with R' of 31 ohm. The high side carries only 15 to 18 mA of shunt current in steady clamp, so the 80 mA point of the plan was checked on a DC sweep only (74 mA at Vgs 1.1 V, ss and -20 C).
     - vrect_max and limiter_stability at every corner, the limit bench's clamp levels, passive_low and startup (shunt dead during start-up), the limiter_onset bench (outside CI)
     - vrect_max 3.05 / 3.09 / 2.99 V (limit), margin 72.5 / 73.7 / 72.6 deg (limiter_loop), CI run of 7c092a1; at slow_cold the clamp collapses from about 4 us after onset (clamp_slow_cold, listed)
   * - 23
     - The 2.4 V range's start-up rested on its passive plateau, because its active diodes were enabled only by PGOOD or the clamp.
     - serious
     - The early bias enables the active diodes at the 1.7 V hand-over level in both ranges.
     - startup_high, passive_high and the threshold mismatch rows, every corner
     - startup_high 0.86 / 1.19 / 0.69 us (startup), passive_high 2.89 / 3.12 / 2.67 V (rectifier_block)
   * - 24
     - Each active diode decides 2 to 7 ns late on both edges. At 70 mA and slow_cold the switch turns off 6.5 ns after the current zero with 37 mA flowing backwards, the opposite rf node rises about 1.2 V above VRECT, and in the whole circuit VRECT falls to 1.41 V every half cycle and peaks at 3.549 V.
     - serious
     - Planned: both edges timed, the turn-off anticipated by the decision delay held as a time and tracked from the sign of rf - VRECT after each turn-off, per segment, and the turn-on pre-driven and gated on the opposite NMOS being off. Not built yet.
     - gate_stress, gate_stress_startup, vrect_max, onset_startup_high and clamp_slow_cold, listed; commutation rows of the project's own once the commutation bench becomes a row bench
     - vrect_max 3.05 / 3.09 / 2.99 V, stress_v 3.91 / 3.95 / 3.92 V (limit, CI run of 7c092a1), stress missed
   * - 25
     - The model's start-up came 19 to 20% early at every corner once the passive holds came, because the holds start at vss and lag VRECT by up to 0.9 V in the first 0.25 us, which a table measured with settled holds does not see.
     - serious
     - The hold is a state of the model, from block runs of the hold chain (replica current, node capacitance and coupling, the replica gate as a second state), and the rectifier table is measured at 0, 0.3 and 0.6 V below the hold, read at the hold's present lag. The IP's own capacitance at VRECT and the drivers' ready delay on a rising VRECT were added from block runs too.
     - model_agreement at every corner; tests/test_model_hold.py against a transistor run of the hold chain on a start-up ramp, within 10%
     - startup error 15.66 / 23.15 / 8.06% (model, CI run of 7c092a1), missed at tt and slow_cold; hold test within 5.3% of the hold chain run
   * - 26
     - CI took 74 to 86 minutes, with one corner at about 13,000 CPU seconds summed over its runs, within 35 minutes of CI's 2-hour limit.
     - serious
     - The model's table from seven shorter runs, one per VRECT level with every hold offset, the limit bench's 90 degree and restart runs ended once their onset peaks have passed, the power-up run ended once PGOOD is low after the removal, the start-up runs ended 0.3 us after PGOOD has held through the hand-over; every bench prints its CPU seconds.
     - the README's CPU table from each issue's CI run; ci_time on the pending list while CI takes over 30 minutes
     - 23 minutes, 2278 / 2551 / 2072 CPU s a corner (CI run of 7c092a1); pce at slow_cold 449 s against 400 s
   * - 27
     - The records outside CI (crossings, 2.4 V range power-up, burst train, model curves) describe the circuit before the segmented high side.
     - moderate
     - Each record is renewed by its make target once the circuit of case 24 holds. The crossings record was renewed on the present circuit.
     - the records, each naming its commit; records_renewal, listed
     - crossings renewed on eb04522; the other records still on da94f9c and ff50b3b
   * - 28
     - A turn-off offset held as a voltage and moved in fixed steps needs about 2 us to acquire after a 5 V onset, while the onset's current reaches 46 mA within 0.5 us, so the stress stays near 3.7 V in the onset window.
     - serious
     - Planned with case 24: the anticipation held as a time, preset at enable from a replica of the decision delay and acquired by halving steps within about six cycles.
     - the commutation bench's ramp and restart cases, and the limit bench's onset stress, once built
     - -
   * - 29
     - One regulation state for both segments is sixteen times wrong after the clamp flag toggles near 3.45 to 3.65 V peak at slow_cold.
     - serious
     - Planned with case 24: a time-valued anticipation, or one state per segment, frozen while the other runs.
     - the commutation bench with the clamp flag toggled every 2 us, once built
     - -
   * - 30
     - A turn-on timed by a learnt dead time turns the large PMOS on while the opposite NMOS is fully on when the current falls, about 1 V off the storage per commutation.
     - serious
     - Planned with case 24: every turn-on waits until the opposite rf node is below the NMOS threshold, with the gate pre-driven to about one threshold below VRECT.
     - the commutation bench with the drive stepped from 70 to 10 to 2 mA, once built
     - -
   * - 31
     - An anticipation at its target blinds the comparator at the start of every half cycle, when the drop is as small as at its end.
     - serious
     - Planned with case 24: the switch stays on until its own comparator has reported forward current once in that half cycle, with a timeout of about a quarter period, and only turn-offs after that arm feed the regulation.
     - the commutation bench at 10 mA and 70 mA, once built
     - -
   * - 32
     - A whole-circuit run at 3.0 V peak in the 1.6 V range with 2 mA on VOUT, at ff and -20 C, was reported to stop on a time step too small in steady operation, with a singular matrix warned at the passive hold's tap node.
     - moderate
     - Not reproduced on the present netlist: the power-up deck and a 20 us run at that crossing ran to their end with KLU and with the sparse solver, and no singular matrix was warned (doc/failures.rst, Stop at ff and -20 C not reproduced). The netlist was not changed.
     - the whole-circuit power-up at the four crossings of ss and ff with -20 C and 85 C in make crossings, each run to its end
     - ran to its end at slow_cold, fast_hot, fast_cold and slow_hot (make crossings on eb04522)
   * - 33
     - At ff with worst-case passives the level sat in the arm's trip band and the clamp relaxed to 3.89 V.
     - serious
     - A 1:1 mirror balances the pair, so the tail no longer sets the level.
     - make limiter-grid
     - 63 deg or more (a8c2c5e)
   * - 34
     - Near 4.2 V peak the clamp flag hovered at its trip and the clamp collapsed (4.08 V, tt).
     - serious
     - Schmitt flag, taken by each active diode only between half cycles.
     - clamp_trip, clamp_sweep
     - held (b580ad8)
