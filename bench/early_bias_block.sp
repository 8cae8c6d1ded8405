* Early bias and hand-over enable

.include ../circuit/early_bias.sp

.param v_end=2.7 t_rise=60n t_hold=10u t_fall=20u v_low=0 t_again=1 v_again=0
.param t_pgood=1 t_clamp=1 v_logic=1.6

* Supply through 10 ohm
Vsupply supply 0 pwl(0 0 {t_rise} {v_end} {t_hold} {v_end} {t_fall} {v_low} {t_again} {v_low} {t_again+60n} {v_again})
Rsupply supply vrect 10

* Reference behind 10 kohm with its wiring
Vreference reference 0 1.2
Rreference reference vref 10k
Creference vref 0 25f

* Power-good and clamp, low unless a run pulses them
Vpgood pgood 0 pwl(0 0 {t_pgood} 0 {t_pgood+1n} {v_logic} {t_pgood+1u} {v_logic} {t_pgood+1.001u} 0)
Vclamp clamp 0 pwl(0 0 {t_clamp} 0 {t_clamp+1n} {v_logic} {t_clamp+1u} {v_logic} {t_clamp+1.001u} 0)

* Block with active-diode input stand-ins and the enable load
XB vrect vref pgood clamp ib1 ib2 enable 0 early_bias
Vsense1 ib1 load1 0
Vsense2 ib2 load2 0
XL1 load1 load1 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 load2 load2 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cenable enable 0 10f

* Measurement aid, half of VRECT for the logic crossings
Ehalf half 0 vrect 0 0.5

.control
set num_threads=1
save v(vrect) v(enable) v(half) i(Vsense1) i(Vsense2) i(Vsupply)

* Run the onset ramp
echo "early_bias_block: onset, 0 to 2.7 V in 60 ns"
tran 0.2n 1.5u
let t12 = -1
let i1_final = -1
let i2_final = -1
let t1_last = -1
let t2_last = -1
let t_enable = -1
meas tran t12 when v(vrect)=1.2 rise=1
meas tran i1_final avg i(Vsense1) from=1.4u to=1.5u
meas tran i2_final avg i(Vsense2) from=1.4u to=1.5u
meas tran t_enable when v(enable)=v(half) rise=1
let error1 = abs(i(Vsense1)/i1_final - 1)
let error2 = abs(i(Vsense2)/i2_final - 1)
meas tran t1_last when error1=0.1 cross=last
meas tran t2_last when error2=0.1 cross=last
let below_onset = v(enable)*(v(vrect) lt 1.3)
let onset_low_max = vecmax(below_onset)
if (t12 > 0) & (t1_last > 0) & (t2_last > 0)
  let bias_valid_ns = 1e9*(max(t1_last, t2_last) - t12)
  echo "bias_valid_ns = $&bias_valid_ns"
else
  echo "onset: a bias measure failed"
end
if (t12 > 0) & (t_enable > 0)
  let enable_delay_ns = 1e9*(t_enable - t12)
  echo "enable_delay_ns = $&enable_delay_ns"
  let ib_after_enable = -1
  meas tran ib_after_enable min i(Vsense1) from=$&t_enable to=1.5u
  if ib_after_enable > -1
    let enable_bias_min_ratio = ib_after_enable / i1_final
    echo "enable_bias_min_ratio = $&enable_bias_min_ratio"
  end
else
  echo "onset: enable never rose"
end
set onset_low_max = "$&onset_low_max"

* Run the slow ramp up to 2.4 V and down again
echo "early_bias_block: slow ramp, 40 us up, 5 us at 2.4 V, 40 us down"
alterparam v_end=2.4
alterparam t_rise=40u
alterparam t_hold=45u
alterparam t_fall=85u
reset
tran 10n 86u
let v_rise = -1
let v_fall = -1
let t_up = -1
let t_down = -1
let supply = -1
let ib = -1
meas tran t_up when v(enable)=v(half) rise=1
meas tran t_down when v(enable)=v(half) fall=last
meas tran supply avg i(Vsupply) from=43u to=45u
meas tran ib avg i(Vsense1) from=43u to=45u
let error_slow = abs(i(Vsense1)/ib - 1)
let t_valid = -1
let v_valid = -1
meas tran t_valid when error_slow=0.1 fall=last
if t_valid > 0
  meas tran v_valid find v(vrect) at=t_valid
end
if v_valid > 0
  echo "bias_valid_slow_v = $&v_valid"
end
if t_up > 0
  meas tran v_rise find v(vrect) at=t_up
  echo "handover_rise_v = $&v_rise"
else
  echo "slow ramp: enable never rose"
end
if t_down > 0
  meas tran v_fall find v(vrect) at=t_down
  echo "handover_fall_v = $&v_fall"
else
  echo "slow ramp: enable never fell"
end
let below_slow = v(enable)*(v(vrect) lt 1.3)
let slow_low_max = vecmax(below_slow)
let enable_low_max_v = $onset_low_max
if slow_low_max > enable_low_max_v
  let enable_low_max_v = slow_low_max
end
echo "enable_low_max_v = $&enable_low_max_v"
if supply > -1
  let early_bias_ua = -1e6*supply
  let ib_ua = 1e6*ib
  echo "early_bias_ua = $&early_bias_ua"
  echo "ib_ua = $&ib_ua"
end

* Run a burst: RF removed at 2 us and back at 4 us
echo "early_bias_block: burst, 3.3 V, collapse in 0.3 us, second onset to 3.0 V at 4 us"
alterparam v_end=3.3
alterparam t_rise=60n
alterparam t_hold=2u
alterparam t_fall=2.3u
alterparam v_low=0
alterparam t_again=4u
alterparam v_again=3.0
reset
tran 0.2n 4.5u
let second_onset = v(enable)*(v(vrect) lt 1.3)*(time gt 3.9u)
let reonset_enable_low_max_v = vecmax(second_onset)
echo "reonset_enable_low_max_v = $&reonset_enable_low_max_v"
let t_collapse = -1
meas tran t_collapse when v(enable)=v(half) fall=1 td=1u
if t_collapse > 0
  meas tran v_collapse find v(vrect) at=t_collapse
  echo "collapse_enable_fall_v = $&v_collapse"
end

* Run the pgood and clamp pulses at VRECT 1.6 V
echo "early_bias_block: pgood at 3 us, clamp at 5 us, VRECT 1.6 V"
alterparam v_end=1.6
alterparam t_rise=1u
alterparam t_hold=8u
alterparam t_fall=9u
alterparam v_low=1.6
alterparam t_again=1
alterparam v_again=1.6
alterparam t_pgood=3u
alterparam t_clamp=5u
reset
tran 2n 7u
let enable_idle = -1
let enable_pgood = -1
let enable_clamp = -1
meas tran enable_idle max v(enable) from=2u to=3u
meas tran enable_pgood min v(enable) from=3.5u to=4u
meas tran enable_clamp min v(enable) from=5.5u to=6u
if (enable_idle > -1) & (enable_pgood > -1) & (enable_clamp > -1)
  let pgood_sets_enable = enable_pgood gt 0.8*1.6
  let clamp_sets_enable = enable_clamp gt 0.8*1.6
  echo "enable_idle_1v6_v = $&enable_idle"
  echo "enable_pgood_v = $&enable_pgood"
  echo "enable_clamp_v = $&enable_clamp"
  echo "pgood_sets_enable = $&pgood_sets_enable"
  echo "clamp_sets_enable = $&clamp_sets_enable"
else
  echo "pgood and clamp: a measure failed"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
