.subckt mdac_plain vinp vinn sump sumn outp outn refp refn vcmi rst rstb c1i c1ib c1o c1ob
+ c2i c2ib c2z c2zb c2dp c2dpb c2dm c2dmb vddd vss

* p half, one unit each
xc1p sump bot1p cap_cmim w=5.77u l=5.77u
xc2p sump bot2p cap_cmim w=5.77u l=5.77u
xresetp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u

* transmission gates; 5 bits of settling leave room for mid-rail resistance
xin1pn vinp c1i bot1p vss sg13_lv_nmos w=4u l=0.13u
xin1pp vinp c1ib bot1p vddd sg13_lv_pmos w=8u l=0.13u
xfb1pn outp c1o bot1p vss sg13_lv_nmos w=8u l=0.13u ; inside the amplifier loop
xfb1pp outp c1ob bot1p vddd sg13_lv_pmos w=16u l=0.13u
xin2pn vinp c2i bot2p vss sg13_lv_nmos w=4u l=0.13u
xin2pp vinp c2ib bot2p vddd sg13_lv_pmos w=8u l=0.13u
xrefp2p bot2p c2dpb refp vddd sg13_lv_pmos w=2u l=0.13u
xrefn2p bot2p c2dm refn vss sg13_lv_nmos w=1u l=0.13u
cwsump sump vss 2f ; wire
cwoutp outp vss 3f ; wire

* n half, one unit each
xc1n sumn bot1n cap_cmim w=5.77u l=5.77u
xc2n sumn bot2n cap_cmim w=5.77u l=5.77u
xresetn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u

* transmission gates; 5 bits of settling leave room for mid-rail resistance
xin1nn vinn c1i bot1n vss sg13_lv_nmos w=4u l=0.13u
xin1np vinn c1ib bot1n vddd sg13_lv_pmos w=8u l=0.13u
xfb1nn outn c1o bot1n vss sg13_lv_nmos w=8u l=0.13u ; inside the amplifier loop
xfb1np outn c1ob bot1n vddd sg13_lv_pmos w=16u l=0.13u
xin2nn vinn c2i bot2n vss sg13_lv_nmos w=4u l=0.13u
xin2np vinn c2ib bot2n vddd sg13_lv_pmos w=8u l=0.13u
xrefp2n bot2n c2dmb refp vddd sg13_lv_pmos w=2u l=0.13u
xrefn2n bot2n c2dp refn vss sg13_lv_nmos w=1u l=0.13u
cwsumn sumn vss 2f ; wire
cwoutn outn vss 3f ; wire

* zero level: c2's plates shorted across the halves, which takes no charge from vcm
xzero2n bot2p c2z bot2n vss sg13_lv_nmos w=4u l=0.13u ; each side sees half, faster than a gate to vcm
xzero2p bot2p c2zb bot2n vddd sg13_lv_pmos w=8u l=0.13u

* output short while sampling
xshortn outp rst outn vss sg13_lv_nmos w=1u l=0.13u
xshortp outp rstb outn vddd sg13_lv_pmos w=2u l=0.13u
.ends
