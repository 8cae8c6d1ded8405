Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that was taken. Figures name their bench and corner.

Rectifier and active diode
--------------------------

Passive gate floated behind a pass switch
   The passive hold reached the switch gate through a PMOS pass switch whose gate was at en = 0. While VRECT was low that switch was off, the switch gate floated and rf pumped it to about 0 V through the gate capacitance. The switch then conducted both ways and VRECT stuck at 0.92 V (rectifier_block, tt). The replica drain now drives the switch gate directly, and the replica chain is switched at its supply and at its ground.

Passive gate too weakly held
   A few megohms cannot hold the gate against the kick through the switch's own gate capacitance, which swung it by about 0.4 V and held VRECT at 1.18 V. A hold capacitor of 1.2 pF now sits from the gate to a plate that is tied to vss while the block is disabled and floats once it is enabled, so the driver never sees it. Passive VRECT is 1.80 V at 2.2 V peak (rectifier_block, tt).

Compensation resistor acted the other way
   A larger resistor between the replica and the hold node gives less threshold compensation, not more. About 0.27 Mohm gives 1.80 V at 2.2 V peak and 2.56 V at 3.0 V peak with 32 uA (rectifier_block, tt).

Comparator common gate kicked by rf
   The rf swing coupled through the input PMOS into the common-gate node and gave a large dynamic offset, a 12.7 ns turn-off delay and 50% efficiency. A 0.34 pF cap_cmim from that node to vrect, a 2 uA reference leg and a high-threshold decision inverter brought the block to 80% efficiency and 7.7 ns (rectifier_block, tt).

Early-trip offset caused chatter
   A larger input device for more turn-off offset made the switch open while forward current still flowed. rf then jumped by about 1.3 V and the switch closed again several times in one half cycle, and the block drew 66 to 119 uA. An arm latch now allows one turn-on per half cycle. It is set while rf is low and cleared a few nanoseconds after turn-on.

Comparator node fell slowly
   The comparator output fell at about 0.1 V/ns because its swing coupled through the pull-down's gate-drain capacitance into the high-impedance mirror gate, which cut the pull-down current exactly while it was needed. A 0.6 pF capacitor on the bias node roughly halved the delay and raised efficiency at tt from about 69% to 86% (rectifier_block).

Mirror ratio across lengths
   The pull-down at L 0.6 um, mirrored from a diode at L 3 um, gave 7.9 uA where the width ratio promised 12 uA. Its size was set from a DC check instead of the ratio.

Trip inverter switched late
   An inverter on the comparator node trips at 1.1 to 1.4 V because the hv PMOS threshold is about 0.9 V. A current-sink pull-down while the switch is on, with the strong pull-down only while it is off, replaced it.

Extra pull-down mid-conduction and a minimum on-time
   Switching in more pull-down current during conduction dropped the comparator node by charge sharing and caused early turn-offs. A forced minimum on-time took about 14 ns at VRECT 1.7 V and let reverse current flow. Both were abandoned.

Comparators enabled before their bias
   The active diode's 0.6 pF bias-node capacitor needs about 1.7 us to charge from 250 nA, but PGOOD enables the comparators about 0.65 us after RF onset. Until the node settles, the comparator's threshold sits about 0.4 V above VRECT, so it turns the switch off in mid-conduction and the coil current flows through the switch as a MOS diode. rf then sits at VRECT + 2.4 V (5.35 V at 5 V peak, limiter_block, tt). The block now stays passive until a copy of its reference-leg current has charged a 73 fF capacitor, which takes about 0.2 us once the bias has settled. The start-up peak of rf fell to 4.16 V and stress_v to 4.59 V (limiter_block, tt). A first detector PMOS at L 4 um, meant as one eighth of the reference leg, gave only 90 nA, so L 1.5 um is used.

Active mode oscillated at ff and 85 C
   With 1.2 kohm on VOUT at 3.0 V peak, the cycle-mean VRECT swung between about 1.65 V and 2.1 V once the load was released, VOUT fell to 1.49 V (power_up, fast_hot) and efficiency to 61.9% (pce, fast_hot). The comparator's early trip was too large. Its 15 uA sink against the 8.4 uA that its rf-side device carries at rf = vrect put the turn-off point about 0.1 V above VRECT at ff and 85 C, while the switch drop at 2 to 3 mA is about the same. The comparator therefore turned the switch off in mid-conduction, the arm latch kept it off for the rest of the half cycle, and the coil current flowed through the switch as a MOS diode with rf about 1.2 V above VRECT. Whether a half cycle ended this way depended on VRECT, so the rectifier's output current rose with VRECT and fed the envelope resonance. The sink is now 10 uA (XMN2 8 um), an early trip of a few tens of millivolts, and the envelope settles. At fast_hot VOUT now stays above 1.88 V, the cycle-mean VRECT varies by 0.1 mV over the last 2 us (power_up) and efficiency is 85.5% (pce). The smaller early trip costs turn-off delay at the delay table's slow and cold point, which grew from 5.7 ns to 8.3 ns at VRECT 1.5 V (5.9 ns at 2.4 V, tt).

Rf overshoot at each commutation
   In steady clamp at 5 V peak, the switch turns off about 3.3 ns after the current reverses, with 5.5 mA of reverse current, and the opposite switch turns on about 1 ns late, so rf reaches VRECT + 1.84 V at every commutation (limiter_block, tt). A phase-lead capacitor from rf into the comparator loaded its output node and made the overshoot worse (+2.43 V). A gate pull-up through a diode-connected PMOS, to rest the gate at VRECT - \|Vtp\|, slowed turn-off and gave 5.45 V. A wider comparator pull-down cut the steady overshoot to about 1.45 V but was not taken without an efficiency check. Even with clean commutation the forward drop at the 14 mA peak is about 0.55 V, so the rf peak cannot stay under 3.3 V with these switch sizes while VRECT peaks at 3.1 V.

Gate stress during start-up (open)
   The start-up runs reach 3.65 V in the low range and 4.37 V in the high range, both after the hand-over to active rectification (startup, tt). With the load off, the forward drop at a few microamperes never exceeds the early trip, so the switches hardly conduct and each rf node rises as a MOS diode about 0.5 V above VRECT, a swing of 3.26 to 3.47 V once VRECT sits at the clamp level. In the first active cycles a switch also stays off for whole half cycles, and its rf node rises 1.6 V above VRECT (4.26 V at VRECT 2.62 V).

Gate stress at 5 V peak, first attempt: larger switches (open)
   Counted as the largest gate-drain voltage, the stress is the whole rf swing across the cross-coupled NMOS, 4.72 V at 5 V peak (onset run of the limiter block deck, tt) and 4.62 V to 5.02 V in the limit bench (fast_hot, slow_cold). PMOS switches of 1200 um and NMOS of 600 um (about 8 ohm together at 5 V peak), eight times wider gate drivers, a 8.7 pF hold capacitor and the clamp moved to a 2.9 V peak cut the steady swing to 3.44 V, with 27 mA in the shunt and 59 mA of coil current. During the hand-over it still reached 4.46 V. The switch turned off about 5 ns after the current reversed, so the reverse current pulled VRECT from 3.0 V down to 1.3 V in every half cycle, and the opposite switch turned on 2.7 ns late with its rf node 1.3 V above VRECT. Passive VRECT also fell to 1.64 V and 2.22 V (rectifier_block, tt), because the replica sets the gate for a switch of 160 um. Not taken.

Gate stress, second attempt: smaller early trip and faster driver logic (open)
   A replica of 15 um restores the passive gate level for the larger switch. With the 10 uA comparator sink and the decision and driver logic about twice as wide, the steady swing was 3.40 V and 3.91 V over the whole onset run, and VRECT still fell to 1.30 V each half cycle (same deck, tt). The turn-off came 8.5 ns after the current reversed. The comparator output falls only about 6 V per volt of rf below VRECT and slews at 0.3 V/ns, and the decision stage switches at VRECT - \|Vtp\|, which moves down as VRECT collapses. Not taken.

