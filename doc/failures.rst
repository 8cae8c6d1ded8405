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
   A larger input device for more turn-off offset made the switch open while forward current still flowed. rf then jumped by about 1.3 V and the switch closed again several times in one half cycle, and the block drew 66 to 119 uA. The offset was taken back. The turn-off delay (7.7 ns at tt) still misses the 2 ns sizing point.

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

Limiter
-------

Shunt on during start-up
   A coupling capacitor from vrect to the shunt gate, with the gate's own overlap capacitance, coupled 0.6 of every start-up ramp onto the gate, so the shunt drew 1.6 mA at VRECT 1.6 V. The plain coupling capacitor was removed.

Detector leakage multiplied into the shunt
   Two mirrors with a total gain of about 660 turned the detector PMOS leakage into a fully-on shunt at 2.4 V and 85 C (49 mA, ff). A 60 nA leaker from the bias cured the leak but slowed the onset clamp.

Shunt gate could not follow the ripple
   The first cut could pull the shunt gate down only with the amplifier's 0.25 to 0.5 uA, so the shunt held its gate at the ripple peak and VRECT swung from 1.35 V to 3.5 V with 30 mA of sink at 5 V peak. Its peak was 3.8 V at tt and 4.0 V at slow_cold (limiter_block). The sink current at 5 V peak is about 20 mA at a 3.1 V mean, not the 10 to 13 mA of the plan, so in-cycle conductance well above the 34 mS of 200 pF at 27 MHz is needed.

Benches
-------

Whole-circuit runs stopped at a relaxed tolerance
   At reltol 1e-4 the start-up deck had not finished after 23 CPU minutes with the first active diode, because the active diodes force steps of about 75 ps. At 1e-3, and again at 3e-4, the power-up run stopped on a time step too small within its first microsecond (power_up, tt), while at 1e-4 it ran through. The whole-circuit decks therefore keep the configuration's 1e-4 and pay the CPU time.
