.subckt stage_load vinp vinn refp refn vcm vcmi t55 t65 ps pse dh dl vdda vddd vss
* input network of a calibrated stage held in configuration a, with no amplifier or stage logic

* phases
xsampleb sampleb ps vddd vss sg13g2_inv_1
xsample sample sampleb vddd vss sg13g2_inv_1
xlatch latch pse vddd vss sg13g2_inv_1
xrst rst latch vddd vss sg13g2_inv_1

* The plates are parked at the references until the first sampling phase, else their level from the
* supply ramp reaches vcmi through the first sample and vcmi takes ten periods to recover.
xrunning running sampleb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; set in the first sampling phase, nothing discharges it
xidle idle running vddd vss sg13g2_inv_1

* In the amplify phase the bottom plates keep their sample and the top plate is held at vcmi. The real
* stage conserves its summing node's charge, so its C1 at the output and C2 at a reference kick the
* stage under test by the same (C1 + C2) times the change of its output.

* p half: c1 and c2 of four units (cu = 50 fF)
xc1p1 top12p bot1p cap_cmim w=5.77u l=5.77u
xc1p2 top12p bot1p cap_cmim w=5.77u l=5.77u
xc1p3 top12p bot1p cap_cmim w=5.77u l=5.77u
xc1p4 top12p bot1p cap_cmim w=5.77u l=5.77u
xc2p1 top12p bot2p cap_cmim w=5.77u l=5.77u
xc2p2 top12p bot2p cap_cmim w=5.77u l=5.77u
xc2p3 top12p bot2p cap_cmim w=5.77u l=5.77u
xc2p4 top12p bot2p cap_cmim w=5.77u l=5.77u

* input switches; c3 and c4 are off in a with their plates parked at refn
xin1p vinp bot1p sample sampleb vddd vss bootsw
xin2p vinp bot2p sample sampleb vddd vss bootsw
xin3p vinp refn vss vddd vddd vss bootsw
xin4p vinp refn vss vddd vddd vss bootsw

* top plate, summing node and their resets to vcmi
xtop12p top12p vddd sump vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as mdac_cal, t12 is high in a
xresetp sump rst vcmi vss sg13_lv_nmos w=2u l=0.13u ; as mdac_cal
xhold12p top12p sampleb vcmi vss sg13_lv_nmos w=1u l=0.13u ; as mdac_cal, holds only

* the plates' other switches, for their junctions
xfb1p vcm vss bot1p vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switch of bootsw
xrefp2p bot2p vddd refp vddd sg13_lv_pmos w=4u l=0.13u ; as mdac_cal
xrefn2p bot2p vss refn vss sg13_lv_nmos w=2u l=0.13u ; as mdac_cal
xpark1p bot1p idle refn vss sg13_lv_nmos w=1u l=0.13u ; as mdac_cal
xpark2p bot2p idle refn vss sg13_lv_nmos w=1u l=0.13u ; as mdac_cal

cwsump sump vss 3f ; wire
cwtopp top12p vss 2f ; wire

* n half: c1 and c2 of four units (cu = 50 fF)
xc1n1 top12n bot1n cap_cmim w=5.77u l=5.77u
xc1n2 top12n bot1n cap_cmim w=5.77u l=5.77u
xc1n3 top12n bot1n cap_cmim w=5.77u l=5.77u
xc1n4 top12n bot1n cap_cmim w=5.77u l=5.77u
xc2n1 top12n bot2n cap_cmim w=5.77u l=5.77u
xc2n2 top12n bot2n cap_cmim w=5.77u l=5.77u
xc2n3 top12n bot2n cap_cmim w=5.77u l=5.77u
xc2n4 top12n bot2n cap_cmim w=5.77u l=5.77u

* input switches; c3 and c4 are off in a with their plates parked at refp
xin1n vinn bot1n sample sampleb vddd vss bootsw
xin2n vinn bot2n sample sampleb vddd vss bootsw
xin3n vinn refp vss vddd vddd vss bootsw
xin4n vinn refp vss vddd vddd vss bootsw

* top plate, summing node and their resets to vcmi
xtop12n top12n vddd sumn vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as mdac_cal, t12 is high in a
xresetn sumn rst vcmi vss sg13_lv_nmos w=2u l=0.13u ; as mdac_cal
xhold12n top12n sampleb vcmi vss sg13_lv_nmos w=1u l=0.13u ; as mdac_cal, holds only

* the plates' other switches, for their junctions
xfb1n vcm vss bot1n vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switch of bootsw
xrefp2n bot2n vddd refp vddd sg13_lv_pmos w=4u l=0.13u ; as mdac_cal
xrefn2n bot2n vss refn vss sg13_lv_nmos w=2u l=0.13u ; as mdac_cal
xpark1n bot1n running refp vddd sg13_lv_pmos w=2u l=0.13u ; as mdac_cal
xpark2n bot2n running refp vddd sg13_lv_pmos w=2u l=0.13u ; as mdac_cal

cwsumn sumn vss 3f ; wire
cwtopn top12n vss 2f ; wire

* c1's reset to the outputs and the zero short across the halves, open in a, for their junctions
xreset1p vcm vss bot1p vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switch of bootsw
xreset1n vcm vss bot1n vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switch of bootsw
xzero2n bot2p vss bot2n vss sg13_lv_nmos w=10u l=0.13u ; as mdac_cal
xzero2p bot2p vddd bot2n vddd sg13_lv_pmos w=10u l=0.13u ; as mdac_cal

xcmphigh vinp vinn t65 t55 latch dh dhb vdda vss cmp
xcmplow vinp vinn t55 t65 latch dl dlb vdda vss cmp

* the rails keep the next stage's decoupling
xdecap vdda vddd vss decap
.ends
