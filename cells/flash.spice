.subckt flash vinp vinn t50 t70 vcm pse fh fm fl vdda vddd vss
xlatch latch pse vddd vss sg13g2_inv_1
xcmphigh vinp vinn t70 t50 latch fh fhb vdda vss cmp
xcmpmid vinp vinn vcm vcm latch fm fmb vdda vss cmp
xcmplow vinp vinn t50 t70 latch fl flb vdda vss cmp
.ends
