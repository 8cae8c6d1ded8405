* Power-good response to a start-up, both ranges on the extracted detector

.include ../circuit/pgood.sp
.include ../circuit/bias.sp

* Supplies: the first run ramps each VRECT at 10 mV/us through its rising threshold, as the pgood
* bench does, and the second brings it up from rest as a start-up does, towards a passive plateau
* about 50 mV above the threshold (1.67 V and 2.47 V) with a 0.1 us time constant, so VRECT passes
* the threshold about 0.3 us after onset and PGOOD must decide on a small, slowly growing overdrive.
.param fast=0
Blow vrect_low 0 V = (1 - {fast}) * (1.45 + 0.25 * min(max(time - 2u, 0), 25u) / 25u)
+ + {fast} * 1.67 * (1 - exp(-time / 100n))
Bhigh vrect_high 0 V = (1 - {fast}) * (2.20 + 0.30 * min(max(time - 2u, 0), 30u) / 30u)
+ + {fast} * 2.47 * (1 - exp(-time / 100n))

* Reference through its source impedance, present before onset as in the product
Vref vref_source 0 {vref}
Rref_low vref_source vref_low 10k
Rref_high vref_source vref_high 10k

* Bias blocks, one per supply, started by the supply as in the product, the limiter's output on a diode load
xbias_low vrect_low spare_low1 ib_low 0 bias
xbias_high vrect_high spare_high1 ib_high 0 bias
XMspare_low1 spare_low1 spare_low1 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMspare_high1 spare_high1 spare_high1 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Detectors, one per range
xlow vrect_low vref_low 0 ib_low pgood_low 0 pgood
xhigh vrect_high vref_high vrect_high ib_high pgood_high 0 pgood

* Output loads, as in the pgood bench
Cload_low pgood_low 0 100f
Cload_high pgood_high 0 100f

* Half-supply references for the edge measure
Ehalf_low half_low 0 vrect_low 0 0.5
Ehalf_high half_high 0 vrect_high 0 0.5

.control
set num_threads=1
save v(vrect_low) v(vrect_high) v(pgood_low) v(pgood_high) v(half_low) v(half_high)

* Run the slow ramp for the rising thresholds
tran 20n 32u 0 50n
let rise_low = -1
let rise_high = -1
meas tran rise_low find v(vrect_low) when v(pgood_low)=v(half_low) rise=last
meas tran rise_high find v(vrect_high) when v(pgood_high)=v(half_high) rise=last
* Keep the thresholds as variables, because the next run makes a new plot
set threshold_low = $&rise_low
set threshold_high = $&rise_high

* Run the start-up from rest
alterparam fast = 1
reset
tran 1n 3u 0 1n
let cross_low = -1
let cross_high = -1
let pgood_low_at = -1
let pgood_high_at = -1
if $threshold_low > 0
  meas tran cross_low when v(vrect_low)=$threshold_low rise=1
end
if $threshold_high > 0
  meas tran cross_high when v(vrect_high)=$threshold_high rise=1
end
meas tran pgood_low_at when v(pgood_low)=v(half_low) rise=last
meas tran pgood_high_at when v(pgood_high)=v(half_high) rise=last

if (cross_low > 0) & (pgood_low_at > 0) & (cross_high > 0) & (pgood_high_at > 0)
  let response_low = (pgood_low_at - cross_low) * 1e6
  let response_high = (pgood_high_at - cross_high) * 1e6
  echo "response_low_us = $&response_low"
  echo "response_high_us = $&response_high"
  let response = max(response_low, response_high)
  echo "response_us = $&response"
else
  echo "pgood_response: no figure, as VRECT did not pass a threshold or PGOOD did not rise in the start-up run"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
