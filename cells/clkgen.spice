.subckt clkgen clk phi1 phi1e phi2 phi2e vddd vss
* input edge
xinclk clkb clk vddd vss sg13g2_inv_2

* cross-coupled non-overlap core
xnor1 n1 clkb feed2 vddd vss sg13g2_nor2_1
xnor2 n2 clk feed1 vddd vss sg13g2_nor2_1

* early phases drive the summing-node resets and comparator latches
xearly1 phi1e n1 vddd vss sg13g2_buf_8
xearly2 phi2e n2 vddd vss sg13g2_buf_8

* late phases trail the early ones by one delay cell (about 0.4 ns)
xlag1 n1d n1 vddd vss sg13g2_dlygate4sd3_1
xlag2 n2d n2 vddd vss sg13g2_dlygate4sd3_1
xlate1 phi1 n1d vddd vss sg13g2_buf_8
xlate2 phi2 n2d vddd vss sg13g2_buf_8

* the other phase may start only after this late phase has fallen
xfeed1 feed1 phi1 vddd vss sg13g2_dlygate4sd3_1
xfeed2 feed2 phi2 vddd vss sg13g2_dlygate4sd3_1
.ends
