* Commutation testbench
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp

* Coil stand-in
* Over a few nanoseconds the series-tuned coil is a current source, so the rf nodes are driven by one.
Iin rf2 rf1 SIN(0 {ipk} 13.56e6 0 0 0)
.param ipk=70m
xwire_rf1 rf1 0 cparasitic c=120f
xwire_rf2 rf2 0 cparasitic c=120f

* Cells
xrect rf1 rf2 vrect gs1 gs2 gl1 gl2 hold1 hold2 0 rectifier
xad1 rf1 vrect gs1 gl1 hold1 en large ib1 0 active_diode
xad2 rf2 vrect gs2 gl2 hold2 en large ib2 0 active_diode

* Storage held at 2.7 V by the shunt stand-in
Cs vrect 0 200p
Vhold vh 0 2.7
Rhold vrect vh 0.5

* Bias, enable and large stand-ins at the VRECT level, for this testbench only
Bb1 vrect ib1 i = 500n * min(1, max(0, v(vrect) / 0.5))
Bb2 vrect ib2 i = 500n * min(1, max(0, v(vrect) / 0.5))
Ben en 0 V = v(vrect)
Blg lgx 0 V = v(vrect) * {lg}
Rlg lgx large 10k
.param lg=1

.control
set num_threads=1
save v(rf1) v(rf2) v(vrect) v(gs1) v(gs2) v(gl1) v(gl2) v(hold1) v(hold2)
save v(xrect.well1) v(xrect.well2)
save v(xad1.n1) v(xad1.n2) v(xad1.xd) v(xad1.rflow)
save v(xad2.n1) v(xad2.n2) v(xad2.xd) v(xad2.rflow)

* Overload at 70 mA peak with the large segments, then light current with the small ones alone
let runs = 2
let run = 1
while run <= runs
  if run = 1
    echo "run: overload, 70 mA peak, large high"
    set tag = high
  else
    echo "run: light, 10 mA peak, large low"
    set tag = low
    alterparam ipk = 10m
    alterparam lg = 0
    reset
  end

  * Settle for one and a half carrier cycles and keep the next three and a half
  tran 0.05n 368.7n 110.6n 0.1n

  * Largest rf overshoot above VRECT and the swing across the pair
  let over1 = vecmax(v(rf1) - v(vrect))
  let over2 = vecmax(v(rf2) - v(vrect))
  let over = over1
  if over2 > over1
    let over = over2
  end
  let swing = vecmax(abs(v(rf1) - v(rf2)))
  echo "overshoot_{$tag}_v = $&over"
  echo "swing_{$tag}_v = $&swing"

  * Largest |Vgs| or |Vgd| of each group of devices on rf1 or rf2
  let nmos = vecmax(abs(v(rf1) - v(rf2)))
  let gmax = vecmax(abs(v(rf1)))
  if vecmax(abs(v(rf2))) > gmax
    let gmax = vecmax(abs(v(rf2)))
  end
  if gmax > nmos
    let nmos = gmax
  end

  let small = 0
  let large = 0
  let passive = 0
  let well = 0
  let sense = 0
  foreach side 1 2
    let vs = vecmax(abs(v(gs$side) - v(vrect)))
    let vd = vecmax(abs(v(gs$side) - v(rf$side)))
    if vs > small
      let small = vs
    end
    if vd > small
      let small = vd
    end
    let vs = vecmax(abs(v(gl$side) - v(vrect)))
    let vd = vecmax(abs(v(gl$side) - v(rf$side)))
    if vs > large
      let large = vs
    end
    if vd > large
      let large = vd
    end
    let vs = vecmax(abs(v(hold$side) - v(vrect)))
    let vd = vecmax(abs(v(hold$side) - v(rf$side)))
    if vs > passive
      let passive = vs
    end
    if vd > passive
      let passive = vd
    end
    let va = vecmax(abs(v(vrect) - v(rf$side)))
    let vb = vecmax(abs(v(vrect) - v(xrect.well{$side})))
    let vc = vecmax(abs(v(rf$side) - v(xrect.well{$side})))
    if va > well
      let well = va
    end
    if vb > well
      let well = vb
    end
    if vc > well
      let well = vc
    end
    let va = vecmax(abs(v(xad{$side}.n1) - v(rf$side)))
    let vb = vecmax(abs(v(xad{$side}.n1) - v(xad{$side}.n2)))
    let vc = vecmax(abs(v(rf$side) - v(xad{$side}.xd)))
    let vd = vecmax(abs(v(rf$side) - v(xad{$side}.rflow)))
    let ve = vecmax(abs(v(rf$side)))
    if va > sense
      let sense = va
    end
    if vb > sense
      let sense = vb
    end
    if vc > sense
      let sense = vc
    end
    if vd > sense
      let sense = vd
    end
    if ve > sense
      let sense = ve
    end
  end
  let stress = nmos
  if small > stress
    let stress = small
  end
  if large > stress
    let stress = large
  end
  if passive > stress
    let stress = passive
  end
  if well > stress
    let stress = well
  end
  if sense > stress
    let stress = sense
  end
  echo "stress_nmos_{$tag}_v = $&nmos"
  echo "stress_small_{$tag}_v = $&small"
  echo "stress_large_{$tag}_v = $&large"
  echo "stress_passive_{$tag}_v = $&passive"
  echo "stress_well_{$tag}_v = $&well"
  echo "stress_sense_{$tag}_v = $&sense"
  echo "stress_{$tag}_v = $&stress"

  * Lead of the switch turn-off on the current zero at 4.5 carrier periods
  let tzero = 4.5 / 13.56e6
  let dsmall = v(gs1) - v(vrect) + 0.5
  let dlarge = v(gl1) - v(vrect) + 0.5
  let tsmall = -1
  let tlarge = -1
  meas tran tsmall when dsmall=0 rise=last
  if tsmall > 0
    let lead = (tzero - tsmall) * 1e9
    echo "lead_small_{$tag}_ns = $&lead"
  end
  if run = 1
    meas tran tlarge when dlarge=0 rise=last
    if tlarge > 0
      let lead = (tzero - tlarge) * 1e9
      echo "lead_large_{$tag}_ns = $&lead"
    end
  end
  let run = run + 1
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc
.end
