Power conversion efficiency at 2 mA and VRECT 2.4 V
.include ../circuit/patch_rectifier.sp
.include coil_source.sp

* Source, input sense and bench loads
* RANGE is tied to vss, so PGOOD and the active diodes are on at 2.4 V.
* The drive copies coil_source but takes its amplitude from vamplitude, because alter reaches a source and not a parameter while the run is paused.
vamplitude amplitude 0 3.3
bdrive drive rf2 v = v(amplitude) * sin(2 * pi * 13.56e6 * (time - 10n)) * min(1, max(0, (time - 10n) / 1n))
xtank drive source coil_tank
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
save v(vrect) v(rf1) v(rf2) i(vsense) v(amplitude)

* Pause at carrier cycles 18, 27 and 36
* The pauses fall on zero crossings of the drive, so an amplitude step leaves the drive continuous.
let period = 1 / 13.56e6
let cycle = 18
while cycle < 40
  let pause = 10n + cycle * period
  stop when time = $&pause
  let cycle = cycle + 9
end

* Seed and three secant steps on the amplitude
* Each step reads the mean VRECT over the five cycles before its pause. The last one leaves 11.7 cycles for VRECT to settle before the window.
let target = 2.4
let amplitude_now = 3.3
let amplitude_last = 0
let vrect_last = 0
let step = 0
run
while step < 3
  let pause = 10n + (18 + 9 * step) * period
  let from = pause - 5 * period
  let vrect_mean = -1
  meas tran vrect_mean avg v(vrect) from=$&from to=$&pause
  if vrect_mean > 0
    * Keep the seed slope unless the last step moved VRECT by over 2 mV and the secant lies within 0.5 to 3
    * A smaller move is mostly ringing left from the step.
    let slope = 1.27
    if step > 0 & abs(vrect_mean - vrect_last) > 2m
      let slope = (amplitude_now - amplitude_last) / (vrect_mean - vrect_last)
    end
    if slope < 0.5 | slope > 3
      let slope = 1.27
    end

    let amplitude_last = amplitude_now
    let vrect_last = vrect_mean
    let amplitude_now = amplitude_now + slope * (target - vrect_mean)
    alter vamplitude dc = $&amplitude_now
  end
  resume
  let step = step + 1
end

* Efficiency at the rectifier input over the last 20 carrier cycles
* The load switch releases well before the window and VOUT carries no load, so the release does not disturb it.
let power_in_inst = (v(rf1) - v(rf2)) * i(vsense)
let power_out_inst = v(vrect) * v(vrect) / 1.2k
let vrect_avg = -1
let power_in = -1
let power_out = -1
meas tran vrect_avg avg v(vrect) from=3.52507u to=5u
meas tran power_in avg power_in_inst from=3.52507u to=5u
meas tran power_out avg power_out_inst from=3.52507u to=5u
if vrect_avg > 0
  echo "vrect_v = $&vrect_avg"
  echo "amplitude_v = $&amplitude_now"
end
if abs(target - vrect_avg) < 0.01 & power_in > 0
  let pce = 100 * power_out / power_in
  let iload = vrect_avg / 1.2
  echo "pce_pct = $&pce"
  echo "iload_ma = $&iload"
else
  echo "pce: no figure, as the mean VRECT over the window is $&vrect_avg V against 2.4 +- 0.01 V, or no power came in"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc
.end
