* Patch rectifier top level
.subckt patch_rectifier rf1 rf2 vrect vout pgood range vref vss

* Rectifier and its active diodes
xrect rf1 rf2 vrect gs1 gs2 gl1 gl2 hold1 hold2 vss rectifier
xad1 rf1 vrect gs1 gl1 hold1 enable clamp ib_ad1 vss active_diode
xad2 rf2 vrect gs2 gl2 hold2 enable clamp ib_ad2 vss active_diode
xearly vrect vref pgood clamp ib_ad1 ib_ad2 enable vss early_bias

* Bias, limiter, detector and load switch
xbias vrect ib_lim ib_pg vss bias
xlim vrect vrect vref ib_lim clamp vss limiter
xpg vrect vref range ib_pg pgood vss pgood
xsw vrect pgood vout vss load_switch

* Estimated wire loads
* The rf and vrect buses run the width of the rectifier array and to the pads.
xwire_rf1 rf1 vss cparasitic c=120f
xwire_rf2 rf2 vss cparasitic c=120f
xwire_vrect vrect vss cparasitic c=250f
xwire_vout vout vss cparasitic c=80f
xwire_pgood pgood vss cparasitic c=40f
xwire_vref vref vss cparasitic c=25f
xwire_range range vss cparasitic c=15f
xwire_ad1 ib_ad1 vss cparasitic c=30f
xwire_ad2 ib_ad2 vss cparasitic c=30f
xwire_enable enable vss cparasitic c=30f
xwire_clamp clamp vss cparasitic c=40f
xwire_lim ib_lim vss cparasitic c=20f
xwire_pg ib_pg vss cparasitic c=20f

.ends patch_rectifier