Gate stress, third attempt: four times the in-cycle shunt conductance (open)
   The second attempt with the 15 uA sink, a shunt of 800 um, a 3.75 pF coupling capacitor and a 400 um mirror gave 3.51 V in steady clamp and 3.85 V over the run, with VRECT between 1.66 V and 2.94 V (same deck, tt). The switch still turned off 6.5 ns late with 29 mA of reverse current. Not taken.

Gate stress, direct pull-up from the comparator (open)
   A 20 um PMOS from vrect to the switch gate, driven by the comparator output, was meant to bypass the four logic stages on the original switches. Its gate loaded the comparator output, the turn-off came 7 ns late and the stress rose to 5.14 V (same deck, tt). Not taken. The limit therefore needs a turn-off comparator that decides against its own reference within about 2 ns, a driver chain of fewer stages, and about 60 mS of in-cycle shunt conductance, so that the 17 mA of ripple current at 27 MHz of a 25 mA clamp leaves less than 0.5 V of ripple on 200 pF.

Active diodes stay on at light loop current
   The model's table of the active switches, driven through the coil network at a held VRECT, shows both switches conducting through the whole cycle below about 1 mA of loop current. The input fundamental then falls towards zero and the DC output turns negative, for example -73 uA at 2.2 V and 1 mA against +360 uA at 2 mA (model_records, tt, ``make model-run``). The likely cause is the comparator's early trip of a few tens of mV, which at these currents exceeds the switch drop, so the turn-off never fires; it has not been confirmed in a transistor run of its own. The whole-circuit rows at 2 mA (function, pce, vrect_envelope) are met, so no fix has been made. The datasheet gives the efficiency from 1 mA of load up.

The entries below belong to the segmented high side (an active PMOS of a 160 um and a 2400 um segment, a 320 um passive PMOS at the hold, a 1000 um NMOS pair), designed on the rectifier_block and commutation testbenches. They are the recorded attempts of that architecture at the gate stress.

Constant early trip in large mode cut the switch off at each turn-on
   An extra 5 uA comparator sink (4 um) while the large segment runs made the comparator read reverse current in the first nanoseconds of every half cycle, because the large segment's drop is still small then. The arm window was only about 4.5 ns, so the switch stayed off and the passive device carried 70 mA with 1.4 V of drop: commutation overshoot 1.39 V and swing 4.25 V (commutation, tt), and 3.74 V of swing at 23 mA of coil current (rectifier_block overload run, tt). The retrigger window was lengthened to about 9 ns.

Early trip sized against the large segment's drop (gate stress, first attempt of the segmented high side)
   With an 8 um extra sink the turn-off still came about 2.8 ns late, for an overshoot of 1.23 V and a swing of 4.06 V at tt and 1.38 V and 4.13 V at slow_cold (commutation). With a turn-off blank added, the 8 um and 6 um sinks cut the switch off in mid-conduction at the end of the blank, because the comparator output sat at 1.35 V with 60 mA flowing. After the cascode below, 2 um gave 1.21 V and 3 um 1.18 V of overshoot with the turn-off still 5 to 6 ns late, and 4 um cut off in mid-conduction. In the coil-network overload run even 2 um locked into a low-current state (28.9 mA, swing 3.81 V, rectifier_block, tt), so the switched sink was first removed. Without it the large segment turned off 8 to 10 ns after the current reversed, and in the whole circuit at 5 V peak the reverse current pulled VRECT down to 1.36 V in every half cycle. The peak reached 3.77 V, the stress 4.79 V, and the 2.4 V range's PGOOD never rose (limit, tt, before integration). The 2 um switched sink was therefore put back.

Wider passive PMOS (gate stress, second attempt)
   The passive PMOS was meant to take the tail of the half cycle once the active switch opens early. At 1280 um it cut the commutation overshoot only from 1.21 V to 1.14 V, and with a 9.6 pF hold capacitor to 1.06 V, against 1.08 V for the same circuit with the passive gate tied to vrect (commutation, tt). The off-gated 2400 um segment conducts as a MOS diode about one threshold above VRECT, which bounds the overshoot whether or not the passive device conducts, and the hold gate is kicked up by 0.25 to 0.55 V at each rf rise. Not taken. For the same reason the planted fault of a passive gate tied to vrect moves the commutation figures by less than 0.03 V and is not caught (signoff/pending).

Bias-node kick with a small hold capacitor (gate stress, third attempt: a faster comparator)
   Cutting the comparator's bias-node capacitor from 0.6 pF to 54 fF, for a short ready wait, let the comparator output kick the mirror gate up by 0.14 V. A cascode on the comparator sink cut the kick to 0.08 V and moved the turn-off at 10 mA from 8.0 ns to 6.3 ns late (commutation, tt). The turn-off stays 6 to 10 ns late at 70 mA because the comparator output moves only with gm times the slope of rf against VRECT and needs about 6 ns to fall 0.8 V, so the reverse current at turn-off (about 30 mA) drives the rising rf node 1.1 to 1.5 V above VRECT. A turn-off within about 1 ns of the current zero needs a comparator of another kind.

Large segment turned on slowly
   Its gate fell 2 to 4 ns after the decision with an 80/40 um driver. A 160/80 um driver with a stronger predriver brings it down in 1.3 to 2 ns.

Passive level at ff and 85 C
   With the 0.27 Mohm lift resistor of the 160 um switch, 480 um of PMOS at the hold leaked 25.9 uA in reverse at ff and 85 C, and passive VRECT fell to 1.64 V and 2.28 V (rectifier_block, fast_hot). A lift of about 0.5 Mohm (b=5) gives 1.83 V and 2.67 V there. b=4 gave 1.74 V and 2.60 V, and b=6 gave 1.89 V at fast_hot but only 2.21 V at tt. The lift is now about 0.21 V at tt, outside the 100 to 150 mV of the plan, for margin at fast_hot.

Ready wait of the active diode
   With the 0.5 uA early bias the ready wait was still 191 ns at tt, about 80 ns to recharge the gated bias node and the rest to discharge the comparator's common-gate node. Mirrors switched at their sources and a keeper on that node bring it to 56 to 82 ns (rectifier_block). Shrinking the common-gate capacitor instead cost 0.8 points of efficiency.

