* Load switch release and opening

.include ../circuit/load_switch.sp

* Supply with the storage capacitor
Vsupply supply 0 {vdd}
Rsupply supply vrect 1
Cstore vrect 0 200p

* Power-good drive: a long pulse, then a short one that must not release
* The short pulse lasts 0.1 us, below the delay's trip at fast_hot (0.15 us).
Vpgood pgood_source 0 pwl(0 0 1u 0 1.01u {vdd} 16u {vdd} 16.01u 0 20u 0 20.01u {vdd} 20.1u {vdd} 20.11u 0)
Rpgood pgood_source pgood 1k

* Switch and load
xsw vrect pgood vout 0 load_switch
Rload vout 0 1.2k
Cload vout 0 100p

* Levels for the measures
Ehalf half 0 vrect 0 0.5
Elow low 0 vrect 0 0.1
Ehigh high 0 vrect 0 0.9
Eopen open 0 vol='v(vrect)-0.5'
Epgood pgood_half 0 vrect 0 0.5
Edrop difference 0 vrect vout 1

.control
set num_threads=1
save v(vrect) v(vout) v(pgood) v(xsw.gate) v(half) v(low) v(high) v(open) v(pgood_half) v(difference)
tran 2n 26u 0 10n

let release = -1
let vout_low = -1
let vout_high = -1
let drop = -1
let pgood_fall = -1
let gate_open = -1
let short_max = -1
meas tran release when v(vout)=v(half) rise=1
meas tran vout_low when v(vout)=v(low) rise=1
meas tran vout_high when v(vout)=v(high) rise=1
meas tran drop avg v(difference) from=15u to=16u
meas tran pgood_fall when v(pgood)=v(pgood_half) fall=1
meas tran gate_open when v(xsw.gate)=v(open) rise=1 td=16u
meas tran short_max max v(vout) from=20u to=26u

if release > 0
  let release_delay_us = 1e6*(release - 1.005e-6)
  echo "release_delay_us = $&release_delay_us"
end
if (vout_low > 0) & (vout_high > 0)
  let vout_rise_us = 1e6*(vout_high - vout_low)
  echo "vout_rise_us = $&vout_rise_us"
end
if drop > -1
  let drop_mv = 1000*drop
  echo "drop_mv = $&drop_mv"
end
if (pgood_fall > 0) & (gate_open > 0)
  let open_delay_ns = 1e9*(gate_open - pgood_fall)
  echo "open_delay_ns = $&open_delay_ns"
end
if short_max > -1
  echo "short_pulse_vout_max_v = $&short_max"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
