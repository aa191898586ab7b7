.subckt stage_cal vinp vinn outp outn refp refn vcmi t55 t65 ib ps pse pa k s dh dl vdda vddd vss
xlogic k s dh dl ps pse pa latch rst t12 t3 t4 p12 p3 p4 c1i c1ib c1o c1ob c1z c1zb c2i c2ib c2z c2zb
+ c2dp c2dpb c2dm c2dmb c3i c3ib c3o c3ob c4i c4ib c4z c4zb c4dp c4dpb c4dm c4dmb vddd vss stage_logic
xmdac vinp vinn sump sumn outp outn refp refn vcmi rst t12 t3 t4 p12 p3 p4 c1i c1ib c1o c1ob c1z c1zb
+ c2i c2ib c2z c2zb c2dp c2dpb c2dm c2dmb c3i c3ib c3o c3ob c4i c4ib c4z c4zb c4dp c4dpb c4dm c4dmb
+ vddd vss mdac_cal

* the p half feeds back from outp, so its summing node is the inverting input
xota sumn sump outp outn refp refn ib ps pa vdda vss ota_cal

xcmphigh vinp vinn t65 t55 latch dh dhb vdda vss cmp
xcmplow vinp vinn t55 t65 latch dl dlb vdda vss cmp
xdecap vdda vddd vss decap
.ends
