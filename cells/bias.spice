.subckt bias vdda vss ib1 ib2 ib3 ib4 ib5 ib6 vcmi

* beta multiplier core
xm1 ngate ngate vss vss sg13_lv_nmos w=16u l=4u ng=1 m=2 $ wide, near weak inversion so the current tracks kt/q over r
xm2 drain2 ngate ptat vss sg13_lv_nmos w=16u l=4u ng=1 m=16 $ eight units of xm1
xm3 pgate top drain2 vss sg13_lv_nmos w=16u l=1u ng=1 m=4 $ cascode, keeps pgate swing off xm2
xmd top top ngate vss sg13_lv_nmos w=8u l=1u ng=1 m=1 $ eight times the density of xm3
xrs ptat vss vss rppd w=1u l=73u b=0 $ about 19 kohm, 3.8 uA a branch at tt
xm4 top pgate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=2 $ long, for a ratio near one
xm5 pgate pgate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=2 $ same as xm4

* xmd holds the drain of xm2 near ngate plus the drop on xrs, so xm1 and xm2 see the
* same vds. these 4 um devices still gain about 10% of current per 0.25 V of vds in
* weak inversion, and any vds difference between them widens the corner spread.

* cascode bias
xm6 cascode pgate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=1 $ half a branch
xm7 cascode cascode vss vss sg13_lv_nmos w=0.8u l=8u ng=1 m=1 $ narrow, puts the mirror feet at 0.13 to 0.26 V

* start-up
xm8 kick vss vdda vdda sg13_lv_pmos w=0.15u l=40u ng=1 m=1 $ under 0.2 uA pull-up
xm9 kick ngate vss vss sg13_lv_nmos w=16u l=4u ng=1 m=1 $ one core unit, outruns xm8 tenfold once running
xm10 pgate kick vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 $ pulls pgate low while the core is off

* output mirror reference
xm11 mirror pgate vdda vdda sg13_lv_pmos w=8u l=4u ng=1 m=2 $ one branch current
xm12 mirror cascode foot vss sg13_lv_nmos w=2u l=2u ng=1 m=2 $ cascode, matches the output cascodes
xm13 foot mirror vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 $ two units, long for matching
xcm mirror vss cap_cmim w=26u l=26u $ 1 pF against kicks from the output drains

* output currents
xm14 ib1 cascode foot1 vss sg13_lv_nmos w=2u l=2u ng=1 m=10 $ cascode
xm15 foot1 mirror vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 $ ten units, 20 uA
xm16 ib2 cascode foot2 vss sg13_lv_nmos w=2u l=2u ng=1 m=10 $ cascode
xm17 foot2 mirror vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 $ ten units, 20 uA
xm18 ib3 cascode foot3 vss sg13_lv_nmos w=2u l=2u ng=1 m=10 $ cascode
xm19 foot3 mirror vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 $ ten units, 20 uA as stage 2, for settling in b and the toggled gain
xm20 ib4 cascode foot4 vss sg13_lv_nmos w=2u l=2u ng=1 m=5 $ cascode
xm21 foot4 mirror vss vss sg13_lv_nmos w=2u l=8u ng=1 m=5 $ five units, 10 uA
xm22 ib5 cascode foot5 vss sg13_lv_nmos w=2u l=2u ng=1 m=5 $ cascode
xm23 foot5 mirror vss vss sg13_lv_nmos w=2u l=8u ng=1 m=5 $ five units, 10 uA
xm24 ib6 cascode foot6 vss sg13_lv_nmos w=2u l=2u ng=1 m=5 $ cascode
xm25 foot6 mirror vss vss sg13_lv_nmos w=2u l=8u ng=1 m=5 $ five units, 10 uA

* summing-node common mode
* vcmi is a quarter of vdda rather than a drop made from the core current, because
* that current spans about 2:1 over the corners and would leave the 0.25 to 0.38 V window.
xr1 vdda tap1 vss rppd w=1u l=61u b=0 $ 16 kohm unit, 19 uA through four
xr2 tap1 tap2 vss rppd w=1u l=61u b=0 $ divider unit
xr3 tap2 vcmi vss rppd w=1u l=61u b=0 $ divider unit
xr4 vcmi vss vss rppd w=1u l=61u b=0 $ divider unit
xc1 vcmi vss cap_cmim w=45u l=45u $ 3 pF decoupling
xc2 vcmi vss cap_cmim w=45u l=45u $ 3 pF decoupling

.ends
