.subckt mdac_cal vinp vinn sump sumn outp outn refp refn vcmi rst t12 t3 t4 p12 p3 p4 c1i c1ib c1o c1ob c1z c1zb
+ c2i c2ib c2z c2zb c2dp c2dpb c2dm c2dmb c3i c3ib c3o c3ob c4i c4ib c4z c4zb c4dp c4dpb c4dm c4dmb vddd vss

* p half: c1 and c2 of four units, c3 and c4 of one unit (cu = 50 fF)
xc1p1 top12p bot1p cap_cmim w=5.77u l=5.77u
xc1p2 top12p bot1p cap_cmim w=5.77u l=5.77u
xc1p3 top12p bot1p cap_cmim w=5.77u l=5.77u
xc1p4 top12p bot1p cap_cmim w=5.77u l=5.77u
xc2p1 top12p bot2p cap_cmim w=5.77u l=5.77u
xc2p2 top12p bot2p cap_cmim w=5.77u l=5.77u
xc2p3 top12p bot2p cap_cmim w=5.77u l=5.77u
xc2p4 top12p bot2p cap_cmim w=5.77u l=5.77u
xc3p top3p bot3p cap_cmim w=5.77u l=5.77u
xc4p top4p bot4p cap_cmim w=5.77u l=5.77u

* top plates onto the summing node; nmos is enough at vcmi
xtop12p top12p t12 sump vss sg13_lv_nmos w=8u l=0.13u ng=2 ; in the feedback path of 8 cu
xtop3p top3p t3 sump vss sg13_lv_nmos w=2u l=0.13u ; one unit
xtop4p top4p t4 sump vss sg13_lv_nmos w=2u l=0.13u
xresetp sump rst vcmi vss sg13_lv_nmos w=2u l=0.13u ; opens first, bottom-plate sampling

* bottom plates; mid-rail signals need boosted gates at 1.08 V
xin1p vinp bot1p c1i c1ib vddd vss bootsw
xfb1p outp bot1p c1o c1ob vddd vss bootsw
xin2p vinp bot2p c2i c2ib vddd vss bootsw
xin3p vinp bot3p c3i c3ib vddd vss bootsw
xfb3p outp bot3p c3o c3ob vddd vss bootsw
xpark3p bot3p t12 refn vss sg13_lv_nmos w=1u l=0.13u ; refn outside b, also its level in d
xin4p vinp bot4p c4i c4ib vddd vss bootsw

* reference switches, p side: +1 takes refp
xrefp2p bot2p c2dpb refp vddd sg13_lv_pmos w=4u l=0.13u ; refp at 0.8 V gives the pmos 0.8 V of gate drive
xrefn2p bot2p c2dm refn vss sg13_lv_nmos w=2u l=0.13u
xrefp4p bot4p c4dpb refp vddd sg13_lv_pmos w=1u l=0.13u
xrefn4p bot4p c4dm refn vss sg13_lv_nmos w=0.5u l=0.13u

* unused plates held: tops at vcmi, bottoms at refn here and at refp in the n half
* Opposite references leave the pair's common mode at 0.6 V when a plate is parked, so no charge is
* pumped into vcmi. With both halves at refn each change of configuration moved vcmi by 10 mV.
* C1 and C2 must settle to their parked levels within the sampling phase of B: drawn, their plates couple
* to C3's and C4's top plates, and at 1 um the park and hold switches left 3 mV on the plates at the end of
* sampling at slow, which read as 0.024 % of the previous residue in B
xhold12p top12p p12 vcmi vss sg13_lv_nmos w=4u l=0.13u ; about 1 ns with c1 and c2 at slow
xhold3p top3p p3 vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; minimum, sits on the summing node in d
xhold4p top4p p4 vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; minimum
xpark1p bot1p p12 refn vss sg13_lv_nmos w=4u l=0.13u ; about 1 ns into c1 at slow
xpark2p bot2p p12 refn vss sg13_lv_nmos w=4u l=0.13u
xpark4p bot4p p4 refn vss sg13_lv_nmos w=1u l=0.13u

