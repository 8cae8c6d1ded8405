Limiter loop gain from 1 mA to the full clamp current, unloaded and loaded
.include ../circuit/bias.sp
.include ../circuit/limiter.sp

.param supply=3.2

* rectifier and tank as their envelope equivalent, (pi/4)*A behind R' and L'
* R' is pi^2/8 of the 20 ohm coil and the two switches, about 57 ohm together at 5 V peak
Venvelope envelope 0 {supply}
Rprime envelope tank 95
Lprime tank vrect 11.6u
Cstore vrect 0 200p
* 2 mA at the clamped level when switched in, a resistor so that it damps as the product's load does
Rload vrect 0 1e12

* reference behind 10 kohm
Vreference reference 0 {vref}
Rreference reference vref 10k

* bias with its other consumers
XBIAS vrect ib_ad1 ib_ad2 ib_lim ib_pg 0 bias
XL1 ib_ad1 ib_ad1 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 ib_ad2 ib_ad2 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPG ib_pg ib_pg 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* limiter, loop broken at sense
Lbreak vrect sense 1
Cinject inject sense 1
Vinject inject 0 dc 0 ac 1
XLIM vrect sense vref ib_lim 0 limiter

.control
set num_threads=1

* Six operating points, each without and with 2 mA of load: 1 mA, 12 mA (above the 9 mA that the
* limit bench sinks in steady clamp at tt and slow_cold) and 30 mA, which covers the clamp current
* that switches of about 10 ohm would draw.
let margin = 180
let point = 0
while point < 6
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
    let target = 12m
    let load_now = 0
    set label = "12 mA, unloaded"
    set level_name = "vrect_12ma_v"
    set unity_name = "unity_12ma_mhz"
    set margin_name = "margin_12ma_deg"
  end
  if point = 3
    let target = 12m
    let load_now = 2m
    set label = "12 mA, 2 mA of load"
    set level_name = "vrect_12ma_loaded_v"
    set unity_name = "unity_12ma_loaded_mhz"
    set margin_name = "margin_12ma_loaded_deg"
  end
  if point = 4
    let target = 30m
    let load_now = 0
    set label = "30 mA, unloaded"
    set level_name = "vrect_30ma_v"
    set unity_name = "unity_30ma_mhz"
    set margin_name = "margin_30ma_deg"
  end
  if point = 5
    let target = 30m
    let load_now = 2m
    set label = "30 mA, 2 mA of load"
    set level_name = "vrect_30ma_loaded_v"
    set unity_name = "unity_30ma_loaded_mhz"
    set margin_name = "margin_30ma_loaded_deg"
  end
  if load_now > 0
    alter Rload = 1.45k
  else
    alter Rload = 1e12
  end
  echo "run: operating point at $label"

  * set the envelope for the target current by secant steps
  * Each op opens a new plot, so the search keeps its values in the const plot.
  let supply_start = 3.0 + 95 * load_now
  let supply_last = supply_start
  alter Venvelope dc = supply_start
  op
  setplot const
  let error_last = @n.xlim.xms.nsg13_hv_nmos[ids] - target
  let supply = supply_start + 95 * target
  let step = 0
  while step < 8
    alter Venvelope dc = supply
    op
    let level = v(vrect)
    set level = "$&level"
    setplot const
    let error = @n.xlim.xms.nsg13_hv_nmos[ids] - target
    if abs(error) < 1e-3 * target
      break
    end
    let slope = (error - error_last) / (supply - supply_last)
    let supply_last = supply
    let error_last = error
    let supply = supply - error / slope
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
.endc

.end
