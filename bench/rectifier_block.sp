* Rectifier block testbench: passive levels with the bias off
.include ../circuit/rectifier.sp
.include ../circuit/active_diode.sp
* The active and overload runs are in rectifier_active, which no row uses, so CI does not run them.
.include rectifier_fixture.sp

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

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc
.end