Reverse current at 5 V peak at slow_cold (open)
   The limit runs at slow_cold are clean for about 0.75 us after onset, with VRECT between 2.43 V and 2.70 V in clamp. From about 0.8 us the large segment turns off only after its current has reversed: in one half cycle rf1 passes below VRECT at 1517 ns and the switch gate rises at 1529 ns. The reverse current takes VRECT from about 2.5 V down to 1.25 to 1.4 V in every half cycle, the shunt's peaks grow from about 25 mA to 70 to 110 mA, and the peak of VRECT climbs to 3.90 V in the 90 degree onset run, 3.87 V in the restart run and 3.30 V in the 2.4 V range run, against the specification's 3.5 V (limit, slow_cold, on commit 2c1306b). At tt the same switch turns off before the current zero in every half cycle and VRECT stays between 2.49 V and 2.78 V (the limit bench's 2.4 V range deck run by hand to 1.3 us at tt). The commutation bench at slow_cold, with its ideal bias and VRECT held at 2.7 V, turns the large segment off 6.75 ns after the current zero (6.0 ns for the small one), and that much reverse charge takes about 1 V from the 200 pF storage. It is the failure of the first gate-stress attempt above, returning at one corner. In the CI run of commit b5f0f03, with the shorter load switch release, the same collapse left a peak of 3.494 V, 6 mV inside the limit, and a lowest cycle mean of 2.32 V in steady clamp, so the row is met there by chance and the collapse stays on the pending list.

Larger switched early trip at slow_cold (vrect_max, first attempt)
   The large segment's switched sink grew from 2 um to 3 um, to move its turn-off ahead at slow_cold. It moved the turn-off by only 0.2 to 0.6 ns (6.6 ns late at slow_cold, 5.3 ns at tt, commutation). In the 2.4 V range run at slow_cold VRECT stayed between 2.41 V and 2.69 V until 1.75 us and then collapsed to 1.26 V as before, once the shunt's peaks passed about 31 mA. The 90 degree onset run collapsed at the same time and its peak reached 3.24 V by the end of its 3 us, while both runs stayed clean at tt (limit, 2.4 V range and 90 degree onset runs, tt and slow_cold, signoff sim on a copy of the project). Not taken.

Switched early trip of 4 um (vrect_max, second attempt)
   At 4 um the large segment turned off 22 ns before the current zero at tt, in mid-conduction, for an overshoot of 1.38 V, and still 6.1 ns after it at slow_cold (commutation). The sink's offset moves far more with process and temperature than the large segment's drop does, so no width of it serves both corners. Not taken. A turn-off that follows the current zero at every corner needs the comparator of another kind named under the gate-stress attempts.

Faster comparator branch for the large segment (vrect_max, third attempt)
   In the CI run of commit 16172fb the clamp's collapse at slow_cold gave a VRECT peak of 3.549 V 2.8 us into the 0 degree onset run, over the specification's 3.5 V, so the 3.494 V of the CI run of b5f0f03 had met the row by chance. The commutation bench at slow_cold, with the switch nodes saved (deck of commit 16172fb run by hand), shows where the 6.75 ns go: rf1 passes VRECT 0.4 ns before the current zero, but n2 has to fall about 1.1 V from its level during conduction to the trip of the drop inverter, which takes until about 4.4 ns after the zero, and the drop inverter, the on and off latch, the large predriver and the 160 um driver take about 2.8 ns more. A sense PMOS four times the size (16 um) with a sink four times the size, both switched on with the large segment, was meant to slew n2 five times faster. With the early-trip share scaled with it (40 um sink) the large segment turned off 22 ns before the current zero at tt and at slow_cold, in mid-conduction, for an overshoot of 1.38 V and 1.44 V, and without that share (32 um) the same, because the rf kick through the larger sense gate moved the common-gate node. With that node's hold capacitor grown from 15 um to 33 um square, the turn-off came 5.35 ns late at tt and 6.52 ns at slow_cold, against 5.86 ns and 6.75 ns without the branch (commutation, tt and slow_cold, signoff sim on a copy of the project). Not taken. The late turn-off is set by the swing that n2 must make and by the logic after it, so a faster branch of the same comparator does not mend it; a comparator whose trip sits close to its node's level during conduction, or a sensed switch current, is the next step.

Held clamp flag without a DC path
   The pass gate that lets each active diode take the clamp flag only while its switch is off left the held node on a capacitor alone while the switch was on. The model bench's DC sweep of the hold chain, which runs one active diode disabled, then lost its operating point at slow_cold ("trouble with node xad1.enb", CI run of commit 38c2e84, stopped by hand once the failure was seen). A 0.3/2 um pull-down gated by readyb clears the held flag while the diode is not ready, where lgon is low in any case, and the sweep runs to its end at tt, slow_cold, fast_hot and slow_hot (the deck run by hand). At fast_cold it stops at the thirteenth of its sixteen levels, with or without the pass gate, and that corner is not one of the model's.

Bias
----

Core crept instead of starting
   The start-up transistor injected into the NMOS gate node as a source follower, so on a 50 us ramp the core only came up at VRECT 1.9 V and settled after 10.2 us (bias_startup, tt). The kick transistor now pulls the PMOS gate node to vss.

Slow settling from above
   Gate lengths of 4 um put about 1 pF on the PMOS gate node, and the core took 1.85 us to settle. Lengths of 2 um give 0.23 us, at the cost of an 11% rise of the outputs from 1.66 V to 3.5 V.

Power-good detector
-------------------

Hysteresis too wide
   The first cut gave 118 mV and 148 mV against the 150 mV limit. On the 10 mV/us ramp the comparator output had to swing about 0.7 V on its small-signal current into about 60 fF, which put about 12 mV of error on each edge. The output capacitor was removed, the first inverter was made small, the tail doubled to 500 nA and the pair moved into weak inversion. Hysteresis is now 94 mV and 111 mV (pgood, tt).

False PGOOD at low VRECT
   PGOOD rose at VRECT 0.84 to 0.99 V on a slow ramp and glitched to 1.7 V on a 200 ns ramp. VREF was on the mirror-diode side, so a comparator without headroom read "above threshold". VREF moved to the output side, so that a starved comparator reads "below". A clamp that pulls the comparator output to vss while the bias mirror carries no current was added, with a keeper for fast ramps.

Clamp held PGOOD low at 3.5 V
   The clamp's pull-up sourced more than its 250 nA sink at every corner, so PGOOD stayed low at VRECT 3.5 V. Two pull-up devices in series and a 500 nA sink fixed it. The node now sits at 20 mV.

PGOOD followed VRECT down on a collapse
   With 2 mA drawn through the load switch and RF removed, VRECT fell at about 8 V/us and PGOOD followed it down to 0.40 V (rf_removal, tt), so the load switch stayed closed and emptied the storage. Three causes added up, seen on the detector alone with VRECT ramped down at 10 V/us. The divider tap lagged VRECT by about 30 ns, the comparator's 500 nA tail could not pull its output ahead of the falling supply, and the capacitor that holds ready_b high on fast rises pulled it low on the fall. A divider of one fifth the resistance cut the lag but still left PGOOD falling at 0.38 V. A detector that compares VRECT itself with VREF, plus a PMOS drop less an NMOS drop, now pulls PGOOD low at 1.41 to 1.45 V (DC, five process and temperature combinations) with no bias and no divider in its path.

Brown-out detector too slow at ss and -20 C
   The first brown-out detector pulled its output down through a 2 Mohm rhigh, whose own capacitance made it fall no faster than VRECT, and its inverter ran from VRECT, whose PMOS could no longer switch below about 1.2 V. PGOOD still fell only at 0.05 V (detector alone, slow_cold). The output now sinks a fixed 1 uA through an NMOS from VREF, and the inverter runs from a 0.3 pF hold node that a PMOS switch cuts off from VRECT once the supply is flagged low. PGOOD is now low at 1.13 to 1.25 V on the 10 V/us ramp.

Brown-out margin lost to the wiring
   The extracted layout put about 25 fF of wiring on supply_ok and 35 fF on low_supply. With the 1 uA sink, PGOOD then fell only at 0.55 V (tt) and 0.33 V (slow_cold) on the 10 V/us ramp, and the hold switch opened too late to help, because it waited for the inverter that it fed. The sink now carries 3 uA, the inverter is twice as strong, and its supply is VRECT through an 80 ns RC filter instead of a switch. With the same wiring added to the schematic, PGOOD is low at 1.05 to 1.17 V on the ramp at five process and temperature combinations, and the whole circuit's rf_removal bench gives 1.27 to 1.31 V (schematic, every corner). The quiescent current at tt rose from 4.9 uA to 6.2 uA (iq).

Limiter
-------

Shunt on during start-up
   A coupling capacitor from vrect to the shunt gate, with the gate's own overlap capacitance, coupled 0.6 of every start-up ramp onto the gate, so the shunt drew 1.6 mA at VRECT 1.6 V. The plain coupling capacitor was removed.

Detector leakage multiplied into the shunt
   Two mirrors with a total gain of about 660 turned the detector PMOS leakage into a fully-on shunt at 2.4 V and 85 C (49 mA, ff). A 60 nA leaker from the bias cured the leak but slowed the onset clamp.

Shunt gate could not follow the ripple
   The first cut could pull the shunt gate down only with the amplifier's 0.25 to 0.5 uA, so the shunt held its gate at the ripple peak and VRECT swung from 1.35 V to 3.5 V with 30 mA of sink at 5 V peak. Its peak was 3.8 V at tt and 4.0 V at slow_cold (limiter_block). The sink current at 5 V peak is about 20 mA at a 3.1 V mean, not the 10 to 13 mA of the plan, so in-cycle conductance well above the 34 mS of 200 pF at 27 MHz is needed.

Mirror drive too weak in the second cut
   A pair driving a x100 mirror into a 10 kohm gate resistor left the shunt gate at 1.4 V and VRECT averaged 3.7 V at 5 V peak. A x200 mirror into 40 kohm fixed it.

Separate onset clamp fired late or chattered
   A two-stage amplifier with 5 pF of compensation slewed at 0.05 V/us, so a separate onset comparator had to hold VRECT for tens of microseconds. It either fired near 3.9 V or chattered between 2.3 V and 4.8 V. A single pair with in-cycle gain, a tail capacitor and a slope boost (a capacitor from VRECT into the tail mirror) replaced both.

Resistor tail had no DC strength
   With 0.5 uA of tail the pair needs about 130 mV of tap overdrive, about 0.35 V of VRECT, before it delivers 20 uA. The slope boost adds tail current while VRECT rises.

Compensated divider mis-ratioed
   Caps of 0.4 to 0.6 pF lost about 10% of ratio to about 50 fF of rhigh and gate load on the tap. The divider now uses 1.28 pF over 2.0 pF.

Loop checked at too few currents
   The loop bench ran at 1 mA and 20 mA with no load and with R' of 40 ohm, which belongs to switches of about 12 ohm. It now runs at 1 mA, at 12 mA (the limit bench sinks about 9 mA in steady clamp) and at 30 mA (the clamp current that switches of about 10 ohm would draw), each unloaded and with 2 mA into a resistor, and R' is 95 ohm from the 20 ohm coil and about 57 ohm of switches. A current source as the load left the loop gain unchanged, so the load is a resistor that damps as the product's does. The smallest margin is 56 degrees (limiter_loop, fast_hot, 30 mA), and the cycle-mean VRECT of the limit bench settles after the onset and the hand-over without ringing.

Wide shunt behind a held mirror node
   With a 200 to 400 um pull-up mirror, the mirror input stayed 0.7 to 0.9 V below VRECT after the onset peak, so the shunt kept 25 to 48 mA and the cycle mean fell to 1.15 V at 0.17 us (limiter with a behavioural bridge of 2.5 ohm diodes, tt). A 20 kohm bleed on that node and a 100 um pull-up let the shunt go once VRECT is back under its level.

Bleed blocked slow arming
   An always-connected bleed moved the mirror node by only 14 mV on 0.7 uA of tail, and the operating point at 2.7 V had the shunt off. The bleed is switched in only while the clamp is armed.

Armed tail latched the clamp on
   About 100 uA of armed tail exceeded what the VREF-side device could carry, so the limiter stayed armed at idle and drew 93 to 95 uA at 2.4 V (limiter_block, tt). A 40 um VREF-side device removed the latch but raised the level to 2.95 V. A separate arm comparator with a fixed 0.5 uA tail now arms the fast gate drive.

Clamp output boosted the tail
   Feeding the clamp output back into the amplifier's tail, with no gate resistor, drew 5.6 mA of shunt current during the start-up ramp and set the level near 2.9 V. Not taken.

Arm detector at its inverter threshold at slow_cold
   With a 0.6 Mohm arm resistor or a 5 times arm mirror the loop margin fell to 42 to 44 degrees and once wrapped to -122 degrees (limiter_loop, slow_cold), because the arm node sat at the inverter threshold in the loop bench's operating point. A buffered armed signal, 1 Mohm and a 10 times mirror give 80.3 degrees there.

One capacitor over the kit's area limit
   The 35 pF coupling capacitor from vrect to the shunt gate was first one 152 um square, which breaks the kit's MIM.g limit of 5625 um2 per device. It is five 68 um squares.

Clamp level above the plan
   The steady cycle mean at 5 V peak is 2.59 to 2.81 V and the peak 2.69 to 2.92 V over the three corners, against about 2.55 V and 2.7 V in the plan (limiter_block on the segmented high side before integration). The regulation point sits up to 80 mV of tap above VREF, from the bleed's dead zone, and the divider cannot be lowered further, because the arm detector would then arm at idle, where the tap is 72 mV below VREF at 2.4 V. The limiter also draws 4.5 uA at ff and 85 C at 2.4 V (1.8 uA at tt), because the arm node sits near the hold inverter's threshold there.

Clamp relaxed with fast transistors and worst-case passives
   At ff and 85 C with worst-case passives the clamp did not regulate at 5 V peak. VRECT peaked at 3.89 V, and its cycle mean swung from 2.47 V to 2.86 V at about 4.5 MHz (limit, fast_wcs_hot, outside CI). The amplifier's balance was set by XNA's armed tail, 70 to 100 uA with its gate at VRECT, against the 30 uA that the 20 kohm bleed of the mirror node took before XPM conducted. The level at 1 mA of shunt current therefore ran from 2.50 V at fast_wcs_hot to 2.72 V at fast_hot (limiter_loop), and at fast_wcs_hot, fast_wcs_cold and fast_cold it sat in the arm detector's trip band, 30 to 50 mV of tap below VREF. There the arm's analog path made the loop positive feedback, the arm let go, XMH grounded the shunt gate and VRECT climbed until the clamp armed again. The loop bench printed 180 deg at those crossings, because it started its smallest margin at 180 deg and a loop that is inverted at DC reads over 180 deg. The bleed is replaced by a 1:1 mirror of XMR's current onto the mirror node, so XPD carries only the pair's difference and the tail no longer sets the level, and the loop bench now rejects an inverted loop or one that never crosses unity. The amplifier's slope boost now flows only while armed, through a switch whose source node is held at vss by 1 Mohm, because a floating node there stopped the hold run at fast_hot on a time step too small at 0.41 us (hold_low, outside CI). The three attempts below led to the present sizes. Their figures come from the limiter_loop and limiter_step decks at the 27 combinations of process, passives and temperature and from the limit and startup decks at tt, slow_cold and fast_hot, all run by hand outside CI on the working tree of this change.

Balanced mirror with the 100 times output (limiter, first attempt)
   With the 1:1 mirror and XPM still 100 times XPD, the loop crossed at 10 to 20 MHz with 1 to 12 deg of margin (limiter_loop at tt, slow_cold, fast_hot, fast_cold and fast_wcs_hot), because the balanced pair doubled the gain and XPD's small standing current left a slow pole on the mirror node. XPD five times wider, for 20 times, gave 59 to 77 deg at all 27 combinations of process, passives and temperature, but the 5 V onset peak rose from 3.08 V to 3.18 V and the stress from 3.94 V to 4.06 V at tt (limit). The amplifier now acts only once the tap passes VREF, where the bleed had let the slope-boosted tail drive XPM while the tap was still 35 mV below it.

Lower gate DC current (second attempt)
   A 20 kohm gate resistor cut the gate's DC current, and the level came within 75 mV of the VREF point at every corner. With a 16/1 um pair, a 17 uA armed tail and a 48 times slope boost that flows only while armed, the onset peak fell to 3.07 V at tt and the stress to 3.90 V. But the gate then rode up on its coupling capacitors during a start-up ramp, before XMH has a supply, and the shunt drew 0.75 to 1.6 mA there against 25 to 48 uA (limiter_block). In the 2.4 V range at 3.0 V peak the clamp also took the overshoot's charge, VRECT sagged to 2.35 V and PGOOD came at 1.09 us against 0.69 us at fast_hot (startup), which put model_agreement at 37% there. The gate resistor stays at 5 kohm.

Tap compensated for its load (third attempt)
   The tap reads about 4% below the resistors' ratio at the carrier, because about 0.1 pF of gate and wire load hangs on it. A 1.38 pF top capacitor, which restores the ratio, brought the onset peak to 3.00 V at tt, but the clamp then caught the 3.0 V start-up's overshoot at fast_hot and PGOOD of the 2.4 V range came at 1.15 us. With 1.6 pF the cycle mean at 5 V peak fell to 2.45 V, because the amplifier then regulates the ripple's peaks. The top capacitor stays at 1.28 pF. The arm detector's slope boost was raised instead, from 4 to 6 times, so a 5 V onset arms near 2.2 V instead of 2.28 V and releases the shunt gate earlier. 8 times gave an onset peak of 3.02 V, but after the restart from 2.5 V at tt the first switch-over to the large PMOS segments pulled VRECT to 1.48 V, the arm let go, and the second switch-over left a stress of 4.05 V (limit restart run).

Clamp flag hovering at its trip
   Between about 4.0 V and 4.5 V peak the shunt's average current sits near the clamp flag's trip of about 4 mA. The flag's sense node keeps about 0.25 V of ripple, and its plain inverter then hovered at mid level and switched within half cycles. The active diodes' large segments turned on in mid conduction and conducted through reverse half cycles, VRECT fell to about 1.2 V and overshot to 4.08 V, and PGOOD fell 24 times in 3 us at 4.2 V peak at tt (clamp_trip, signoff sim on commit defa334, outside CI). fast_cold and fast_wcs_cold did the same (make crossings on commit eb04522). A first attempt put a 600 kohm sink on the sense node, switched by the flag. It held the flag up but let it droop through the mid level, because the sink stays fully on until the flag is near its switch's threshold (limit deck by hand at fast_wcs_cold, outside CI). The flag's output stage is now a Schmitt trigger, buffered by two inverters. It trips at 1.22 V to 1.33 V on the sense node (1.27 V at tt), near 4 mA of shunt current as the inverter did, and releases at 1.93 V to 1.95 V, near 2.3 mA, so its hysteresis exceeds the ripple (DC sweeps of the stage alone on a 2.7 V supply at tt, slow_cold, fast_hot and fast_cold, by hand). With the Schmitt trigger alone, the flag's first rise in the limit bench's restart run (5 V peak from a 2.5 V precharge) came in mid conduction at tt. The large segment was switched in part way through a half cycle, past its turn-on blanking, and turned off only after its current had reversed, so VRECT fell to 1.45 V and the stress rose from 3.87 V to 3.95 V with 6 um PMOS devices in the trigger and to 3.98 V with the present ones (signoff run and signoff sim at tt on the working tree, outside CI). Before the change the same edge switched the large segment in for only about 5 ns there, and VRECT dipped to 2.28 V. Each active diode now takes the flag through a pass gate that conducts only while its switch is off, with 24 fF to hold it through a half cycle, so the large segment is switched in or out only between half cycles. The restart's stress is then 3.87 V and its dip 2.45 V (the same runs). The trigger matches the old trip at tt and loads the sense node with 4.8 um of gate, against 14 um in the first cut and 3 um in the inverter. Every cut put PGOOD of the 1.6 V range's start-up at tt 0.15 to 0.19 ns later, with VRECT within 30 ps of the old run up to 1.5 V, which moves model_agreement by 0.02 to 0.03 points. The limit deck run by hand on the 6 um cut for 3 us held 4.0, 4.2, 4.3, 4.4 and 4.5 V peak at tt, 4.2 V peak in the 2.4 V range at tt, 4.2 V peak at slow_cold, fast_cold and fast_wcs_cold, 4.5 V peak at fast_cold and 4.6 V peak at fast_hot, with the cycle means within 0.041 V of each other and no PGOOD fall. At fast_cold the flag then toggled about once a microsecond at 4.2 V peak, because there the shunt's current falls below the release while the large segments run and rises past the trip while they do not, but each toggle is a clean edge and VRECT holds.

Light clamp wander (open)
   At 3.3 V peak in the 1.6 V range the shunt carries only 0.1 to 0.4 mA, and the cycle means of VRECT wander at about 3 MHz, the envelope's resonance, by 0.14 V at tt and 0.22 V at fast_hot (clamp_light, signoff sim on commit defa334, outside CI) and by 0.21 V at fast_wcs_cold (make crossings on commit eb04522). The shunt conducts in bursts at the ripple's peaks, with its gate swinging between 0.2 V and 0.6 V, and between bursts VRECT sags below the level with the shunt off. At fast_wcs_cold the arm node also sat near its inverter's threshold. An arm mirror twice as wide (XPA 20 times XPB) held the arm high there, but the wander stayed at 0.215 V (limit deck by hand at fast_wcs_cold, outside CI), so it was not kept. With the coupling capacitors taken off the shunt gate, as a diagnostic only, the spread at tt fell to 0.084 V, so the in-cycle drive takes part in the wander. That drive is what catches a 5 V onset and damps the envelope under heavy clamp, so it stays. The envelope is not yet damped at a shunt current below the ripple's swing.

Early bias
----------

Reference too slow on a long resistor
   The first VREF-referenced current used 4 mm of rppd (2.06 Mohm at 0.24 uA) and took about 0.3 us to come within 10% (onset ramp, tt). Capacitors across the resistor segments made it worse, with an 8.8 uA spike and a slower tail. A 0.48 uA reference on 1.87 mm, mirrored at L 1 um, settles in 58 ns (early_bias_block, tt). The resistor's own distributed capacitance sets that time.

Hand-over level widened by lag
   The first cut switched at 1.744 V rising and 1.554 V falling on a 0.12 V/us ramp, while a DC sweep gave 1.700 V both ways. The divider lagged by about 0.5 us, and the comparator slewed with a capacitor on its output and a 31 nA sink. A compensated divider, a smaller mirror, a larger sink and a skewed inverter bring the lag to about 10 mV at the tap.

False enable at onset
   Without a capacitor on the comparator's output node, the gates on that node coupled it up during a 60 ns onset, and enable reached 0.43 V while VRECT was below 1.3 V (tt). A 1.5 um cap_cmim and a minimum NOR PMOS hold it at 0.07 V.

Keeper too strong
   A 0.5/2 um keeper held the comparator output at 0.24 to 0.66 V, so enable never rose on the slow ramp. It is 0.15/3 um.

State left after a burst
   A comparator sink fed from the early bias left its output at about 0.4 V after RF was removed, and enable rose at VRECT 1.2 V on the next onset (tt). The sink is now gated by VREF, at 0.15/20 um and about 0.16 uA (0.15/4 um drew 1.16 uA). A fast collapse also left two inverter nodes about 0.4 V below vss, and enable reached 1.11 V at VRECT 1.1 V on a second onset (slow_cold). Two 3 um cap_cmim from VRECT to those nodes bring it to 0.17 V.

Narrow feed device over budget
   A 0.15/1 um device meant for a few tens of nA drew 0.16 uA through the narrow-width effect, for 2.57 uA in all. At L 2 um it draws 0.07 uA, and the block 2.1 uA at tt.

Enable held through a fast collapse
   On an 11 V/us collapse of VRECT (RF removed under load) the early bias dies with its supply and the comparator freezes, so enable follows VRECT down to 0.04 to 0.77 V (early_bias_block). RF is gone by then and PGOOD has already fallen through the brown-out path, so no fix was made.

Benches
-------

Delay table read the passive mode
   After the bias-ready wait was added, the active diode stays passive for about 2 us after it is enabled, but the delay table still measured turn-off between 0.5 and 0.8 us. Its figures were erratic (13.5 ns at 2.1 V and 6.1 ns at 2.4 V, tt; make tables in the CI run of commit b84f698). The table runs now last 3.3 us, measure from 3.0 us, and fail if the driver's ready node is low anywhere in the window. Run again this way (the two sizing points of the table deck, run alone), tt at 2.4 V gives 6.0 ns and ss at 1.5 V gives 5.7 ns, so both sizing points are still missed.

Rectifier block bench from an unpowered start
   The rectifier_block deck drew its 32 uA load and its 250 nA bias stand-ins from ideal DC sources while VRECT was still zero, so the operating point at time zero drove every node about 0.8 V negative and, at slow_cold, converged only through ngspice's transient fallback (CI run of commit b84f698). The load and the stand-ins now follow VRECT up to 0.1 V and 0.5 V, and the operating point converges directly (rectifier_block, slow_cold). The deck's active window also still sat inside the driver's bias wait after that wait was added; it now starts at 4.5 us.

Loaded hold run with its load on VRECT
   The first hold_low deck put its 2 mA straight on VRECT at 1.5 us to save the release delay. At that time the active diodes are still waiting for their bias, the passive mode cannot carry 2 mA, and VRECT fell to 0.78 V and stayed low at 2.8 V peak (hold_low, tt). In the product the load switch waits about 5 us, so the deck now draws its load through the switch and lowers the input only after the release.

Restart precharge too fast
   The limit bench first put 2.5 V on the storage with 50 mA for 10 ns. That edge turned the shunt on through the limiter's coupling capacitor and the storage reached only about 2.1 V. The precharge is now 5 mA for 100 ns.

Whole-circuit runs stopped at a relaxed tolerance
   At reltol 1e-4 the start-up deck had not finished after 23 CPU minutes with the first active diode, because the active diodes force steps of about 75 ps. At 1e-3, and again at 3e-4, the power-up run stopped on a time step too small within its first microsecond (power_up, tt), while at 1e-4 it ran through. The whole-circuit decks therefore keep the configuration's 1e-4 and pay the CPU time.

Hold run cut off by its stop time
   When the hold run's ramp moved from 8 us to 3.5 us with the shorter release, its stop time first kept the old 5.5 us after the ramp start. PGOOD falls about 5.3 us after the ramp at every corner, so the run at tt ended at 9.0 us, before its stop rule would have ended it at 9.11 us (hold_low, tt). The figure was still decided, because the hold window ends where PGOOD falls, but the margin was gone. The stop is now 10 us, and the rerun ended by its stop rule at 9.11 us with the same 1.4435 V.

Looser solver tolerances for CI time
   The first 3 us of the power-up run at tt took 350 s at reltol 1e-4 with 28753 time points, most of them steps of 10 to 50 ps at the active diodes' edges, and about 80% of the time went to device evaluation. trtol 50 stopped at 1.77 us on a time step too small at the source node, trtol 20 ran 1.19 times faster, chgtol 1e-13 1.30 times faster and the KLU solver about 1.1 times faster, with VRECT within 1 mV (the same deck run by hand with each option). None of them was worth its risk to the comparator timing, so the runs were shortened instead.

Limiter loop search against a bistable flag
   With the clamp flag's Schmitt trigger in the limiter, the loop deck's bisection for the shunt current missed points at slow_cold: 1.88 mA for 2 mA and 2.68 mA for 1 mA loaded with no start for the trigger (signoff run on the working tree with the trigger's first cut), and 51.0 mA for 48 mA loaded with a start whose inner node was inconsistent with its output (CI run of commit 8afae82). The deck now starts each operating point in the trigger's low state, and gives 73.7, 72.5 and 72.6 deg at slow_cold, tt and fast_hot (run by hand). make limiter-grid on commit b580ad8 still missed the 48 mA points at typical_bcs_cold, and a start in the high state missed at fast_cold, so the search itself must be made to hold the trigger's state (open, signoff/pending records_renewal).

Sparse fill-in at slow_cold
   The whole-circuit runs at slow_cold took about three times as long per simulated microsecond as at tt. Run by hand with ngspice's statistics (power_up deck of commit 7901309), the power-up run at slow_cold took 2728 s against 966 s at tt with only 1.2 times the Newton iterations: ngspice's default sparse solver had ordered the slow_cold matrix of 2860 equations with 18026 fill-in non-zeroes against 2715 at tt, so factoring took 1453 s against 113 s. With the KLU solver the first 1.5 us of the same run took 231 s at slow_cold against 572 s with the sparse solver, and 233 s against 247 s at tt, with the same time points within 0.1% and VRECT, VOUT and PGOOD within 0.4 mV of the sparse solver's at both corners. The configurations now solve with KLU. ngspice's .noise does not run on KLU ("Noise simulation is not (yet) supported with 'option KLU'", model bench of the first CI run with KLU, on commit 16172fb), so the model's detector noise decks select the sparse solver.

Progress pauses moved the clamp at slow_cold
   To find where the limit runs spend their CPU time, the runs were paused every 0.25 us (``stop when time``) to read ngspice's CPU time, and then resumed. ngspice ends a time step at each such pause, so the steps are no longer those of the plain run. At tt the figures stayed the same to four digits. At slow_cold, where the large segment turns off after its current has reversed, the 0 degree onset run peaked at 3.368 V at 2.40 us and gave a stress of 4.216 V, against 3.549 V and 4.295 V in the CI run of commit 592cfed (limit deck run by hand at slow_cold on the working tree of this issue, outside CI). The slow_cold clamp figures therefore follow the exact time steps. The limit runs are shortened only through their stop time, which leaves every step before it unchanged, and no whole-circuit run is paused for a reading.

Hold run with an earlier fall
   Two ways of lowering the hold run's input sooner were tried with signoff sim, outside CI on the working tree of this issue. The unchanged deck, run by hand, gives 1.44463 V at tt in 630 s. With the slow part of the fall begun at 2.3 V instead of 2.6 V, and the fall started 0.2 us after the release, the run took 377 s but gave 1.44374 V at tt, because PGOOD falls near 2.2 V of input and the slow part had lasted only 0.7 us. With the knee kept at 2.6 V and the fall started 0.3 us after VOUT had followed VRECT, on a grid of whole carrier cycles through 3.5 us so that the hold window kept its carrier phase, the figure held at tt (1.44465 V in 566 s) and at slow_cold (1.42304 V), but at fast_hot it gave 1.46274 V against 1.465 V in the CI run of commit 592cfed. At fast_hot the load switch releases early, and the fall then began 0.3 us after the release instead of 2.2 us, while the switch was still turning on. The fall still starts at 3.5 us, and the run now ends 0.1 us after PGOOD falls instead of 0.3 us, which leaves the figure unchanged (1.44463 V at tt from the unchanged run, read up to that point) and saves little.

Stop at ff and -20 C not reproduced
   A whole-circuit run at 3.0 V peak in the 1.6 V range with 1.2 kohm on VOUT, at ff, -20 C and bcs passives, had been reported to stop on a time step too small in steady operation, at 2.418 us with the configuration's KLU options and at 14.29 us with the sparse solver, and to warn of a singular matrix at the passive hold's tap node (xad1.taph). On the netlist of commit 15400ba the same case ran to its end here: the power_up deck through the removal of the carrier (6.53 us), and a 20 us run of the power_up_high deck with the strap at vss, once with the configuration's KLU options and once with the sparse solver, each to 20 us with no stop and no warning (signoff sim of bench/crossings.toml at its fast_cold corner, outside CI, ngspice-45). The operating point of the power_up deck with the sparse solver gave no singular matrix either. No node stalled the step, so the netlist was not changed. The whole-circuit power-up now runs in ``make crossings`` at the four crossings of ss and ff with -20 C and 85 C, and the record says whether each run reached its end.

Precharged efficiency run
   The pce run was tried from a storage brought to 2.4 V by a supply of at most 5 mA, with the amplitude seeded at 3.34101 V, which is what the secant steps reach from rest at tt. VRECT came within 0.6 mV of 2.4 V without a secant step. With the drive doubled at onset and brought back to the seed over 0.2 us to ring up the coil, VRECT overshot to 2.67 V, and the efficiency was 83.87% over carrier cycles 18 to 38 and 83.39% over cycles 48 to 68. Without the doubled drive, and with the supply held until 0.8 us, it was 83.94% over cycles 30 to 50 (487 s). The run from rest gives 83.98% over cycles 48 to 68 (703 s). All four runs are decks run by hand at tt, outside CI, on the working tree of this issue. The precharged start does not reach the state that the run from rest has at its window, so the pce run still starts from rest.

Loop bench read an inverted loop as a margin
   The limiter_loop bench kept the smallest margin of its operating points and started it at 180 deg. A loop that is inverted at DC crosses unity with its phase above 0 deg, which read as a margin of 211 to 310 deg and never lowered the figure, so the bench printed 180 deg at fast_wcs_cold and fast_wcs_hot and hid the 1 mA point behind the 48 mA point at fast_cold (make crossings on commit fd5cfa5). The bench now reads the loop gain at 1 kHz first, prints no margin where it is not positive and above unity, takes the margin as 180 deg less the phase at crossover in magnitude, and runs 1, 2, 5, 15 and 48 mA unloaded and 1 and 48 mA with 2 mA of load.

Layout
------

First DRC of the drawn detector
   The first trial cell failed DRC in several ways. The NWell reached only 0.3 um past the n-tap strip, where 0.62 um is needed in thick oxide (NW.e1), and the thick oxide stopped 0.2 um past the tie strips (TGO.a, 0.27 um). The pSD of the ring's sides came within 0.24 um at the corners (pSD.b, 0.31 um). Lone via landings were below the Metal1, Metal3 and Metal4 minimum areas, and patches sized by a division fell off the 5 nm grid. The well now reaches 0.7 um and the oxide 0.5 um past the strips, the ring's sides are 0.5 um apart and joined on Metal1, lone landings get 0.4 um square patches, and every coordinate is snapped to the grid.

Hysteresis widened by the wiring
   The first trial cell was drawn before the brown-out path was added. In it every gate was wired through the channel above the divider, the row was 380 um long and the tracks were 0.5 um apart. The comparator output (compare) then carried 104 fF of wiring and ready_b 113 fF. Near the trip the comparator's output current grows only with the ramp, so the extra load delayed the edge by about 2 us. The 2.4 V range's hysteresis grew from 110.6 mV on the schematic to 159.3 mV extracted, over the 150 mV limit (pgood, tt). The gates now have their own channel just above the transistors, the PMOS with 40 um gates sit at the far end, and the tracks are 0.8 um apart. With the brown-out path kept together beside the mirror's well, compare carries 54.8 fF and the hysteresis is 130.6 mV (pgood, tt) and at most 132.1 mV (pgood, slow_cold).

Whole-circuit runs slowed by coupling capacitance
   With the extracted detector in the whole circuit, the removal bench finished at tt and fast_hot but had not finished after 60 minutes at slow_cold (rf_removal, slow_cold). The first 1.5 us of that run took 211 s extracted against 55 s on the schematic. With each of the 576 coupling capacitors of the extraction moved to ground, at the same total capacitance, it took 55 s, so the couplings between nets set the cost and not the added load. The models configuration therefore simulates the extraction with each coupling under 1 fF moved to ground at both of its nets, which keeps the 55 larger ones. The start-up bench at slow_cold then took 112 s per range, against 388 s on the full extraction and 98 s on the schematic, and its start-up times were 5 to 9% longer than on the full extraction (1.149 us and 1.323 us against 1.088 us and 1.216 us). The detector alone is still signed off on the full extraction.

Model
-----

Rectifier table without the detuning
   The first table drove the rectifier with a sine current source at a held VRECT and the averaged loop used only the in-phase fundamental V1. At light load the input fundamental is mostly capacitive, so the loop ran at too large a current and the passive level overshot: 2.97 V at 1 us on 3.0 V peak, against 2.56 V in the transistor start-up. The model's start-up came 7.6% and 19.4% early (1.6 V and 2.4 V range, slow_cold, model bench run outside CI with the first table). The loop now carries the loop current as a phasor and the table's quadrature part with it.

Sine current drive read the light-load rectifier as a capacitor
   With the quadrature part in the loop, the same table left the model late, by 13% and 19% on a coarse grid and 30% and 22% with seven more currents below 1 mA (slow_cold). A run of the source network into a held VRECT showed why: at 2.2 V peak and 1.6 V the product's input fundamental is 2.19 V in phase and -0.08 V in quadrature, where the current-driven table gave 2.11 V and -1.18 V at the same 0.32 mA. The loop current of the product carries harmonics, which a current source forbids. The table is now measured through the coil network with its series resistor raised to 250 ohm, so that each drive level settles within two cycles, and the drive levels sit around the onset of conduction. The model's start-up then agrees within 8.3% at every corner.

Passive level creeps past the product's plateau
   The passive switch's gate hangs on a node held by 1.2 pF and a 4 Mohm pull-down, so it settles over microseconds and a table held a few cycles per level cannot take its state. After about 1 us the model's VRECT keeps rising on the 2.2 V peak input (2.26 V at 2 us against 1.87 V in the transistors, slow_cold) while the start-up is decided before that. A table with the gate forced to three levels and the gate as a state of its own was tried with the transistors' own gate voltage fed in, and still missed the trajectory by 5 to 10%, so it was not kept. The datasheet states the model's passive level as valid up to the power-good decision only.

Start-up on the segmented high side (open)
   The model's start-up now hands the switches to the active table once VRECT passes the hand-over level and the drivers' ready delay has passed, as the early bias does in the product, and the model bench tabulates both modes. It still came early against the transistors: 0.42 us against 0.52 us (1.6 V range, -19.8%) and 0.72 us against 0.86 us (2.4 V range, -16.0%) at tt (model bench run before CI). The transistor start-up shows why. The passive gate holds charge from vss through their replicas and lag VRECT by up to 0.9 V for the first 0.25 us, so the switches conduct in reverse as well, and the storage passes 1.6 V about 75 ns later than in the model, whose table is measured with settled holds. At the new start-up of about 0.5 us those 75 ns are 15 to 20%. Three attempts were made. The shunt table was begun at 2.4 V instead of 2.8 V, because the new clamp acts near 2.65 V, which moved the 2.4 V range to +12.3% and left the 1.6 V range at -19.8%; it was kept. Hold chains with ten times the replica current and width followed VRECT faster and gave -14.0% and -16.7%, but the passive level of the 3.0 V input at ff and 85 C fell to 2.48 V with the lift at b=6 and to 2.47 V at b=7 (rectifier_block, fast_hot, under the 2.5 V of passive_high), so they were not taken. The model needs the hold nodes as states of their own, or a hold that follows VRECT without a replica's lag.

Hold as a state of the model (open)
   The passive gate's hold is now a state of the model. Two block runs at the corner give its chain: a DC sweep of the hold node at 16 VRECT levels (the replica's current into the node, and its settled level), and the node's capacitance (about 2.8 pF) and coupling to VRECT (about 0.3 pF) at four levels. The rectifier table is measured with the passive gates, and the small segment's gate while passive, held 0.3 V and 0.6 V below their hold nodes, and the loop reads it at the model's present lag below the settled level. The first hold model took the replica's current from the DC sweep alone, and its node trailed a transistor run of the hold chain on a start-up ramp by up to 24% of the largest lag (tt). The replica's gate hangs between 0.5 and 4 Mohm with about 76 fF of its own, so on a fast rise it lags the node and the replica delivers more current than the DC sweep shows. With that gate as a second state, taken from the same sweep and the capacitance run, the model follows the transistor run within 5.3% of the largest lag, which the unit test now holds. The start-up agreement went the other way. With the first hold model the model bench gave -6.8% and +1.3% (1.6 V and 2.4 V range, tt), and with the validated hold the model gave -23.2% and +0.3% at tt (from the tt block runs, start-up integrated outside the bench) and the model bench -29.9% and -1.0% at slow_cold (working tree of this issue, outside CI). Fed with the transistors' own hold waveform, the model is still 10.6% early at tt, and its VRECT runs 0.17 V ahead at 0.1 us, before the hold matters. With the coil current rebuilt from rf1 - rf2 of the transistor run, the model's loop current grows to 7.9 mA at 0.14 us against 6.9 mA, and at the transistors' own VRECT, loop current and lag the table gives 18 to 47% more output than the storage takes (0.08 to 0.14 us, tt). So during the first 0.15 us the table, measured at a held VRECT through the 250 ohm drive, rectifies better than the product does, and the slower first hold model only hid that. Extra passive rows at 0.6, 1.3 and 1.9 V moved the figure by less than 0.4 points and were not kept. With the IP's own capacitance (next entry) the model bench gives 18.6%, 25.4% and 13.9% at tt, slow_cold and fast_hot (-18.6% and +1.3%, -25.4% and -0.4%, -8.5% and -13.9% for the two ranges), so model_agreement is met at fast_hot only.

Storage filled by the IP's own capacitance
   The loop charged the 200 pF storage alone. The IP holds about 45 to 50 pF of its own at VRECT between 0.9 V and 2.4 V, measured by an AC run of the whole IP with the rf nodes at VRECT/2 (tt). The rectifier, its active diodes and the early bias hold only 2 to 13 pF of it, so most sits in the limiter, bias, detector and load switch, which were not taken apart. The model now fills it beside the storage, from a block run at the corner. This moved the 1.6 V range from -23.2% to -18.6% at tt and from -29.9% to -25.4% at slow_cold (model bench).

Drivers ready later on a rising VRECT
   The hand-over's ready delay was measured on a held VRECT, where the comparator's bias had long settled: 54 ns at tt. In the start-up the small segment is first driven about 0.18 us (1.6 V range) and 0.15 us (2.4 V range) after VRECT passes the hand-over level (startup, tt), because the comparator's common gate follows VRECT through its hold capacitor and must come down to its working level first. The release run now ramps VRECT from rest in 0.2 us and lets the early bias enable the diode, as the start-up does, and gives 181 ns and 147 ns at tt. With the first hold model this moved the 1.6 V range from -13.6% to -6.8% at tt (start-up integrated outside the bench from the tt block runs, then confirmed by the model bench).

Table from fewer and shorter runs
   The table took about 3,900 CPU s a corner in CI. It now holds VRECT at five passive and two active levels with six drive levels each (four around the onset of conduction and 4 and 16 mA), an opening of two cycles and 1.5 cycles a level, of which the last whole cycle is measured, and each process runs every hold offset of its level in turn. The 40 mA level and the VRECT rows that the start-up at the minimum inputs does not visit were dropped. With settled holds and the earlier ready delay, the 1.6 V range went from -19.75% (CI run of 592cfed, full table) to -20.9% at tt, so the cuts cost about 1.2 points there (start-up integrated outside the bench from the tt block runs). The 2.4 V range was not compared, because the full table was not run here. The release runs now stop once VOUT has passed its half level, instead of running 14 us. The model's block runs took 536, 576 and 405 CPU s at tt, slow_cold and fast_hot (block_cpu_s of the model bench, working tree of this issue, outside CI), of which the capacitance run of the whole IP took 40, 74 and 29 s.

Table settling at light load
   Each light drive level was held for eight carrier cycles instead of one and a half at 1.6 V and 2.2 V (passive staircase run at tt, outside CI). The DC output still fell for about six cycles after each step, and the settled figures differ from the table by 10 to 35 uA. Fed into the table, they left the model's start-up at 0.426 us, as before, because the start-up is decided in the second to fourth carrier cycles, where the loop current is 3 to 7 mA. The staircase was not changed.

Detector on the transistors' own VRECT
   The model's detector was driven with the cycle-mean VRECT of the transistor start-up (block and transistor runs of the model bench on the previous entry's code, outside CI). PGOOD rose 3% early at tt, 8% early at slow_cold and 5% late at fast_hot for the 1.6 V range. The detector therefore accounts for about 8 of the 25 points at slow_cold, and the rest comes from the VRECT trajectory.

