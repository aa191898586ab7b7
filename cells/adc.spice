.subckt adc vinp vinn refp refn clk k1 k2 k3 s1 s2 s3 d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l
+ fh fm fl vdda vddd vss
xclock clk phi1 phi1e phi2 phi2e vddd vss clkgen
xbias vdda vss ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
xladder refp refn vcm t50 t55 t65 t70 vss ladder

* odd stages sample on phi1, even stages on phi2
x1 vinp vinn r1p r1n refp refn vcmi t55 t65 ib1 phi1 phi1e phi2 k1 s1 d1h d1l vdda vddd vss stage_cal
x2 r1p r1n r2p r2n refp refn vcmi t55 t65 ib2 phi2 phi2e phi1 k2 s2 d2h d2l vdda vddd vss stage_cal
x3 r2p r2n r3p r3n refp refn vcmi t55 t65 ib3 phi1 phi1e phi2 k3 s3 d3h d3l vdda vddd vss stage_cal
x4 r3p r3n r4p r4n refp refn vcmi t55 t65 ib4 phi2 phi2e phi1 d4h d4l vdda vddd vss stage_plain
x5 r4p r4n r5p r5n refp refn vcmi t55 t65 ib5 phi1 phi1e phi2 d5h d5l vdda vddd vss stage_plain
x6 r5p r5n r6p r6n refp refn vcmi t55 t65 ib6 phi2 phi2e phi1 d6h d6l vdda vddd vss stage_plain
xflash r6p r6n t50 t70 vcm phi1e fh fm fl vdda vddd vss flash
.ends
