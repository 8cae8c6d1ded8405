Limiter loop gain from 1 mA to the full clamp current, unloaded and loaded
.include ../circuit/bias.sp
.include ../circuit/limiter.sp

.param supply=2.6

* rectifier and tank as their envelope equivalent
* R' is pi^2/8 of the 20 ohm coil and 5 ohm of switches. The shunt's in-cycle conductance
* (coupling capacitors and slope capacitor) hangs on vrect, so it counts as plant.
Venvelope envelope 0 {supply}
Rprime envelope tank 31
Lprime tank vrect 11.6u
Cstore vrect 0 200p
Rload vrect 0 1e12

* reference behind 10 kohm
Vreference reference 0 {vref}
Rreference reference vref 10k

* bias with its other consumers
XBIAS vrect ib_lim ib_pg 0 bias
XLPG ib_pg ib_pg 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* limiter, loop broken at sense
Lbreak vrect sense 1
Cinject inject sense 1
Vinject inject 0 dc 0 ac 1
XLIM vrect sense vref ib_lim clamp 0 limiter
Cclamp clamp 0 20f

* Start every operating point armed, with the clamp flag low. The arm logic has hysteresis, and a
* light clamp below the arm level exists only on the armed branch, which the transient reaches
* through the onset. The flag's Schmitt trigger is bistable between about 2.3 mA and 4 mA of shunt
* current, and a start that was not one of its states made the search miss the loaded 48 mA point
* at slow_cold.
.nodeset v(xlim.arm)=2.4 v(xlim.hold)=0 v(xlim.sensed)=2.6 v(xlim.flag)=0 v(xlim.flag_b)=2.6 v(xlim.clamp)=0 v(xlim.flag_p)=0.5 v(xlim.flag_n)=0

.control
set num_threads=1

* Shunt currents from 1 mA to 48 mA, the largest steady sink at 5 V peak, and the two ends again with
* 2 mA in a resistor, which damps as the product's load does
* Each op opens a new plot, so the search keeps its values in the const plot.
setplot const
compose targets values 1m 2m 5m 15m 48m 1m 48m
compose loads values 0 0 0 0 0 2m 2m
let point = 0
let margin = 1000
let failed = 0
foreach name 1ma 2ma 5ma 15ma 48ma 1ma_loaded 48ma_loaded
  let target = targets[point]
  let load_now = loads[point]
  if load_now > 0
    alter Rload = 1.3k
  else
    alter Rload = 1e12
  end
  echo "run: operating point at $name"

  * set the envelope for the target current by bisection
  let supply_low = 2.3 + 31 * load_now
  let supply_high = 3.2 + 31 * (load_now + target)
  let step = 0
  while step < 18
    let supply = (supply_low + supply_high) / 2
    alter Venvelope dc = supply
    op
    let level = v(vrect)
    set level = "$&level"
    setplot const
    let error = @n.xlim.xms.nsg13_hv_nmos[ids] - target
    if error > 0
      let supply_high = supply
    else
      let supply_low = supply
    end
    let step = step + 1
  end
  let shunt_ma = @n.xlim.xms.nsg13_hv_nmos[ids] * 1e3
  echo "shunt current $&shunt_ma mA at VRECT $level V"
  if abs(error) < 1e-2 * target
    echo "vrect_{$name}_v = $level"
  else
    echo "the search missed $name"
    let failed = failed + 1
  end

  * loop gain from the injection at sense back to vrect
  * A margin is read only where the loop is negative feedback above unity at the lowest frequency,
  * because the phase of an inverted loop crosses unity above 0 deg and would read as over 180 deg.
  ac dec 40 1k 1g
  let gain = db(-v(vrect) / v(sense))
  let phase = 180 / pi * cph(-v(vrect) / v(sense))
  let low_gain = real(-v(vrect)[0] / v(sense)[0])
  set low_gain = "$&low_gain"
  let crossing_hz = -1
  let crossing_phase_deg = -1000
  meas ac crossing_hz when gain=0 fall=last
  meas ac crossing_phase_deg find phase when gain=0 fall=last
  set crossing_hz = "$&crossing_hz"
  set crossing_phase_deg = "$&crossing_phase_deg"
  setplot const
  echo "loop_gain_{$name} = $low_gain"
  if $low_gain <= 0
    echo "the loop is inverted at 1 kHz at $name (loop gain $low_gain), so it is positive feedback"
    let failed = failed + 1
  else
    if $low_gain <= 1
      echo "the loop gain is below unity at 1 kHz at $name, so it never crosses unity"
      let failed = failed + 1
    else
      if ($crossing_hz > 0) & ($crossing_phase_deg > -1000)
        let unity_mhz = $crossing_hz / 1e6
        let point_margin = 180 - abs($crossing_phase_deg)
        echo "unity_{$name}_mhz = $&unity_mhz"
        echo "margin_{$name}_deg = $&point_margin"
        if point_margin < margin
          let margin = point_margin
        end
      else
        echo "no unity-gain crossing at $name"
        let failed = failed + 1
      end
    end
  end
  let point = point + 1
end
if failed = 0
  echo "phase_margin_deg = $&margin"
else
  echo "phase_margin_deg not printed: $&failed of the operating points gave no margin"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
