* Limiter block fixture: the real rectifier, early bias, bias and limiter at 5 V peak, and the bench's
* VRECT drive, shared by the limiter_block and limiter_onset decks, which include the cells themselves
.param amplitude=5 onset=10n

* source network from rest
Vsource drive rf2 sin(0 {amplitude} 13.56e6 {onset} 0 0)
Rcoil drive coil 20
Lcoil coil tuned 4.7u
Ctune tuned rf1 29.31p

* rectifier with its active diodes, large segments on the clamp output
XRECT rf1 rf2 vrect gs1 gs2 gl1 gl2 hold1 hold2 0 rectifier
XAD1 rf1 vrect gs1 gl1 hold1 enable clamp ib_ad1 0 active_diode
XAD2 rf2 vrect gs2 gl2 hold2 enable clamp ib_ad2 0 active_diode
Cstore vrect 0 200p

* early bias and hand-over enable, with PGOOD low because the detector is not in this bench
XEARLY vrect vref 0 clamp ib_ad1 ib_ad2 enable 0 early_bias
Cenable enable 0 30f

* bias, with the detector's share on its own diode
XBIAS vrect ib_lim ib_pg 0 bias
XLPG ib_pg ib_pg 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference behind 10 kohm
Vreference reference 0 {vref}
Rreference reference vref 10k

* limiter, sense tied to vrect as at the top level
Vlimiter vrect limiter_supply 0
XLIM limiter_supply limiter_supply vref ib_lim clamp 0 limiter
Cclamp clamp 0 20f

* Drive VRECT from the bench for the start-up ramp and the idle run
* The ramp reaches 1.85 V in 0.3 us as a 2.2 V start-up does, then 2.4 V for the idle figures.
* Rhold is 1 Tohm during the onset run.
Vhold held 0 pwl(0 0 0.3u 1.85 1u 1.85 1.1u 2.4 6u 2.4)
Rhold held vrect 1e12
