Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in it worked concrete cases through the plan by hand, and each fault below was then checked against the plan and the kit. The plan carries every fix. A second review of the plan found two more cases (A and B). The review of the first cut found cases 12 to 16, entered at the end of the table.

The figure column gives the result at the typical corner, from the runs named in the README's results table, where a bench prints one. A dash means that no bench gives a figure for the case yet.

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
     - vrect_max_v 3.22 V; VRECT never passed 3.3 V, so no clamp delay is printed (limit)
   * - 2
     - The limiter loop was to be checked on a resistive plant. Seen from the shunt, the tank is 11.6 uH in series with the loop resistance, which resonates with 200 pF at 3.3 MHz.
     - serious
     - The loop bench feeds the limiter through that series L and R. The clamp gives at least 4 mS of in-cycle conductance from 1 to 30 MHz.
     - limiter_loop bench at 1 mA and 20 mA sink, every corner
     - margin 60.7 deg at 20 mA, 75.5 deg at 1 mA (limiter_loop)
   * - 3
     - Start-up was budgeted on a voltage envelope with a 0.47 us time constant. The series tank is a current source, so the storage fills in 0.1 to 0.3 us.
     - serious
     - The budget and the model use the averaged loop with the loop current as a state, the loop current as a phasor against the source, with V1, its quadrature part and the DC output taken from a rectifier table measured through the coil network.
     - model_agreement row at every corner (model bench), and the test ``test_averaged_loop_follows_the_transient`` in tests/test_model_loop.py, in which the averaged loop matches a cycle-by-cycle transient of the bench's source network into an ideal bridge, storage and load, unclamped and with a fixed clamp, within 10%
     - start-up error 2.6% (model bench, tt)
   * - 4
     - With plain PMOS diodes, passive VRECT at 2.2 V peak and ss -20 C is 1.05 to 1.24 V, below the 1.6 V threshold, so low-range start-up stalls.
     - serious
     - Threshold-compensated passive mode. Each switch gate is held one replica drop, less about 120 mV, below VRECT.
     - rectifier_block bench (passive VRECT at 2.2 V peak, 32 uA), startup bench at every corner
     - 1.80 V at 2.2 V peak, 2.56 V at 3.0 V peak (rectifier_block)
   * - 5
     - At low VRECT the comparator is too slow, so late turn-off returns more charge than each half cycle delivers.
     - serious
     - The delay table gets a second sizing point at the lowest VRECT of the active mode, ss and -20 C. The active diodes run only while PGOOD is high (see case B).
     - active_diode delay table (make tables), startup bench at slow_cold
     - 6.0 ns at 2.4 V (delay table), against 2 ns, missed
   * - 6
     - The ripple was budgeted at half its value and the average, not the peak, was regulated.
     - moderate
     - The limiter regulates the peak with the clamp's in-cycle conductance. Ripple is budgeted at 39 V/A on 200 pF.
     - limit bench over a settled window of 5 us, every corner
     - vrect_max_v 3.22 V (limit)
   * - 7
     - sg13_hv gates are rated for 3.3 V only at L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and rf peaks above VRECT.
     - moderate
     - Every device uses at least those lengths. The whole-circuit benches print the largest gate voltage.
     - stress_v of the startup and limit benches, every corner
     - stress_v 4.60 V (limit), 3.35 V (startup)
   * - 8
     - An NMOS-input amplifier cannot pull the shunt gate below about 0.68 V, which leaks about 0.18 mA at ff and 85 C.
     - moderate
     - The amplifier's output stage pulls the shunt gate to vss whenever the tap is below VREF.
     - limiter_block bench (shunt leakage), pce at fast_hot, iq at tt
     - 2.7 pA (limiter_block, shunt_leak_ua)
   * - 9
     - The 2.4 V range cannot hold 2 mA at its 3.0 V minimum, so PGOOD and the load chatter.
     - moderate
     - The datasheet gives each range's holding amplitude, from the model at every corner. The load switch releases about 5 us after PGOOD and opens at once when it falls.
     - load_switch_block bench, power_up bench (PGOOD edges), the two 2.4 V range runs of `make power-up-high`, recorded in doc/power_up_high.rst, and the holding amplitudes of the model records (`make bursts`)
     - release 5.0 us, drop 19 mV at 2 mA (load_switch_block)
   * - 10
     - Kit resistors and capacitors as bench loads move by about 10% with the corners, and the iq bench left RANGE open.
     - moderate
     - Bench loads are exact ideal elements. The iq bench ties RANGE to vss. The pce bench prints the load current.
     - pce (iload_ma), iq
     - 2.00 mA (pce), iq 4.08 uA (iq)
   * - 11
     - The CPU estimate was low by 2.5 to 4.5 times.
     - moderate
     - A per-bench CPU table, start-up runs stopped once their figures are decided, a seeded pce search of at most three steps.
     - CPU times of the CI run in the README
     - see README
   * - A
     - At 5 V peak with VRECT held to 3.3 V, the rf node peaks 0.3 to 0.4 V above VRECT and drives the opposite NMOS gate to about 3.6 V.
     - serious
     - Not fixed yet. The limiter regulates the VRECT peak near 3.1 V instead of 3.3 V, which leaves about 0.2 V for the switch drop. Simulation shows the rf node spiking well above that at each commutation, so the rectifier and its drivers still need a fix.
     - gate_stress row of the project's own (stress_v of the limit bench at most 3.3 V), every corner, pending
     - stress_v 4.60 V against 3.3 V, missed (limit)
   * - B
     - In the 1.6 V range with 2 mA at VRECT 1.62 V, the plan's 1.7 V hand-over returns the diodes to passive mode while PGOOD is high, VRECT collapses and the load cycles.
     - serious
     - The active diodes are enabled by PGOOD itself, so they never drop out while PGOOD is high. Their delay is sized at 1.5 V.
     - hold_low bench and the project's hold_low row: 2 mA through the load switch while the input falls slowly, lowest cycle-mean VRECT with PGOOD still high at most 1.6 V, every corner. The delay at 1.5 V is the table's second sizing point (5.7 ns at ss and -20 C against 4 ns, missed and listed).
     - lowest held VRECT 1.49 V, against at most 1.6 V (hold_low)
   * - 12
     - At 5 V peak the rf nodes overstress the rectifier's gate oxides. The cross-coupled NMOS sees the whole rf swing from gate to drain, and the late turn-off of the active diode spikes rf at each commutation.
     - serious
     - The stress figure takes the largest |Vgs| and |Vgd| of every device on an rf node. Switches of about 8 ohm together, a faster turn-off path and four times the shunt's in-cycle conductance were tried and none met 3.3 V. The turn-off comparator is still 5 to 8 ns late. Open and listed.
     - gate_stress row on the limit bench and gate_stress_startup row on the startup bench, every corner
     - stress_v 4.90 V (limit) and 4.58 V (startup) against 3.3 V, missed
   * - 13
     - The whole circuit oscillates at the 3.1 MHz envelope resonance after the load is released at ff and 85 C.
     - serious
     - The comparator's built-in early trip (15 uA against 8.4 uA) put its trip about 0.1 V above VRECT at ff and 85 C, which is the switch drop at light load, so it cut the switch off in mid-conduction and the output current rose with VRECT. The sink is now 10 uA and the early trip a few tens of mV.
     - function and pce at every corner, and the vrect_envelope row (peak-to-peak of the cycle-mean VRECT over the last 2 us of power_up, at most 0.1 V)
     - vout_min 1.84 V, envelope 0.2 mV (power_up), pce 83.7% (pce)
   * - 14
     - PGOOD follows VRECT down when VRECT collapses under 2 mA after RF removal, so the load switch stays closed.
     - serious
     - A bias-free brown-out detector compares VRECT with VREF plus a PMOS drop less an NMOS drop and pulls PGOOD low at 1.35 to 1.42 V. Its inverter runs from an RC-held copy of VRECT.
     - rf_removal bench with its load through the load switch, and the brownout row (VRECT when PGOOD is low, at least 1.0 V), every corner
     - 1.24 V with the extracted detector (rf_removal)
   * - 15
     - CI took 38 to 40 minutes before any layout or model.
     - moderate
     - Start-up, power-up, hold and removal runs stop once their figures are decided, the start-up ranges and limit runs are parallel jobs, and the whole circuit carries the extracted detector with its small couplings moved to ground.
     - CPU table of the README, from the CI run
     - 39.0 minutes (README, CPU time), missed
   * - 16
     - A shunt on the rf nodes was proposed for case 12. It makes the rf swing soft, so the coil current rises to 60 to 105 mA and VRECT settles near 4 V.
     - serious
     - Rejected. The shunt stays on VRECT behind the rectifier.
     - vrect_max and gate_stress on the limit bench, limiter_stability at 1, 12 and 30 mA with no load and with 2 mA, every corner
     - vrect_max 3.21 V (limit), margin 59.0 deg (limiter_loop)
