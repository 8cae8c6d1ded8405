# patch-rectifier

patch-rectifier is a 13.56 MHz inductive-link rectifier and start-up IP for the power-management die of a wearable sensor patch, on IHP SG13G2. It turns the carrier from the patch coil into a rectified supply (VRECT), a power-good flag (PGOOD) and a switched load supply (VOUT). The patch is woken in bursts, so the figure that matters most is the time from RF onset to a clean PGOOD. A static strap selects a 1.6 V or a 2.4 V power-good range.

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rhigh, rppd and cap_cmim, sized from gm/ID, switch and delay tables that the project generates from ngspice sweeps of the kit.

```
          coil 4.7 uH, 20 ohm, tuned by 29.3 pF (off chip)
  rf1 ──────────────┬───────────────────────────────────────────────┐
  rf2 ────────────┐ │                                               │
                  │ │   ┌───────────────────────┐                   │
                  └─┴──►│ rectifier             ├──┬── vrect ───────┼── 200 pF storage (off chip)
                        │ cross-coupled NMOS,   │  │                │
                        │ PMOS switches         │  ├──► limiter (NMOS shunt, bias-free clamp, EA)
                        └──▲────────────────────┘  ├──► bias (beta multiplier) ──► currents
                           │ gate1, gate2          ├──► pgood (rhigh divider, OTA, hysteresis) ──► pgood
                        ┌──┴────────────────────┐  └──► load_switch (PMOS, release delay) ──► vout
                        │ active_diode x2       │◄── enabled by pgood
                        └───────────────────────┘
  vref (1.2 V behind 10 kohm) ──► limiter, pgood          range ──► pgood
```

## Results

Each row of the specification and of the project's own configuration (own), its figure at the typical corner (tt, 27 C), the bench that prints it and whether it is met. The last column gives the range over the three corners (tt; slow_cold: ss, -20 C; fast_hot: ff, 85 C).

| Row | Figure at tt | Limit | Bench | Status at tt | Other corners |
|---|---|---|---|---|---|
| startup_low | 0.664 us | at most 10 us | startup | met | met (0.585 to 0.787 us) |
| startup_high | 0.659 us | at most 10 us | startup | met | met (0.659 to 0.751 us) |
| function_typical | 1.935 V | at least 1.6 V | power_up | met | tt alone |
| function | 1.935 V | at least 1.6 V | power_up | met | missed at fast_hot (1.49 V), pending |
| pce | 86.2 % | at least 65 % | pce | met | missed at fast_hot (61.9 %), pending |
| pce_typical_stretch | 86.2 % | at least 75 % (stretch) | pce | met | tt alone |
| rise_low | 1.607 V | 1.536 to 1.664 V | pgood | met on the schematic; the extracted layout is not built | met |
| rise_high | 2.407 V | 2.304 to 2.496 V | pgood | met on the schematic | met |
| rise_low_mismatch | 20 samples a corner | 1.536 to 1.664 V | pgood | met on the schematic | met, 60 samples from 1.600 to 1.617 V |
| rise_high_mismatch | 20 samples a corner | 2.304 to 2.496 V | pgood | met on the schematic | met, 60 samples from 2.397 to 2.420 V |
| hysteresis_low | 94.0 mV | 50 to 150 mV | pgood | met on the schematic | met (89.1 to 96.9 mV) |
| hysteresis_high | 110.6 mV | 50 to 150 mV | pgood | met on the schematic | met (108.5 to 112.8 mV) |
| vrect_max | 3.216 V | at most 3.5 V | limit | met | met (3.056 to 3.245 V) |
| limiter_stability | 60.7 deg | at least 45 deg | limiter_loop | met | met (57.2 to 63.0 deg) |
| iq | 4.08 uA | at most 10 uA | iq | met | tt alone |
| bias_start | 0.234 us | at most 1 us | bias_startup | met | met (0.225 to 0.244 us) |
| model_agreement | none | at most 15 % | model | not measured: the model is not built | pending |
| pgood_fall_stretch | 0.393 us | at most 2 us (stretch) | rf_removal | met | met (0.368 to 0.536 us) |
| passive_low (own) | 1.804 V | at least 1.7 V | rectifier_block | met | met (1.793 to 1.808 V) |
| passive_high (own) | 2.559 V | at least 2.5 V | rectifier_block | met | met (2.551 to 2.559 V) |
| gate_stress (own) | 4.60 V | at most 3.3 V | limit | missed | missed (up to 4.73 V at slow_cold), pending |
| shunt_leakage (own) | 2.7e-6 uA | at most 20 uA | limiter_block | met | met |
| load_switch_drop (own) | 19.0 mV | at most 50 mV | load_switch_block | met | met (18.4 to 21.4 mV) |
| hold_low (own) | 1.489 V | at most 1.6 V | hold_low | met | met (1.488 to 1.502 V) |