Charge that the storage never sees
   With the coil current rebuilt from rf1 - rf2, the product delivers 1.98 mA to the storage in the second carrier cycle at tt against 2.91 mA from the table at the same VRECT, loop current and hold lag (1.91 mA against 2.97 mA at slow_cold). Two block runs account for part of it. On a VRECT ramp from rest to 2.2 V in 0.25 us, the blocks outside the rectifier draw up to 1.1 mA near 1 V against about 0.4 mA of capacitive current, because the limiter's shunt gate rides up to 0.6 V on its 35 pF before the gate's hold switch has a supply. The model now adds that current over the ramp's rate to the rectifier's own small-signal capacitance, in place of the whole IP's small-signal figure. The current grows with the rate (207 pC over a 125 ns ramp against 120 pC over 250 ns, slow_cold), but a look-up in the model's own rate gave no further gain, so a single ramp is run. The hold node, run with the rf nodes swinging as a lossless full-wave input, follows the model best with its capacitance scaled by 1.1 at every corner, a load that the small-signal run with the rf nodes held misses. Both were kept. The model bench outside CI on the working tree of this issue then gave the figures below, so model_agreement is still missed at tt and slow_cold.

   ==========  =================  =================  ============  ==============
   Corner      1.6 V range        2.4 V range        Worst before  Block CPU (s)
   ==========  =================  =================  ============  ==============
   tt          -15.9%             +1.7%              -18.6%        554
   slow_cold   -23.4%             -0.02%             -25.4%        743
   fast_hot    -5.5%              -13.3%             -13.9%        469
   ==========  =================  =================  ============  ==============

   The block CPU of slow_cold is over the specification's 600 s in that run because the machine was shared. The unchanged rectifier table runs took 1.35 to 1.7 times the CPU of the previous entry's run, while the new supply and swing runs take 46 s in place of the 79 s of the whole-IP capacitance run.

Start-up at slow_cold (open)
   With the transistors' own hold waveform fed in, the model is still 16% early at slow_cold (the model integrated offline on the block runs of the previous entry's model bench), and the detector alone is 8% early there. The small segment's gate sits near VRECT for the first carrier cycle and then lags the hold node by a further 0.1 to 0.14 V at 0.2 us, in the product and in the swing run, while the table moves both gates by one offset. The limiter's draw also grows with the rate, and VRECT rises in steps on each conducting half cycle. Both are left for the next attempt, which needs the small segment's gate as a state of its own and a table axis for it.

