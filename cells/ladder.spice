.subckt ladder refp refn vcm t50 t55 t65 t70 vss

* resistor string
xr1 refp t75 vss rppd w=2u l=38u b=0 ; 5 kohm a segment, 10 uA from 0.4 V
xr2 t75 t70 vss rppd w=2u l=38u b=0 ; equal units so the taps track
xr3 t70 t65 vss rppd w=2u l=38u b=0
xr4 t65 vcm vss rppd w=2u l=38u b=0
xr5 vcm t55 vss rppd w=2u l=38u b=0
xr6 t55 t50 vss rppd w=2u l=38u b=0
xr7 t50 t45 vss rppd w=2u l=38u b=0
xr8 t45 refn vss rppd w=2u l=38u b=0

* tap decoupling
* each threshold gate draws about 3.7 fC as its tail closes, so the six comparators on t65 or t55
* that latch together dip the tap by 22 fC/C at their own decision. a common dip of both taps
* moves the threshold as well, hence 29 pF on these two.

* t65, twelve stage gates
xct65_0 t65 vss cap_cmim w=40u l=40u ; 2.4 pF a unit
xct65_1 t65 vss cap_cmim w=40u l=40u
xct65_2 t65 vss cap_cmim w=40u l=40u
xct65_3 t65 vss cap_cmim w=40u l=40u
xct65_4 t65 vss cap_cmim w=40u l=40u
xct65_5 t65 vss cap_cmim w=40u l=40u
xct65_6 t65 vss cap_cmim w=40u l=40u
xct65_7 t65 vss cap_cmim w=40u l=40u
xct65_8 t65 vss cap_cmim w=40u l=40u
xct65_9 t65 vss cap_cmim w=40u l=40u
xct65_10 t65 vss cap_cmim w=40u l=40u
xct65_11 t65 vss cap_cmim w=40u l=40u

* t55, twelve stage gates
xct55_0 t55 vss cap_cmim w=40u l=40u ; 2.4 pF a unit
xct55_1 t55 vss cap_cmim w=40u l=40u
xct55_2 t55 vss cap_cmim w=40u l=40u
xct55_3 t55 vss cap_cmim w=40u l=40u
xct55_4 t55 vss cap_cmim w=40u l=40u
xct55_5 t55 vss cap_cmim w=40u l=40u
xct55_6 t55 vss cap_cmim w=40u l=40u
xct55_7 t55 vss cap_cmim w=40u l=40u
xct55_8 t55 vss cap_cmim w=40u l=40u
xct55_9 t55 vss cap_cmim w=40u l=40u
xct55_10 t55 vss cap_cmim w=40u l=40u
xct55_11 t55 vss cap_cmim w=40u l=40u

* t70, two flash gates
xct70_0 t70 vss cap_cmim w=40u l=40u ; 2.4 pF a unit
xct70_1 t70 vss cap_cmim w=40u l=40u
xct70_2 t70 vss cap_cmim w=40u l=40u
xct70_3 t70 vss cap_cmim w=40u l=40u
xct70_4 t70 vss cap_cmim w=40u l=40u
xct70_5 t70 vss cap_cmim w=40u l=40u

* t50, two flash gates
xct50_0 t50 vss cap_cmim w=40u l=40u ; 2.4 pF a unit
xct50_1 t50 vss cap_cmim w=40u l=40u
xct50_2 t50 vss cap_cmim w=40u l=40u
xct50_3 t50 vss cap_cmim w=40u l=40u
xct50_4 t50 vss cap_cmim w=40u l=40u
xct50_5 t50 vss cap_cmim w=40u l=40u

* vcm, flash gates, mdac resets and cmfb
xcvcm_0 vcm vss cap_cmim w=40u l=40u ; 2.4 pF a unit
xcvcm_1 vcm vss cap_cmim w=40u l=40u
xcvcm_2 vcm vss cap_cmim w=40u l=40u
xcvcm_3 vcm vss cap_cmim w=40u l=40u
xcvcm_4 vcm vss cap_cmim w=40u l=40u
xcvcm_5 vcm vss cap_cmim w=40u l=40u
xcvcm_6 vcm vss cap_cmim w=40u l=40u
xcvcm_7 vcm vss cap_cmim w=40u l=40u
xcvcm_8 vcm vss cap_cmim w=40u l=40u
xcvcm_9 vcm vss cap_cmim w=40u l=40u
xcvcm_10 vcm vss cap_cmim w=40u l=40u
xcvcm_11 vcm vss cap_cmim w=40u l=40u
xcvcm_12 vcm vss cap_cmim w=40u l=40u
xcvcm_13 vcm vss cap_cmim w=40u l=40u
xcvcm_14 vcm vss cap_cmim w=40u l=40u
xcvcm_15 vcm vss cap_cmim w=40u l=40u

.ends ladder
