* Rectifier block testbench: active diodes at 3.3 V peak and overload at 5 V peak, for development
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp
.include rectifier_fixture.sp

.control
set num_threads=1
save v(rf1) v(rf2) v(vrect) v(gs1) v(gl1) v(hold1) v(en) v(xad1.ready) i(Vs) i(Vsense) i(Vad)

* Run active at 3.3 V peak and 1.2 kohm, enabled at 1 us
echo "run: active, 3.3 V peak, 1.2 kohm"
* reset rebuilds the circuit with the new parameters, so it comes before the alters
alterparam il = 0
alterparam ib = 500n
reset
alter @Vs[sin] = [ 0 3.3 13.56e6 0 0 0 ]
alter Rl = 1.2k
alter @Venc[pulse] = [ 0 1 1u 1n 1n 1 2 ]
tran 0.1n 3u 0 0.25n
let vbefore = -1
meas tran vbefore avg v(vrect) from=0.8u to=1u
let vdip = -1
meas tran vdip min v(vrect) from=1u to=2u
let vact = -1
meas tran vact avg v(vrect) from=2u to=2.9587u
let pout = v(vrect) * v(vrect) / 1.2k
let pin = -(v(rf1) - v(rf2)) * i(Vs)
let pavgout = -1
let pavgin = -1
meas tran pavgout avg pout from=2u to=2.9587u
meas tran pavgin avg pin from=2u to=2.9587u
let iad = -1
meas tran iad avg i(Vad) from=2u to=2.9587u
let drf = v(rf1) - v(vrect)
let dgate = v(gs1) - v(vrect) + 0.5
let trf = -1
let tgate = -1
meas tran trf when drf=0 fall=1 td=2.7u
* Take the gate edge nearest this rf fall, which may come a little before it because of the early trip
let gate_from = trf - 10n
meas tran tgate when dgate=0 rise=1 td=$&gate_from
let irev = -1
meas tran irev min i(Vsense) from=2u to=2.9587u
let dready = v(xad1.ready) - v(vrect) / 2
let tready = -1
meas tran tready when dready=0 rise=1 td=1u
if vact > 0
  echo "vrect_active_v = $&vact"
  echo "vrect_before_enable_v = $&vbefore"
  echo "vrect_min_after_enable_v = $&vdip"
end
if pavgin > 0
  let pce = 100 * pavgout / pavgin
  echo "pce_pct = $&pce"
end
if trf > 0
  if tgate > 0
    let tdel = (tgate - trf) * 1e9
    echo "turnoff_delay_ns = $&tdel"
  end
end
if tready > 0
  let ready_ns = (tready - 1u) * 1e9
  echo "ready_ns = $&ready_ns"
end
if iad > -1
  let iad_ua = iad * 1e6 / 2
  echo "iad_ua = $&iad_ua"
end
let irev_ma = irev * 1e3
echo "reverse_peak_ma = $&irev_ma"

* Run overload at 5 V peak with large high, VRECT held at 2.7 V by the shunt stand-in
echo "run: overload, 5 V peak, large high"
alterparam rhold = 0.5
reset
alter @Vs[sin] = [ 0 5 13.56e6 0 0 0 ]
alter Rl = 1e12
alter @Venc[pulse] = [ 0 1 10n 1n 1n 1 2 ]
alter Vlgc dc = 1
tran 0.1n 1.5u 0 0.25n
let drf12 = abs(v(rf1) - v(rf2))
let swing = -1
meas tran swing max drf12 from=1u to=1.5u
let icoil = -1
let iabs = abs(i(Vs))
meas tran icoil max iabs from=1u to=1.5u
let vrmax = -1
meas tran vrmax max v(vrect) from=1u to=1.5u
if swing > 0
  echo "swing_v = $&swing"
end
if icoil > 0
  let icoil_ma = icoil * 1e3
  echo "coil_peak_ma = $&icoil_ma"
end
if vrmax > 0
  echo "vrect_overload_max_v = $&vrmax"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc
.end
