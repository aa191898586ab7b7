.subckt stage_plain vinp vinn outp outn refp refn vcmi t55 t65 ib ps pse pa dh dl vdda vddd vss
xlogic dh dl ps pse pa latch rst rstb c1i c1ib c1o c1ob c2i c2ib c2z c2zb
+ c2dp c2dpb c2dm c2dmb vddd vss stage_logic_plain
xmdac vinp vinn sump sumn outp outn refp refn vcmi rst rstb c1i c1ib c1o c1ob
+ c2i c2ib c2z c2zb c2dp c2dpb c2dm c2dmb vddd vss mdac_plain
xota sumn sump outp outn refp refn ib ps pa vdda vss ota_plain
xcmphigh vinp vinn t65 t55 latch dh dhb vdda vss cmp
xcmplow vinp vinn t55 t65 latch dl dlb vdda vss cmp
xdecap vdda vddd vss decap
.ends
