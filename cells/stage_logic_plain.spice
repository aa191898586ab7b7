.subckt stage_logic_plain dh dl ps pse pa latch rst rstb c1i c1ib c1o c1ob c2i c2ib c2z c2zb
+ c2dp c2dpb c2dm c2dmb vddd vss
* decision decode
xdlb dlb dl vddd vss sg13g2_inv_1
xzero dzero dh dl vddd vss sg13g2_nor2b_1

* comparator latch and resets
xlatch latch pse vddd vss sg13g2_inv_1
xrstb rstb pse vddd vss sg13g2_inv_1
xrst rst rstb vddd vss sg13g2_inv_1

* sampling on both capacitors, c1 flips to the output
xc1ib c1ib ps vddd vss sg13g2_inv_1
xc1i c1i c1ib vddd vss sg13g2_inv_1
xc1ob c1ob pa vddd vss sg13g2_inv_1
xc1o c1o c1ob vddd vss sg13g2_inv_1
xc2ib c2ib ps vddd vss sg13g2_inv_1
xc2i c2i c2ib vddd vss sg13g2_inv_1

* dac on c2
xc2zb c2zb pa dzero vddd vss sg13g2_nand2_1
xc2z c2z c2zb vddd vss sg13g2_inv_1
xc2dpb c2dpb pa dh vddd vss sg13g2_nand2_1
xc2dp c2dp c2dpb vddd vss sg13g2_inv_1
xc2dmb c2dmb pa dlb vddd vss sg13g2_nand2_1
xc2dm c2dm c2dmb vddd vss sg13g2_inv_1
.ends
