Limiter clamp on a stepped envelope, from light clamp to the full clamp current
.include ../circuit/bias.sp
.include ../circuit/limiter.sp

* rectifier and tank as their envelope equivalent, as in limiter_loop
* The envelope rises from rest to 2.7 V and then steps up to 4.2 V, which spans about 1 mA to
* 50 mA of shunt current. Each step is held 1.5 us, and its last 0.5 us is read as settled.
Venvelope envelope 0 pwl(0 0 0.1u 2.7 1.5u 2.7 1.55u 2.8 3u 2.8 3.05u 2.95 4.5u 2.95
+ 4.55u 3.2 6u 3.2 6.05u 3.6 7.5u 3.6 7.55u 4.2 9u 4.2)
Rprime envelope tank 31
Lprime tank vrect 11.6u
Cstore vrect 0 200p

* reference behind 10 kohm
Vreference reference 0 {vref}
Rreference reference vref 10k

* bias with its other consumers
XBIAS vrect ib_lim ib_pg 0 bias
XLPG ib_pg ib_pg 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* limiter, sense tied to vrect as at the top level
XLIM vrect vrect vref ib_lim clamp 0 limiter
Cclamp clamp 0 20f

.tran 1n 9u 0 2n

.control
set num_threads=1
save v(vrect) @n.xlim.xms.nsg13_hv_nmos[ids]
run

* Read each step's settled window
let spread = -1
let failed = 0
let step = 1
while step <= 6
  let window_end = step * 1.5u
  let window_start = window_end - 0.5u
  let high = -1
  let low = -1
  let shunt = -1
  meas tran high max v(vrect) from=$&window_start to=$&window_end
  meas tran low min v(vrect) from=$&window_start to=$&window_end
  meas tran shunt avg @n.xlim.xms.nsg13_hv_nmos[ids] from=$&window_start to=$&window_end
  if (high > 0) & (low > 0)
    let step_spread = high - low
    let shunt_ma = shunt * 1e3
    echo "step $&step: VRECT $&low to $&high V, shunt $&shunt_ma mA"
    if step_spread > spread
      let spread = step_spread
    end
  else
    echo "step $&step was not measured"
    let failed = failed + 1
  end
  let step = step + 1
end
let peak = -1
meas tran peak max v(vrect)
if (failed = 0) & (peak > 0)
  echo "step_spread_v = $&spread"
  echo "vrect_step_max_v = $&peak"
end

* Print the run's CPU time
shell python3 $ROOT/bench/cpu_seconds.py
.endc

.end
