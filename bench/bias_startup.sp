* Bias start-up

.include ../circuit/bias.sp

.param ramp=50n

* supply ramp through 10 ohm
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vrect 10

* bias with consumer diodes
XB vrect ib_lim ib_pg 0 bias
Vsense ib_lim load1 0
XL1 load1 load1 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 ib_pg ib_pg 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(Vsense) i(Vsupply) v(vrect)
let settle_worst = -1
let ifast = -1
let itotal = -1

* run the fast ramp, then the slow one
foreach ramp 50n 50u
  alterparam ramp=$ramp
  reset
  if $ramp eq 50n
    tran 1n 6u
    let tend = 6e-6
  else
    tran 10n 56u
    let tend = 56e-6
  end
  let ib = i(Vsense)
  let isupply = -i(Vsupply)
  let t_end = tend - 0.1e-6
  let ifinal = -1
  let isup = -1
  meas tran ifinal avg ib from=$&t_end to=$&tend
  meas tran isup avg isupply from=$&t_end to=$&tend
  let t14 = -1
  meas tran t14 when v(vrect)=1.4 rise=1
  let err = abs(ib / ifinal - 1)
  let tlast = -1
  meas tran tlast when err=0.1 cross=last
  if (ifinal > 0) & (t14 > 0) & (tlast > 0)
    let settle = max(tlast - t14, 0) * 1e6
    echo "ramp $ramp: settle $&settle us, output $&ifinal A, supply $&isup A"
    if settle > settle_worst
      let settle_worst = settle
    end
    let ifast = ifinal
    let itotal = isup
  else
    echo "ramp $ramp: a measure failed"
  end
end

if settle_worst >= 0
  echo "settle_us = $&settle_worst"
end
if ifast > 0
  let ifast_na = ifast * 1e9
  let itotal_ua = itotal * 1e6
  echo "ibias_na = $&ifast_na"
  echo "ibias_total_ua = $&itotal_ua"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
