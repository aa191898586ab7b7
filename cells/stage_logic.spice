.subckt stage_logic k s dh dl ps pse pa latch rst t12 t3 t4 cfgb p3 cfga c1i c1ib c1o c1ob c1z c1zb c2i c2ib c2z c2zb
+ c2dp c2dpb c2dm c2dmb c3i c3ib c3o c3ob c4i c4ib c4z c4zb c4dp c4dpb c4dm c4dmb vddd vss
* k and s taken at the start of this stage's own sampling phase
xflopk kq pse k vddd vddd vss sg13g2_dfrbpq_1
xflops sq pse s vddd vddd vss sg13g2_dfrbpq_1

* configuration decode: a = !k & s, b = !k & !s
xconfa cfga kq sq vddd vss sg13g2_nor2b_1
xconfb cfgb kq sq vddd vss sg13g2_nor2_1
xnotb t12 cfgb vddd vss sg13g2_inv_1
xnota t4 cfga vddd vss sg13g2_inv_1
xtop3 t3 kq sq vddd vss sg13g2_xnor2_1

* plate holds: c1 and c2 in b, c3 outside b and d, c4 in a
xhold3 p3 t3 vddd vss sg13g2_inv_1

* decision decode
xdlb dlb dl vddd vss sg13g2_inv_1
xzero dzero dh dl vddd vss sg13g2_nor2b_1

* comparator latch and resets
xlatch latch pse vddd vss sg13g2_inv_1
xrstb rstb pse vddd vss sg13g2_inv_1
xrst rst rstb vddd vss sg13g2_inv_1

* c1: samples in a, feeds back in a, c and d, reset to the shorted outputs while c and d sample
* Every bootstrapped switch opens once a period, else its boost capacitor is never recharged.
xc1ib c1ib ps cfga vddd vss sg13g2_nand2_1
xc1i c1i c1ib vddd vss sg13g2_inv_1
xc1ob c1ob pa t12 vddd vss sg13g2_nand2_1
xc1o c1o c1ob vddd vss sg13g2_inv_1
xc1zb c1zb ps kq vddd vss sg13g2_nand2_1
xc1z c1z c1zb vddd vss sg13g2_inv_1

* c2: samples in a, c, d and carries the dac
xc2ib c2ib ps t12 vddd vss sg13g2_nand2_1
xc2i c2i c2ib vddd vss sg13g2_inv_1
xc2zb c2zb pa t12 dzero vddd vss sg13g2_nand3_1
xc2z c2z c2zb vddd vss sg13g2_inv_1
xc2dpb c2dpb pa t12 dh vddd vss sg13g2_nand3_1
xc2dp c2dp c2dpb vddd vss sg13g2_inv_1
xc2dmb c2dmb pa t12 dlb vddd vss sg13g2_nand3_1
xc2dm c2dm c2dmb vddd vss sg13g2_inv_1

* c3: samples and feeds back in b
xc3ib c3ib ps cfgb vddd vss sg13g2_nand2_1
xc3i c3i c3ib vddd vss sg13g2_inv_1
xc3ob c3ob pa cfgb vddd vss sg13g2_nand2_1
xc3o c3o c3ob vddd vss sg13g2_inv_1

* c4: samples in b, c, d; dac in b, common mode in c and d
xc4ib c4ib ps t4 vddd vss sg13g2_nand2_1
xc4i c4i c4ib vddd vss sg13g2_inv_1
xbzero bzero cfgb dzero kq vddd vss sg13g2_a21o_1
xc4zb c4zb pa bzero vddd vss sg13g2_nand2_1
xc4z c4z c4zb vddd vss sg13g2_inv_1
xc4dpb c4dpb pa cfgb dh vddd vss sg13g2_nand3_1
xc4dp c4dp c4dpb vddd vss sg13g2_inv_1
xc4dmb c4dmb pa cfgb dlb vddd vss sg13g2_nand3_1
xc4dm c4dm c4dmb vddd vss sg13g2_inv_1
.ends
