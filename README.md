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

The table is filled in from the last whole sign-off run. Every figure is from the schematic netlist (junction areas and estimated wire loads, no layout yet) at the typical corner (tt, 27 C), from the bench named.

RESULTS_TABLE

The other corners and the mismatch samples are printed by `signoff run`. Every row that is not met at every corner is listed, with its figure and reason, in `signoff/pending`.

## Commands

You need the `signoff` command on the PATH, with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` runs the project's benches at every corner and holds each figure to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures, all of them on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Runs the start-up bench at the typical corner for both ranges, prints both start-up times and writes `build/startup_tt.png` (VRECT and PGOOD against time). It installs the Python packages it needs. |
| `make test` | Builds the sizing tables, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/patch_rectifier.toml` whole. |
| `make tables` | Writes the gm/ID, switch and active-diode delay tables to `build/sizing/`. |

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

## Files

| Folder | Content |
|---|---|
| circuit/ | one block a file, and the top level `patch_rectifier.sp` |
| bench/ | ngspice decks, the coil source network and the measurement script of the whole-circuit decks |
| sizing/ | table generators (`make tables`) and the plot script of `doc/gmid_tt.png` and `doc/switch_tt.png` |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| tests/ | unit tests of the measurement code, with their cases |
| doc/ | design review table, design failure notes and plots |

## CPU time

CPU_TABLE
