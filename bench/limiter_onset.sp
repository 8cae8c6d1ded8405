Limiter block with the real rectifier at 5 V peak, onset and steady clamp, for development
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp
.include ../circuit/bias.sp
.include ../circuit/early_bias.sp
.include ../circuit/limiter.sp
.include limiter_fixture.sp

.control
set num_threads=1

* run the onset at 0 degrees
echo "run: onset at 0 degrees, 5 V peak"
save v(vrect) v(clamp) i(Vlimiter)
tran 0.1n 2.5u 0 0.1n
let vrect_max = -1
meas tran vrect_max max v(vrect)
if vrect_max > 0
  echo "vrect_max_v = $&vrect_max"
end

* lowest cycle mean from one period after VRECT first passes 2.5 V until the settled window
let period = 1 / 13.56e6
let t_first = -1
meas tran t_first when v(vrect)=2.5 rise=1
if t_first < 0
  let t_first = 0.2u
end
let start = t_first + period
let dip = 10
let cycle_mean = -1
while start < 1.5u
  let stop = start + period
  meas tran cycle_mean avg v(vrect) from=$&start to=$&stop
  if cycle_mean < dip
    let dip = cycle_mean
  end
  let start = start + period / 4
end
if dip < 10
  echo "vrect_onset_dip_v = $&dip"
end

* steady clamp over the settled window
let clamp_mean = -1
let clamp_low = -1
let clamp_high = -1
let shunt_mean = -1
let clamp_out_low = -1
meas tran clamp_mean avg v(vrect) from=1.5u to=2.5u
meas tran clamp_low min v(vrect) from=1.5u to=2.5u
meas tran clamp_high max v(vrect) from=1.5u to=2.5u
meas tran shunt_mean avg i(Vlimiter) from=1.5u to=2.5u
meas tran clamp_out_low min v(clamp) from=1.5u to=2.5u
if shunt_mean > 0
  let shunt_ma = shunt_mean * 1e3
  echo "vrect_clamp_mean_v = $&clamp_mean"
  echo "vrect_clamp_trough_v = $&clamp_low"
  echo "vrect_clamp_peak_v = $&clamp_high"
  echo "clamp_current_ma = $&shunt_ma"
  echo "clamp_output_min_v = $&clamp_out_low"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