Figures printed beside the rows, at tt: stress_v 3.35 V in the startup bench; clamp_delay_ns is not printed by the limit bench because VRECT never passed 3.3 V; pgood_edges 1 in power_up; iload_ma 2.00 in pce; release delay 5.0 us and open delay 7.7 ns in load_switch_block; active-diode turn-off delay 6.0 ns at VRECT 2.4 V against the 2 ns sizing point (delay table of `make tables`, missed and pending).

Source of each figure: the CI run (`.ci/run` with an empty HOME on a clean clone, which runs `make tables`, the unit tests and `signoff run` whole) of commit a5c3820. Every figure is from the schematic netlist, with junction areas and estimated wire loads; no block is drawn yet, so no figure is extracted and none comes from the model.

The other corners and the mismatch samples are printed by `signoff run`. Every row that is not met at every corner is listed, with its figure and reason, in `signoff/pending`.

## Commands

You need the `signoff` command on the PATH, with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` runs the project's benches at every corner and holds each figure to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, all of them on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Runs the start-up bench at the typical corner, both ranges as parallel runs, prints both start-up times and writes `build/startup_tt.png` (VRECT and PGOOD against time). It installs the Python packages it needs. |
| `make test` | Builds the sizing tables and the detector's layout, runs the unit tests and the rule measurement on the layout, prints `signoff/pending` and runs `signoff run` whole on `signoff/patch_rectifier.toml` and `signoff/pgood.toml`. |
| `make tables` | Writes the gm/ID, switch and active-diode delay tables to `build/sizing/`. |
| `make layout` | Draws the detector into `build/layout/pgood.gds`. `make extracted` also extracts it with `signoff extract` and writes the whole-circuit netlist with the small couplings moved to ground, which every whole-circuit bench needs. `make layout-png` renews `doc/pgood_layout.png`. |
| `make crossings` | Runs each block's shortest bench at the crossings of the operating ranges and writes `doc/crossings.rst`. It takes about 25 minutes. |
| `make power-up-high` | Runs the 2.4 V range power-up at 3.0 V and 3.3 V peak with 2 mA at three corners and writes `doc/power_up_high.rst`. It takes about an hour. |

CI runs `.ci/run`, which installs the Python packages of `requirements.txt` and calls `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf1, rf2 | inout | coil terminals, 2.2 V to 5 V peak differential |
| vrect | output | rectified supply, storage capacitor outside the cell |
| vout | output | load supply, VRECT through the load switch about 5 us after PGOOD rises |
| pgood | output | high (VRECT level) when VRECT is above the selected rising threshold, drives 50 fF |
| range | input | strap, vss selects 1.6 V and vrect selects 2.4 V |
| vref | input | 1.2 V reference behind 10 kohm |
| vss | supply | ground and substrate |

## Design

The rectifier is a gate cross-coupled NMOS pair with two PMOS switches, each driven by an active diode. Until PGOOD rises, each active diode holds its switch gate one replica PMOS drop, less about 120 mV, below VRECT, so the switch conducts forward with a small drop and no bias. This passive mode carries VRECT past each range's threshold. PGOOD then enables the comparators, which turn each switch on while its rf node is above VRECT and off before the current reverses. A latch allows one turn-on per half cycle. Because PGOOD is the enable, the active diodes never drop out while PGOOD is high.

