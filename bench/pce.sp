Power conversion efficiency at 2 mA and VRECT 2.4 V
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source, input sense and bench loads
* RANGE is tied to vss, so PGOOD and the active diodes are on at 2.4 V.
.param amplitude=3.3
xsource source rf2 coil_source amplitude={amplitude}
vsense source rf1 0
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
cstore vrect 0 200p
rload vrect 0 1.2k
cpgood pgood 0 50f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

.tran 0.5n 5u 0 0.5n

.control
set num_threads=1
save v(vrect) v(rf1) v(rf2) i(vsense)

* Seed run and at most three secant steps on the amplitude
* The window is the last 20 carrier cycles. VOUT carries no decoupling here, so the load switch release does not disturb it.
let target = 2.4
let amplitude_now = 3.3
let amplitude_last = 0
let vrect_last = 0
let step = 0
let settled = 0
while step < 4
  alterparam amplitude = $&amplitude_now
  reset
  run
  let vrect_avg = -1
  meas tran vrect_avg avg v(vrect) from=3.52507u to=5u
  if vrect_avg < 0
    let step = 9
  end
  let error = target - vrect_avg
  if abs(error) < 0.01
    let settled = 1
    let step = 9
  end
  if step < 3
    if step = 0
      let amplitude_next = amplitude_now + error * 1.27
    else
      let amplitude_next = amplitude_now + error * (amplitude_now - amplitude_last) / (vrect_avg - vrect_last)
    end
    let amplitude_last = amplitude_now
    let vrect_last = vrect_avg
    let amplitude_now = amplitude_next
  end
  let step = step + 1
end

* Efficiency at the rectifier input
let power_in_inst = (v(rf1) - v(rf2)) * i(vsense)
let power_out_inst = v(vrect) * v(vrect) / 1.2k
let power_in = -1
let power_out = -1
meas tran power_in avg power_in_inst from=3.52507u to=5u
meas tran power_out avg power_out_inst from=3.52507u to=5u
if power_in > 0
  if vrect_avg > 0
    let pce = 100 * power_out / power_in
    let iload = vrect_avg / 1.2
    echo "pce_pct = $&pce"
    echo "iload_ma = $&iload"
    echo "vrect_v = $&vrect_avg"
    echo "amplitude_v = $&amplitude_now"
  end
end
.endc
.end
