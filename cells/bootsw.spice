.subckt bootsw a y ctl ctlb vddd vss
* switch and input follower, gate boosted to a plus vddd
xsw a g y vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 78 ps into 400 fF at slow
xfollow cbb g a vss sg13_lv_nmos w=1u l=0.13u

* boost capacitor, about five times the gate load at g
xcb cbt cbb cap_cmim w=8u l=8u

* precharge to vddd while off
xcharge cbt g vddd cbt sg13_lv_pmos w=1u l=0.13u
xdischarge cbb ctlb vss vss sg13_lv_nmos w=1u l=0.13u

* top plate onto the gate; the well rides on cbt so it never forward biases
xtop g x cbt cbt sg13_lv_pmos w=2u l=0.13u
xxup x ctl vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xxdown x ctl cbb vss sg13_lv_nmos w=0.5u l=0.13u

* gate pull-down, cascoded because g reaches a plus vddd
xcascode g vddd gn vss sg13_lv_nmos w=1u l=0.13u
xgateoff gn ctlb vss vss sg13_lv_nmos w=1u l=0.13u
.ends
