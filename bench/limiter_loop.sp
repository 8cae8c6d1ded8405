Limiter loop gain at 1 mA and at the full clamp current, unloaded and loaded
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

* Start every operating point armed. The arm logic has hysteresis, and a light clamp below the arm
* level exists only on the armed branch, which the transient reaches through the onset.
.nodeset v(xlim.arm)=2.4 v(xlim.hold)=0

.control
set num_threads=1

* Four operating points: 1 mA and 48 mA of shunt current, the largest steady sink at 5 V peak,
* each without and with 2 mA in a resistor, which damps as the product's load does.
let margin = 180
let point = 0
while point < 4
  if point = 0
    let target = 1m
    let load_now = 0
    set label = "1 mA, unloaded"
    set level_name = "vrect_1ma_v"
    set unity_name = "unity_1ma_mhz"
    set margin_name = "margin_1ma_deg"
  end
  if point = 1
    let target = 1m
    let load_now = 2m
    set label = "1 mA, 2 mA of load"
    set level_name = "vrect_1ma_loaded_v"
    set unity_name = "unity_1ma_loaded_mhz"
    set margin_name = "margin_1ma_loaded_deg"
  end
  if point = 2
    let target = 48m
    let load_now = 0
    set label = "48 mA, unloaded"
    set level_name = "vrect_48ma_v"
    set unity_name = "unity_48ma_mhz"
    set margin_name = "margin_48ma_deg"
  end
  if point = 3
    let target = 48m
    let load_now = 2m
    set label = "48 mA, 2 mA of load"
    set level_name = "vrect_48ma_loaded_v"
    set unity_name = "unity_48ma_loaded_mhz"
    set margin_name = "margin_48ma_loaded_deg"
  end
  if load_now > 0
    alter Rload = 1.3k
  else
    alter Rload = 1e12
  end
  echo "run: operating point at $label"

  * set the envelope for the target current by bisection
  * Each op opens a new plot, so the search keeps its values in the const plot.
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
    echo "$level_name = $level"
  else
    echo "the search missed $label"
    let margin = -1000
  end

  * loop gain from the injection at sense back to vrect
  ac dec 40 1k 1g
  let gain = db(-v(vrect) / v(sense))
  let phase = 180 / pi * cph(-v(vrect) / v(sense))
  let crossing_hz = -1
  let crossing_phase_deg = -1000
  meas ac crossing_hz when gain=0 fall=last
  meas ac crossing_phase_deg find phase when gain=0 fall=last
  if (crossing_hz > 0) & (crossing_phase_deg > -1000)
    let unity_mhz = crossing_hz / 1e6
    let point_margin = 180 + crossing_phase_deg
    echo "$unity_name = $&unity_mhz"
    echo "$margin_name = $&point_margin"
    set point_margin = "$&point_margin"
    setplot const
    if $point_margin < margin
      let margin = $point_margin
    end
  else
    echo "no unity-gain crossing at $label"
    setplot const
    let margin = -1000
  end
  let point = point + 1
end
if margin > -1000
  echo "phase_margin_deg = $&margin"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
