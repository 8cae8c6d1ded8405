* Rectifier block testbench
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp

* Source network from rest
Vs sp rf2 SIN(0 2.2 13.56e6 0 0 0)
Rc sp s1 20
Lc s1 s2 4.7u
Cc s2 rf1 29.31p

* Cells
xrect rf1 rf2 vr gs1 gs2 gl1 gl2 hold1 hold2 0 rectifier
Vsense vr vrect 0
xad1 rf1 vad gs1 gl1 hold1 en large ib1 0 active_diode
xad2 rf2 vad gs2 gl2 hold2 en large ib2 0 active_diode
Vad vrect vad 0

* Storage and load
Cs vrect 0 200p
Rl vrect 0 1e12
* 32 uA once VRECT passes 0.1 V, so the unpowered operating point at time zero is not driven negative
Bl vrect 0 i = {il} * min(1, max(0, v(vrect) / 0.1))
.param il=32u

* Bias stand-in for this block testbench only, early_bias feeds these pins in the full circuit
* They follow VRECT up to 0.5 V for the same reason
Bb1 vrect ib1 i = {ib} * min(1, max(0, v(vrect) / 0.5))
Bb2 vrect ib2 i = {ib} * min(1, max(0, v(vrect) / 0.5))
.param ib=0

* Enable and large stand-ins at the VRECT level, each with a 1 ns edge through 10 kohm
Venc enc 0 PULSE(0 0 1u 1n 1n 1 2)
Ben enx 0 V = v(vrect) * v(enc)
Ren enx en 10k
Vlgc lgc 0 0
Blg lgx 0 V = v(vrect) * v(lgc)
Rlg lgx large 10k

* Shunt stand-in for the overload run, disconnected until then
Vhold vh 0 2.7
Rhold vrect vh {rhold}
.param rhold=1e9

.control
set num_threads=1
save v(rf1) v(rf2) v(vrect) v(gs1) v(gl1) v(hold1) v(en) v(xad1.ready) i(Vs) i(Vsense) i(Vad)

* Run passive at 2.2 V peak and 32 uA
echo "run: passive, 2.2 V peak, 32 uA"
tran 0.2n 6u 0 0.5n
let vlow = -1
meas tran vlow avg v(vrect) from=5u to=6u
let iadoff = -1
meas tran iadoff avg i(Vad) from=5u to=6u
if vlow > 0
  echo "vrect_passive_low_v = $&vlow"
end
if iadoff > -1
  let iadoff_ua = iadoff * 1e6 / 2
  echo "iad_off_ua = $&iadoff_ua"
end

* Run passive at 3.0 V peak and 32 uA
echo "run: passive, 3.0 V peak, 32 uA"
alter @Vs[sin] = [ 0 3.0 13.56e6 0 0 0 ]
tran 0.2n 4u 0 0.5n
let vhigh = -1
meas tran vhigh avg v(vrect) from=3u to=4u
if vhigh > 0
  echo "vrect_passive_high_v = $&vhigh"
end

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
.endc
.end
