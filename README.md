# patch-rectifier

patch-rectifier is a 13.56 MHz inductive-link rectifier and start-up IP for the power-management die of a wearable sensor patch, on IHP SG13G2. It turns the carrier from the patch coil into a rectified supply (VRECT), a power-good flag (PGOOD) and a switched load supply (VOUT). The patch is woken in bursts, so the figure that matters most is the time from RF onset to a clean PGOOD. A static strap selects a 1.6 V or a 2.4 V power-good range.

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, rhigh, rppd and cap_cmim, sized from gm/ID, switch and delay tables that the project generates from ngspice sweeps of the kit. The block testbenches include a current-driven commutation case of the high side (`bench/commutation.sp`). The development benches that no row uses (commutation, early_bias_block, rectifier_active with the active and overload runs of the rectifier block, and limiter_onset with the limiter's 5 V onset) are in the configuration for `signoff sim`, and `signoff run` leaves them out.

```
          coil 4.7 uH, 20 ohm, tuned by 29.3 pF (off chip)
  rf1 ──────────────┬───────────────────────────────────────────────┐
  rf2 ────────────┐ │                                               │
                  │ │   ┌───────────────────────┐                   │
                  └─┴──►│ rectifier             ├──┬── vrect ───────┼── 200 pF storage (off chip)
                        │ cross-coupled NMOS,   │  │                │
                        │ segmented active PMOS,│  ├──► limiter (armed NMOS shunt, bias-free clamp, EA) ──► clamp
                        │ passive PMOS at hold  │  ├──► bias (beta multiplier) ──► currents
                        └──▲────────────────────┘  ├──► pgood (rhigh divider, OTA, hysteresis) ──► pgood
                           │ gates, holds          └──► load_switch (PMOS, release delay) ──► vout
                        ┌──┴────────────────────┐
                        │ active_diode x2       │◄── enable, bias ── early_bias (from VREF; hand-over
                        └───────────────────────┘◄── clamp             level 1.7 V, PGOOD, clamp)
  vref (1.2 V behind 10 kohm) ──► early_bias, limiter, pgood          range ──► pgood
```

## Results

The datasheet, `doc/datasheet.rst`, describes the IP for its user: operation, ports, operating conditions, each range's holding amplitude, the results below, and the curves of start-up, efficiency, thresholds, threshold yield and the burst train.

Each row of the specification and of the project's own configuration (own), with its figure at each corner (tt: 27 C; slow_cold: ss, -20 C, wcs passives; fast_hot: ff, 85 C, bcs passives). A range is the spread over the 20 fixed-seed mismatch samples of that corner.

Every figure comes from the CI run of commit b580ad8 (`.ci/run` with an empty HOME on a clean clone, which ran `make tables`, the unit tests and `signoff run` whole on both configurations), which ended after 48 minutes with SIGNOFF OPEN for `patch_rectifier.toml`, every failure on the pending list, and SIGNOFF PASS for `pgood.toml`. The benches marked extracted simulate the power-good detector extracted from its layout, with each coupling under 1 fF moved to ground, and every other block on its schematic with estimated wire loads. rise_low_extracted is judged on Magic's full extraction of the detector alone. The block benches marked schematic do not contain the detector. signoff prints the rows of `patch_rectifier.toml` as met "on the schematic", because blocks other than the detector are schematics there. The model bench compares the model's start-up with the transistor start-up of both ranges, and reads those transistor runs from the startup bench, which runs them once for both benches. The power_up and rf_removal benches read one run, up to the removal of the carrier and from it. Against the CI run of commit 7c092a1, the clamp flag's Schmitt trigger and the active diodes' held flag moved the rows that see them by little. gate_stress fell at fast_hot (3.901 V against 3.919 V), model_agreement fell at tt and slow_cold (15.35% and 22.34% against 15.66% and 23.15%) and rose at fast_hot (8.09% against 8.06%), gate_stress_startup rose from 3.558 V to 3.559 V at slow_cold and onset_startup_high from 0.476 us to 0.477 us at fast_hot, function_typical rose from 1.842 V to 1.865 V and vout_ready fell from 1.748 us to 1.683 us at tt, and the other rows moved by less than 10 mV, 0.05 percentage points or 10 ns. The clamp_light and clamp_trip rows are new. Their runs at tt of the circuit before the Schmitt trigger, made by `signoff sim` on commit defa334 outside CI, gave VRECT up to 4.08 V, cycle means spread over 1.01 V and 24 PGOOD falls at 4.2 V peak, and 0.141 V of spread at 3.3 V peak.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| startup_low | at most 10 us | 0.522 | 0.674 | 0.395 | startup | extracted | met |
| startup_high | at most 10 us | 0.804 | 1.081 | 0.679 | startup | extracted | met |
| function_typical | at least 1.6 V | 1.865 | - | - | power_up | extracted | met |
| function | at least 1.6 V | 1.865 | 1.847 | 1.864 | power_up | extracted | met |
| pce | at least 65 % | 83.93 | 81.97 | 84.61 | pce | extracted | met |
| pce_typical_stretch | at least 75 % (stretch) | 83.93 | - | - | pce | extracted | met |
| rise_low | 1.536 to 1.664 V | 1.616 | 1.619 | 1.615 | pgood | extracted | met |
| rise_high | 2.304 to 2.496 V | 2.417 | 2.416 | 2.416 | pgood | extracted | met |
| rise_low_mismatch | 1.536 to 1.664 V | 1.610 to 1.622 | 1.612 to 1.625 | 1.608 to 1.620 | pgood | extracted | met |
| rise_high_mismatch | 2.304 to 2.496 V | 2.407 to 2.428 | 2.407 to 2.428 | 2.407 to 2.427 | pgood | extracted | met |
| hysteresis_low | 50 to 150 mV | 112.98 | 117.61 | 106.44 | pgood | extracted | met |
| hysteresis_high | 50 to 150 mV | 129.18 | 127.88 | 127.74 | pgood | extracted | met |
| vrect_max | at most 3.5 V | 3.053 | 3.092 | 2.993 | limit | extracted | met |
| limiter_stability | at least 45 deg | 72.50 | 73.69 | 72.55 | limiter_loop | schematic | met |
| iq | at most 10 uA | 8.696 | - | - | iq | extracted | met |
| bias_start | at most 1 us | 0.168 | 0.176 | 0.162 | bias_startup | schematic | met |
| model_agreement | at most 15 % | 15.35 | 22.34 | 8.09 | model | model against extracted | missed at tt, slow_cold, listed |
| pgood_fall_stretch | at most 2 us (stretch) | 0.189 | 0.170 | 0.192 | rf_removal | extracted | met |
| passive_low (own) | at least 1.7 V | 2.183 | 2.470 | 1.834 | rectifier_block | schematic | met |
| passive_high (own) | at least 2.5 V | 2.890 | 3.124 | 2.669 | rectifier_block | schematic | met |
| gate_stress (own) | at most 3.3 V | 3.913 | 3.951 | 3.901 | limit | extracted | missed at tt, slow_cold, fast_hot, listed |
| shunt_leakage (own) | at most 20 uA | 3.5e-05 | 6.6e-08 | 0.0083 | limiter_block | schematic | met |
| load_switch_drop (own) | at most 50 mV | 18.92 | 20.56 | 18.41 | load_switch_block | schematic | met |
| hold_low (own) | at most 1.6 V | 1.444 | 1.422 | 1.465 | hold_low | extracted | met |
| gate_stress_startup (own) | at most 3.3 V | 3.523 | 3.559 | 3.388 | startup | extracted | missed at tt, slow_cold, fast_hot, listed |
| vrect_envelope (own) | at most 0.1 V | 0.00101 | 0.00058 | 0.00014 | power_up | extracted | met |
| brownout (own) | at least 1.0 V | 1.261 | 1.243 | 1.245 | rf_removal | extracted | met |
| onset_startup_high (own) | at most 0.6 us | 0.691 | 0.932 | 0.477 | limit | extracted | missed at tt, slow_cold, listed |
| vout_ready (own) | at most 3 us | 1.683 | 2.666 | 1.162 | power_up | extracted | met |
| pgood_response (own) | at most 0.1 us | 0.833 | 1.140 | 0.567 | pgood_response | extracted | missed at tt, slow_cold, fast_hot, listed |
| clamp_light_spread (own) | at most 0.1 V | 0.146 | 0.022 | 0.172 | clamp_light | extracted | missed at tt, fast_hot, listed |
| clamp_light_vrect_max (own) | at most 3.5 V | 3.018 | 3.044 | 2.946 | clamp_light | extracted | met |
| clamp_light_pgood (own) | at most 0 | 0 | 0 | 0 | clamp_light | extracted | met |
| clamp_trip_spread (own) | at most 0.1 V | 0.028 | 0.019 | 0.040 | clamp_trip | extracted | met |
| clamp_trip_vrect_max (own) | at most 3.5 V | 2.895 | 2.990 | 2.889 | clamp_trip | extracted | met |
| clamp_trip_pgood (own) | at most 0 | 0 | 0 | 0 | clamp_trip | extracted | met |
| rise_low_extracted | 1.536 to 1.664 V | 1.610 to 1.622 | 1.612 to 1.625 | 1.608 to 1.620 | pgood (`pgood.toml`) | extracted, full | met |

The drawn detector passes the kit's KLayout DRC with no error, matches its schematic in LVS (89 devices, 6 ports) and measures 448 um by 66 um (29747 um2), in the CI run of commit b580ad8, and its layout has not changed since commit ff50b3b. The project's own measurement of LU.b and the wide-metal spacing rules finds no violation on it (`layout/rules.py`, same run). Four faults are planted, and the same run caught each: the large PMOS segments wired to the small segments' gate nets fail passive_low (1.26 to 1.30 V, rectifier_block), the wrong bias mirror ratio fails bias_start (13.7 to 21.8 us), the 2.4 V range's rising tap moved onto its falling tap fails hysteresis_high (29.6 to 33.4 mV), and the input pair's dummies wired to the pair's nets fail LVS (`pgood.toml`). The tap fault also moved the model's rise_high figure from 2.417 V to 2.320 V at tt (the detector model measured on a patched copy, outside CI).

Other figures printed by the CI run. At 5 V peak the limit bench's clamp holds a lowest cycle mean of VRECT of 2.70 V and 2.74 V over the last 2 us of the 0 degree onset run, with troughs of 2.55 V and 2.57 V, peaks of 2.82 V and 2.86 V and cycle means spread over 0.022 V and 0.024 V (tt and fast_hot). At slow_cold the clamp holds for about 4 us, and then the large PMOS segment turns off after its current has reversed and VRECT falls to about 1.4 V in every half cycle, so the same window gives a lowest cycle mean of 2.49 V, a trough of 1.38 V, a peak of 2.90 V and a spread of 0.21 V (clamp_slow_cold in signoff/pending, doc/failures.rst). pgood_edges is 1 in power_up at every corner, and iload_ma is 2.00 mA in pce at every corner. The load switch releases 1.14 / 1.80 / 0.67 us after PGOOD at tt / slow_cold / fast_hot (load_switch_block), and VOUT carries the load for good 1.68 / 2.67 / 1.16 us after RF onset (vout_ready). signoff notes that the operating point of the rectifier_block deck converged only by ngspice's transient fallback; that deck starts from rest, and its passive figures are the same as before the solver change. The commutation bench (70 mA driven into the rf nodes, VRECT held at 2.7 V) gives a largest rf swing of 4.00 V at tt and 4.11 V at slow_cold and a turn-off 5.9 and 6.8 ns after the current zero (signoff sim of the same circuits outside CI, on commit 16172fb). The active-diode turn-off comes 6.85 ns after the current zero at VRECT 2.4 V tt against the 2 ns sizing point, and 7.90 ns at the 1.7 V hand-over level slow and cold against 4 ns (delay table of `make tables` in the CI run of commit 25aaefb), missed and listed.

The runs outside CI are recorded in `doc/crossings.rst` (every block's shortest testbench at the crossings of process, passives, temperature and supply, the limiter's loop and stepped clamp at every crossing, the whole-circuit power-up into 2 mA at the four crossings of ss and ff with -20 C and 85 C, each run to its end, the limit, clamp_light and clamp_trip benches at the fast crossings, and clamp_sweep at tt and fast_cold), `doc/limiter_grid.rst` (the limiter's loop and stepped clamp at the 27 combinations of process, passives and temperature), `doc/power_up_high.rst` (the 2.4 V range with 2 mA), `doc/yield.rst` and `doc/bursts.rst`. The crossings record was renewed on commit eb04522, before the clamp flag's Schmitt trigger and the active diodes' held flag, and `make crossings` with the new clamp_light, clamp_trip and clamp_sweep runs has not yet finished on the present circuit (records_renewal in signoff/pending). On eb04522 it found the quiescent current over 10 uA at the hot crossings (iq_crossings in signoff/pending), and the clamp wandering at 3.3 V peak and collapsing at 4.2 V peak at ff and -20 C. The collapse is mended, and clamp_trip holds 4.2 V peak at the three CI corners, while the wander at 3.3 V peak stays open (clamp_light_spread in signoff/pending). The other records were made on the circuit before the segmented high side and the shorter load switch release (commits ff50b3b and da94f9c) and have not been renewed for them. The detector's yield record still applies, because the detector has not changed. Every open row is listed, with its figure and reason, in `signoff/pending`.

## Commands

You need the `signoff` command on the PATH, with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` runs the project's benches at every corner and holds each figure to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, all of them on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Runs the start-up bench at the typical corner, both ranges as parallel runs, prints every figure of the bench and writes `build/startup_tt.png` (VRECT and PGOOD against time). It installs the Python packages it needs, draws the plot, prints the seconds that the install, the layout and extraction, the simulation and the plot took, and then exits with signoff's status, which is non-zero while gate_stress_startup is listed. On a fresh clone of commit c69d4cc with an empty HOME it took 125 s: install 2 s, layout and extraction 5 s, simulation 116 s and plot 2 s. |
| `make test` | Builds the sizing tables and the detector's layout, runs the unit tests and the rule measurement on the layout, prints `signoff/pending` and runs `signoff run` whole on `signoff/patch_rectifier.toml` and `signoff/pgood.toml`. |
| `make tables` | Writes the gm/ID, switch and active-diode delay tables to `build/sizing/`. |
| `make layout` | Draws the detector into `build/layout/pgood.gds`. `make extracted` also extracts it with `signoff extract` and writes the whole-circuit netlist with the small couplings moved to ground, which every whole-circuit bench needs. `make layout-png` renews `doc/pgood_layout.png`. |
| `make crossings` | Runs each block's shortest bench at the crossings of the operating ranges, the whole-circuit power-up into 2 mA at the four crossings of ss and ff with -20 C and 85 C, the limit, clamp_light and clamp_trip benches at the three fast crossings where the first limiter relaxed, and the clamp flag's trip from 4.0 V to 4.6 V peak in 0.1 V steps at tt and fast_cold (clamp_sweep), and writes `doc/crossings.rst`. |
| `make limiter-grid` | Runs the limiter's loop and stepped-clamp testbenches at the 27 combinations of process (tt, ss, ff), passives (bcs, typical, wcs) and temperature (-20, 27 and 85 C), and writes `doc/limiter_grid.rst`. It takes a few minutes. |
| `make power-up-high` | Runs the 2.4 V range power-up at 3.0 V and 3.3 V peak with 2 mA at three corners and writes `doc/power_up_high.rst`. It takes about an hour. |
| `make yield` | Measures the detector's offset and divider spreads from 20 mismatch samples each at three corners, draws 10^5 detectors and writes `doc/yield.rst` and `doc/yield.png`. |
| `make bursts` | Runs the model bench with the active switches tabulated at three corners (`make model-run`), then a burst train of 10^4 bursts in each range on the tt parameters, and writes `doc/bursts.rst` and `doc/bursts.png`. |
| `make curves` | Writes the datasheet's model curves (`doc/model_curves.png`) and the extracted detector's thresholds against temperature (`doc/thresholds_temperature.png`). |

CI runs `.ci/run`, which installs the Python packages of `requirements.txt` and calls `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf1, rf2 | inout | coil terminals, 2.2 V to 5 V peak differential |
| vrect | output | rectified supply, storage capacitor outside the cell |
| vout | output | load supply, VRECT through the load switch about 1.2 us after PGOOD rises |
| pgood | output | high (VRECT level) when VRECT is above the selected rising threshold, drives 50 fF |
| range | input | strap, vss selects 1.6 V and vrect selects 2.4 V |
| vref | input | 1.2 V reference behind 10 kohm |
| vss | supply | ground and substrate |

## Design

The rectifier is a gate cross-coupled NMOS pair (1000 um each) with a segmented active PMOS on each high side: a 160 um segment for light load and a 2400 um segment that is driven only while the limiter's clamp flag is high, so its gate charge is spent only in overload. Each active diode takes a change of the flag only while its switch is off, so the large segment is never switched in or out part way through a half cycle. Beside them a 320 um passive PMOS is gated at all times by a threshold-compensated hold, one replica PMOS drop less about 0.2 V below VRECT, so it conducts forward with a small drop and no bias. Until its active diode is enabled, the small segment sits at the same hold. This passive mode carries VRECT past the hand-over level of 1.7 V. The active diodes take their bias from the early bias, a current of about 0.5 uA referenced to VREF through rppd, which is valid about 60 ns after VRECT passes 1.2 V, because VREF is present before RF onset. The early bias enables both active diodes once VRECT passes 1.7 V (1.62 V falling), and also while PGOOD or the clamp flag is high, in both ranges. Each active diode is ready 55 to 85 ns after its enable (rectifier_active, a development bench that CI does not run). Its comparator turns the switch on while the rf node is above VRECT and off as the current falls. It trips a few tens of mV early by design, which is less than the small segment's drop at light load, so it never cuts the switch off in mid-conduction. While the large segment runs, a switched sink moves the trip further ahead, because otherwise the large segment turns off after the current reverses and the reverse current pulls VRECT down every half cycle. The turn-off still comes 5 to 8 ns late at 70 mA, which is what overstresses the rf devices at 5 V peak (gate_stress). A latch allows one turn-on per half cycle.

The bias is a beta multiplier with a capacitive start-up kick, 250 nA for the limiter and for the detector. The limiter is a 4000 um NMOS shunt on VRECT. Its gate follows VRECT within the carrier cycle through 35 pF of cap_cmim once the clamp is armed, and is held at vss while it is not, so the shunt is dead during start-up. A comparator that needs no bias arms it, and an error amplifier trims the level against VREF, so the cycle mean of VRECT at 5 V peak sits near 2.7 V, above the 2.4 V range's rising threshold. The amplifier's input pair is balanced by a 1:1 mirror of its reference side, so the level is set by the divider tap against VREF and by the gate's DC current, not by the tail current, and it stays above the arm detector's trip in the loop and stepped-clamp testbenches at every corner. The loop keeps 63 deg or more from 1 mA to 48 mA of shunt current at every combination of process, passives and temperature (doc/limiter_grid.rst). A 1/670 replica of the shunt sets the clamp flag through a Schmitt trigger, which trips near 4 mA of shunt current and releases near 2.3 mA, so the flag never rests at mid level when the shunt's current sits at its trip with the carrier's ripple on it. The detector compares a tap of a 48-unit rhigh divider with VREF and switches to the falling tap once PGOOD is high. The load switch releases VOUT through an RC delay of about 1.2 us after PGOOD rises and opens at once when PGOOD falls.

The detector's comparator cannot follow a supply that collapses at 10 V/us, which is what 2 mA through the load switch does to the 200 pF storage once RF is removed. A brown-out path that needs no bias therefore pulls PGOOD low while VRECT is still above 1.2 V. It compares VRECT itself with VREF, plus a PMOS drop less an NMOS drop, so no divider lag enters. The two drops track, which puts its trip at 1.35 to 1.42 V over process and temperature, below the 1.516 V falling threshold. Its inverter runs from VRECT filtered over about 80 ns, so it still switches hard while VRECT falls through 1.2 V. The path costs about 3 uA.

The detector is drawn by `layout/pgood.py` from the kit's PCells and its own netlist. The 48 divider units lie in one row between grounded dummies, with the units above and below each tap on a common centroid, and the input pair is drawn ABBA between grounded dummy gates. You sign the drawn cell off alone in `signoff/pgood.toml` on Magic's extraction. The whole-circuit benches carry the same extraction with each coupling under 1 fF moved to ground at both of its nets (`layout/ground_couplings.py`), because the 599 couplings made a whole-circuit run at slow_cold about four times slower. The 55 larger couplings are kept.

The model integrates the averaged loop of the coil and the storage over a rectifier table, with the loop current as a phasor. The passive gates' holds start at vss and lag VRECT by up to 0.9 V during a start-up, so each hold is a state of the model: its replica current into the hold node comes from a DC sweep of the hold chain at the corner, its capacitance and its coupling to VRECT from a second block run, and the replica's own gate is a second state behind its divider. The rectifier table is measured with the holds held at 0, 0.3 and 0.6 V below their hold nodes, one ngspice process for each VRECT level, and the loop reads it at the hold's present lag. The storage is filled beside the IP's own 45 to 50 pF at VRECT, and the active table takes over after the drivers' ready delay measured on a rising VRECT. `tests/test_model_hold.py` holds the model's hold against a transistor run of the hold chain on a start-up ramp, whose case `make hold-case` writes.

## Files

| Folder | Content |
|---|---|
| circuit/ | one block a file (rectifier, active diode, early bias, bias, limiter, detector, load switch), and the top level `patch_rectifier.sp` |
| bench/ | ngspice decks, the coil source network, the measurement script of the whole-circuit decks, the script that starts a bench's runs in parallel (`jobs.py`), and the configurations and record script of the runs outside CI (`crossings.toml`, and `limiter_grid.toml` with the 27 corners of the limiter grid) |
| sizing/ | table generators (`make tables`) and the plot script of `doc/gmid_tt.png` and `doc/switch_tt.png` |
| layout/ | the detector's layout script, the grounded-coupling netlist writer, the own rule measurement (LU.b, wide-metal spacing) and the layout picture |
| signoff/ | the two sign-off configurations (`patch_rectifier.toml` of kind models, `pgood.toml` of kind analog), the specification's locked limits and the pending list |
| model/ | the model: rectifier table at held hold offsets, passive gate hold, the IP's own capacitance at VRECT, detector thresholds and noise, detector timing, hand-over and release, averaged start-up loop, burst train, threshold yield, the model bench (`agree.py`) and the record writer |
| tests/ | unit tests of the measurement, job, layout and model code with their cases, and the planted faults in `tests/faults/` |
| doc/ | the datasheet, design review table, design failure notes, the crossings, limiter grid, 2.4 V range power-up, threshold yield and burst train records, and plots |

## CPU time

Elapsed time and CPU seconds of each bench at each corner in the CI run of commit b580ad8. The elapsed time is read from the time stamps of the bench's run folders. The CPU seconds are summed over the bench's ngspice runs, which each bench prints as cpu_s (the model bench as block_cpu_s for its own block runs), and the CPU budget is that of the architecture for one corner. signoff runs up to eight benches at once, and the startup, limit, clamp_light, clamp_trip and model benches start two, four, two, two and up to three ngspice runs of their own, so at times more runs than cores shared the 8 cores. For its first 30 minutes `make crossings` also ran beside it on the same cores, at normal priority for 20 minutes and then at the lowest, and it was then stopped. That load raised the CPU seconds of the same decks by about half against the CI run of commit 7c092a1 (pce 605 s against 368 s at tt, on a circuit that differs only in the clamp flag's trigger and the active diodes' held flag), and the whole run took 48 minutes, so neither the sums nor the time below are those of a quiet machine. clamp_light and clamp_trip are new. The architecture gives them no budget of their own, and together they take about 1,300 to 1,400 CPU s a corner on this run.

| Bench | Budget | tt elapsed | tt CPU | slow_cold elapsed | slow_cold CPU | fast_hot elapsed | fast_hot CPU |
|---|---|---|---|---|---|---|---|
| startup (two ranges in parallel, read by the model bench too) | 600 s | 189 s | 177 s | 259 s | 234 s | 147 s | 132 s |
| power_up (one run, read by rf_removal too) | 600 s | 1169 s | 675 s | 1244 s | 751 s | 1019 s | 580 s |
| pce (one run) | 400 s | 1063 s | 605 s | 1070 s | 623 s | 1054 s | 618 s |
| limit (four runs in parallel) | 2000 s | 965 s | 1178 s | 943 s | 1192 s | 716 s | 993 s |
| clamp_light (two runs in parallel) | - | 481 s | 662 s | 530 s | 653 s | 505 s | 628 s |
| clamp_trip (two runs in parallel) | - | 555 s | 757 s | 519 s | 742 s | 496 s | 656 s |
| hold_low | 600 s | 554 s | 463 s | 532 s | 452 s | 667 s | 457 s |
| model (block runs, one at a time beside the start-up runs) | 600 s | 429 s | 378 s | 612 s | 515 s | 354 s | 321 s |
| rectifier_block | 700 s | 245 s | 139 s | 216 s | 160 s | 208 s | 161 s |
| limiter_block | 700 s | 75 s | 54 s | 74 s | 58 s | 100 s | 73 s |
| pgood (nominal and 20 samples) | | 154 s | 134 s | 247 s | 132 s | 327 s | 120 s |
| pgood_response, iq, limiter_loop, bias_startup, load_switch_block | | 71 s or less each | 60 s | 71 s or less each | 56 s | 47 s or less each | 45 s |
| rf_removal (reads the power_up run) | | 1 s | | 43 s | | 1 s | |
| Sum of the corner | | | 5282 s | | 5568 s | | 4784 s |

On this loaded run pce and power_up are over their budgets at every corner, and hold_low is within it. In the CI run of commit 7c092a1, on a machine without the crossings beside it, only pce at slow_cold was over (449 s against 400 s), and both stay listed under cpu_budget in signoff/pending. The pce run cannot start from a precharged storage without moving its figure (doc/failures.rst, Benches), so it still runs from rest.
