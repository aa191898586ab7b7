.subckt stage_load_plain vinp vinn refp refn vcm vcmi t55 t65 ps pse dh dl vdda vddd vss
* input network of a plain stage, with no amplifier or stage logic

* phases
xsampleb sampleb ps vddd vss sg13g2_inv_1
xsample sample sampleb vddd vss sg13g2_inv_1
xlatch latch pse vddd vss sg13g2_inv_1
xrst rst latch vddd vss sg13g2_inv_1

* The plates are held at vcm until the first sampling phase, so that their level from the supply ramp
* does not reach vcmi through the first sample (see stage_load).
xrunning running sampleb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; set in the first sampling phase, nothing discharges it
xidle idle running vddd vss sg13g2_inv_1

* In the amplify phase the bottom plates keep their sample and the summing node is held at vcmi, so
* the next sampling phase kicks the stage under test by (C1 + C2) times the change of its output, as
* the real stage does by conserving its summing node's charge.

* p half, one unit each
xc1p sump bot1p cap_cmim w=5.77u l=5.77u
xc2p sump bot2p cap_cmim w=5.77u l=5.77u
xresetp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u ; as mdac_plain
xholdp sump sampleb vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; minimum, holds only

* input transmission gates
xin1pn vinp sample bot1p vss sg13_lv_nmos w=4u l=0.13u ; as mdac_plain
xin1pp vinp sampleb bot1p vddd sg13_lv_pmos w=8u l=0.13u ; as mdac_plain
xin2pn vinp sample bot2p vss sg13_lv_nmos w=4u l=0.13u ; as mdac_plain
xin2pp vinp sampleb bot2p vddd sg13_lv_pmos w=8u l=0.13u ; as mdac_plain

* the plates' other switches, for their junctions
xfb1pn vcm idle bot1p vss sg13_lv_nmos w=8u l=0.13u ; as mdac_plain
xfb1pp vcm running bot1p vddd sg13_lv_pmos w=16u l=0.13u ; as mdac_plain
xzero2pn vcm idle bot2p vss sg13_lv_nmos w=4u l=0.13u ; as mdac_plain
xzero2pp vcm running bot2p vddd sg13_lv_pmos w=8u l=0.13u ; as mdac_plain
xrefp2p bot2p vddd refp vddd sg13_lv_pmos w=2u l=0.13u ; as mdac_plain
xrefn2p bot2p vss refn vss sg13_lv_nmos w=1u l=0.13u ; as mdac_plain
cwsump sump vss 2f ; wire

* n half, one unit each
xc1n sumn bot1n cap_cmim w=5.77u l=5.77u
xc2n sumn bot2n cap_cmim w=5.77u l=5.77u
xresetn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u ; as mdac_plain
xholdn sumn sampleb vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; minimum, holds only

* input transmission gates
xin1nn vinn sample bot1n vss sg13_lv_nmos w=4u l=0.13u ; as mdac_plain
xin1np vinn sampleb bot1n vddd sg13_lv_pmos w=8u l=0.13u ; as mdac_plain
xin2nn vinn sample bot2n vss sg13_lv_nmos w=4u l=0.13u ; as mdac_plain
xin2np vinn sampleb bot2n vddd sg13_lv_pmos w=8u l=0.13u ; as mdac_plain

* the plates' other switches, for their junctions
xfb1nn vcm idle bot1n vss sg13_lv_nmos w=8u l=0.13u ; as mdac_plain
xfb1np vcm running bot1n vddd sg13_lv_pmos w=16u l=0.13u ; as mdac_plain
xzero2nn vcm idle bot2n vss sg13_lv_nmos w=4u l=0.13u ; as mdac_plain
xzero2np vcm running bot2n vddd sg13_lv_pmos w=8u l=0.13u ; as mdac_plain
xrefp2n bot2n vddd refp vddd sg13_lv_pmos w=2u l=0.13u ; as mdac_plain
xrefn2n bot2n vss refn vss sg13_lv_nmos w=1u l=0.13u ; as mdac_plain
cwsumn sumn vss 2f ; wire

xcmphigh vinp vinn t65 t55 latch dh dhb vdda vss cmp
xcmplow vinp vinn t55 t65 latch dl dlb vdda vss cmp

* the rails keep the next stage's decoupling
xdecap vdda vddd vss decap
.ends
