* Power-good thresholds

.include ../circuit/pgood.sp
.include ../circuit/bias.sp

* Supplies ramped at 10 mV/us through each range's thresholds
Vlow vrect_low 0 pwl(0 1.45 2u 1.45 27u 1.70 52u 1.45)
Vhigh vrect_high 0 pwl(0 2.20 2u 2.20 32u 2.50 62u 2.20)

* Reference through its source impedance
Vref vref_source 0 {vref}
Rref_low vref_source vref_low 10k
Rref_high vref_source vref_high 10k

* Bias blocks, one per supply, the limiter's output on a diode load
xbias_low vrect_low spare_low1 ib_low 0 bias
xbias_high vrect_high spare_high1 ib_high 0 bias
XMspare_low1 spare_low1 spare_low1 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMspare_high1 spare_high1 spare_high1 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Detectors, one per range
xlow vrect_low vref_low 0 ib_low pgood_low 0 pgood
xhigh vrect_high vref_high vrect_high ib_high pgood_high 0 pgood

* Output loads
Cload_low pgood_low 0 100f
Cload_high pgood_high 0 100f

* Half-supply references for the edge measure
Ehalf_low half_low 0 vrect_low 0 0.5
Ehalf_high half_high 0 vrect_high 0 0.5

.control
set num_threads=1
save v(vrect_low) v(vrect_high) v(pgood_low) v(pgood_high) v(half_low) v(half_high)
tran 20n 62u 0 50n

let rise_low = -1
let fall_low = -1
let rise_high = -1
let fall_high = -1
meas tran rise_low find v(vrect_low) when v(pgood_low)=v(half_low) rise=1
meas tran fall_low find v(vrect_low) when v(pgood_low)=v(half_low) fall=1
meas tran rise_high find v(vrect_high) when v(pgood_high)=v(half_high) rise=1
meas tran fall_high find v(vrect_high) when v(pgood_high)=v(half_high) fall=1

if rise_low > 0
  echo "rise_low_v = $&rise_low"
end
if rise_high > 0
  echo "rise_high_v = $&rise_high"
end
if (rise_low > 0) & (fall_low > 0)
  let hyst_low = 1000*(rise_low - fall_low)
  echo "hyst_low_mv = $&hyst_low"
end
if (rise_high > 0) & (fall_high > 0)
  let hyst_high = 1000*(rise_high - fall_high)
  echo "hyst_high_mv = $&hyst_high"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