* n half: c1 and c2 of four units, c3 and c4 of one unit (cu = 50 fF)
xc1n1 top12n bot1n cap_cmim w=5.77u l=5.77u
xc1n2 top12n bot1n cap_cmim w=5.77u l=5.77u
xc1n3 top12n bot1n cap_cmim w=5.77u l=5.77u
xc1n4 top12n bot1n cap_cmim w=5.77u l=5.77u
xc2n1 top12n bot2n cap_cmim w=5.77u l=5.77u
xc2n2 top12n bot2n cap_cmim w=5.77u l=5.77u
xc2n3 top12n bot2n cap_cmim w=5.77u l=5.77u
xc2n4 top12n bot2n cap_cmim w=5.77u l=5.77u
xc3n top3n bot3n cap_cmim w=5.77u l=5.77u
xc4n top4n bot4n cap_cmim w=5.77u l=5.77u

* top plates onto the summing node; nmos is enough at vcmi
xtop12n top12n t12 sumn vss sg13_lv_nmos w=8u l=0.13u ng=2 ; in the feedback path of 8 cu
xtop3n top3n t3 sumn vss sg13_lv_nmos w=2u l=0.13u ; one unit
xtop4n top4n t4 sumn vss sg13_lv_nmos w=2u l=0.13u
xresetn sumn rst vcmi vss sg13_lv_nmos w=2u l=0.13u ; opens first, bottom-plate sampling

* bottom plates; mid-rail signals need boosted gates at 1.08 V
xin1n vinn bot1n c1i c1ib vddd vss bootsw
xfb1n outn bot1n c1o c1ob vddd vss bootsw
xin2n vinn bot2n c2i c2ib vddd vss bootsw
xin3n vinn bot3n c3i c3ib vddd vss bootsw
xfb3n outn bot3n c3o c3ob vddd vss bootsw
xpark3n bot3n p12 refp vddd sg13_lv_pmos w=2u l=0.13u ; refp outside b, also its level in d
xin4n vinn bot4n c4i c4ib vddd vss bootsw

* reference switches, n side: +1 takes refn
xrefp2n bot2n c2dmb refp vddd sg13_lv_pmos w=4u l=0.13u ; refp at 0.8 V gives the pmos 0.8 V of gate drive
xrefn2n bot2n c2dp refn vss sg13_lv_nmos w=2u l=0.13u
xrefp4n bot4n c4dmb refp vddd sg13_lv_pmos w=1u l=0.13u
xrefn4n bot4n c4dp refn vss sg13_lv_nmos w=0.5u l=0.13u

* unused plates held: tops at vcmi, bottoms at refp
xhold12n top12n p12 vcmi vss sg13_lv_nmos w=4u l=0.13u
xhold3n top3n p3 vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; minimum, sits on the summing node in d
xhold4n top4n p4 vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; minimum
xpark1n bot1n t12 refp vddd sg13_lv_pmos w=4u l=0.13u ; pmos for refp, as wide as the nmos so that the halves carry equal junctions
xpark2n bot2n t12 refp vddd sg13_lv_pmos w=4u l=0.13u
xpark4n bot4n t4 refp vddd sg13_lv_pmos w=2u l=0.13u

* zero levels: each pair of plates shorted across the halves
* A switch that closes on vcm takes charge from the ladder's 10 kohm tap every period (a bootstrapped
* one about 27 fC), so vcm and the taps drooped with the configuration and the decisions. Shorting the
* halves' plates gives the same zero difference with no reference at all.
xzero2n bot2p c2z bot2n vss sg13_lv_nmos w=10u l=0.13u ; 6.5 kohm at slow, half per side as xrefn2p
xzero2p bot2p c2zb bot2n vddd sg13_lv_pmos w=10u l=0.13u ; equal to the nmos
xzero4n bot4p c4z bot4n vss sg13_lv_nmos w=6u l=0.13u ; about 11 kohm at slow, half per side, below c4's reference switches
xzero4p bot4p c4zb bot4n vddd sg13_lv_pmos w=6u l=0.13u ; equal to the nmos

* c1's reset in c and d: its plates follow the amplifier's outputs, which its own reset shorts
* The boost charge comes from the outputs, not from vcm. A short across the halves left the pair's
* common mode to the feedback switch's injection, 40 to 60 mV low and still moving three samples after
* b, and 10 um transmission gates to the outputs left 1e-4 of the previous residue at slow.
xreset1p outp bot1p c1z c1zb vddd vss bootsw
xreset1n outn bot1n c1z c1zb vddd vss bootsw
.ends