The bias is a beta multiplier with a capacitive start-up kick, 250 nA for each consumer. The limiter is an NMOS shunt on VRECT with a clamp path that needs no bias and an error amplifier that trims the level against VREF. The detector compares a tap of a 48-unit rhigh divider with VREF and switches to the falling tap once PGOOD is high. The load switch releases VOUT through an RC delay of about 5 us after PGOOD rises and opens at once when PGOOD falls.

The detector's comparator cannot follow a supply that collapses at 10 V/us, which is what 2 mA through the load switch does to the 200 pF storage once RF is removed. A brown-out path that needs no bias therefore pulls PGOOD low while VRECT is still above 1.2 V. It compares VRECT itself with VREF, plus a PMOS drop less an NMOS drop, so no divider lag enters. The two drops track, which puts its trip at 1.35 to 1.42 V over process and temperature, below the 1.516 V falling threshold. Its inverter runs from VRECT filtered over about 80 ns, so it still switches hard while VRECT falls through 1.2 V. The path costs about 3 uA.

The detector is drawn by `layout/pgood.py` from the kit's PCells and its own netlist. The 48 divider units lie in one row between grounded dummies, with the units above and below each tap on a common centroid, and the input pair is drawn ABBA between grounded dummy gates. You sign the drawn cell off alone in `signoff/pgood.toml` on Magic's extraction. The whole-circuit benches carry the same extraction with each coupling under 1 fF moved to ground at both of its nets (`layout/ground_couplings.py`), because the 599 couplings made a whole-circuit run at slow_cold about four times slower. The 55 larger couplings are kept.

## Files

| Folder | Content |
|---|---|
| circuit/ | one block a file, and the top level `patch_rectifier.sp` |
| bench/ | ngspice decks, the coil source network and the measurement script of the whole-circuit decks |
| sizing/ | table generators (`make tables`) and the plot script of `doc/gmid_tt.png` and `doc/switch_tt.png` |
| layout/ | the detector's layout script, the grounded-coupling netlist writer, the own rule measurement (LU.b, wide-metal spacing) and the layout picture |
| signoff/ | the two sign-off configurations (`patch_rectifier.toml` of kind models, `pgood.toml` of kind analog), the specification's locked limits and the pending list |
| tests/ | unit tests of the measurement, job and layout code with their cases, and the planted faults in `tests/faults/` |
| doc/ | design review table, design failure notes, the crossings and 2.4 V range power-up records, and plots |

## CPU time

Elapsed time of each bench run in the CI run of commit a5c3820, read from the time stamps of its run folder. Each run is one ngspice thread, and the runs shared the 8 cores, so each time is close to that run's CPU time. The whole CI run took 40.3 minutes from `.ci/run` to the verdict: 2.4 minutes of `make tables` and 37.9 minutes of sign-off simulations. That is longer than the specification's aim of 30 minutes and is on the pending list. The slow_cold start-up run alone takes 33 minutes, and the runs add up to about 3.7 CPU hours, so even perfectly packed on 8 cores they would need about 28 minutes.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup | 821 s | 1986 s | 781 s |
| power_up | 498 s | 1197 s | 522 s |
| limit | 566 s | 1216 s | 617 s |
| hold_low | 448 s | 1070 s | 412 s |
| pce | 288 s | 563 s | 555 s |
| rf_removal | 149 s | 255 s | 159 s |
| rectifier_block | 179 s | 295 s | 180 s |
| limiter_block | 86 s | 138 s | 106 s |
| pgood, with 20 mismatch samples a corner | 2 s a run | 2 s a run | 2 s a run |
| iq | 5 s | tt alone | tt alone |
| bias_startup, limiter_loop, load_switch_block | 2 s or less | 2 s or less | 2 s or less |
