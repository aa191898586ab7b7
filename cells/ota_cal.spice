.subckt ota_cal inp inn outp outn refp refn ib phi1 phi2 vdda vss

* bias and tail
xmbias ib ib vdda vdda sg13_lv_pmos w=10u l=0.25u ng=2 ; 2 uA/um at 20 uA, l shared by every pmos mirror
xmtail tail ib vdda vdda sg13_lv_pmos w=33u l=0.25u ng=6 ; 3.3x the diode for 66 uA, keeps 0.2 V of vsd at slow with vcmi at 0.38 V

* input stage
xminp firstp inp tail tail sg13_lv_pmos w=60u l=0.18u ng=12 ; weak inversion for gm/id near 20, about 1 cu of input load
xminn firstn inn tail tail sg13_lv_pmos w=60u l=0.18u ng=12 ; matches xminp
xmloadp firstp mid vss vss sg13_lv_nmos w=8u l=0.18u ng=2 ; 4 uA/um, its vgs biases the output devices
xmloadn firstn mid vss vss sg13_lv_nmos w=8u l=0.18u ng=2 ; matches xmloadp
xrmidp firstp mid vss rppd w=0.5u l=57u b=0 ; 30 kohm sets the first-stage gain for 39 to 44 dB overall
xrmidn firstn mid vss rppd w=0.5u l=57u b=0 ; matches xrmidp

* output stage
xmoutp outp firstp vss vss sg13_lv_nmos w=17u l=0.18u ng=5 ; 2.1x the load device with its higher vds gives 80 uA and 1.3 mS for the second pole
xmoutn outn firstn vss vss sg13_lv_nmos w=17u l=0.18u ng=5 ; matches xmoutp
xmsrcp outp cmfb vdda vdda sg13_lv_pmos w=35u l=0.25u ng=7 ; 3.5x the diode, so cmfb balances within 15 mV of ib and the outputs rest within 4 mV of vcm
xmsrcn outn cmfb vdda vdda sg13_lv_pmos w=35u l=0.25u ng=7 ; matches xmsrcp

* miller compensation
xrzp firstp zp vss rppd w=1u l=3u b=0 ; 840 ohm, just above 1/gm of xmoutp to cancel the right-half-plane zero
xrzn firstn zn vss rppd w=1u l=3u b=0 ; matches xrzp
xccp zp outp cap_cmim w=11.5u l=11.5u ; 200 fF for 145 MHz crossover in configuration a
xccn zn outn cap_cmim w=11.5u l=11.5u ; matches xccp

* common-mode sense and refresh
* The refresh caps charge from refp (p side) and refn (n side) to the ib diode, whose mean is the
* ladder's vcm. Charged from vcm itself they drew about 1 fC a period from its 10 kohm tap for each
* mV of output common mode off vcm.
xcsp outp cmfb cap_cmim w=6.2u l=6.2u ; 60 fF, about half the 140 fF of source gates it senses against
xcsn outn cmfb cap_cmim w=6.2u l=6.2u ; matches xcsp
xcrp topp botp cap_cmim w=6.2u l=6.2u ; equal to xcsp, halves the error each period
xcrn topn botn cap_cmim w=6.2u l=6.2u ; matches xcrp

* phase inverters
* the refresh switches pass 0.55 to 0.62 V, which a lone nmos on a 1.08 V phase
* cannot do at slow, so they are transmission gates and their pmos halves take
* phases inverted here on vdda
xmi1n phi1b phi1 vss vss sg13_lv_nmos w=2u l=0.13u ; drives four 5 um gates
xmi1p phi1b phi1 vdda vdda sg13_lv_pmos w=4u l=0.13u ; twice the nmos for equal edges
xmi2n phi2b phi2 vss vss sg13_lv_nmos w=2u l=0.13u ; drives four 5 um gates
xmi2p phi2b phi2 vdda vdda sg13_lv_pmos w=4u l=0.13u ; twice the nmos for equal edges

* refresh switches, positive side
* At mid-rail at slow both halves sit near threshold, and a minimum gate is 280 kohm, which left the
* refresh unfinished at the end of each phase and the output common mode ramping through amplify.
* Equal nmos and pmos widths cancel most of their feedthrough into cmfb.
xsa1n topp phi2 outp vss sg13_lv_nmos w=5u l=0.13u ; 28 kohm as a gate at mid-rail at slow
xsa1p topp phi2b outp vdda sg13_lv_pmos w=5u l=0.13u ; equal to the nmos
xsa2n botp phi2 cmfb vss sg13_lv_nmos w=5u l=0.13u ; as xsa1n
xsa2p botp phi2b cmfb vdda sg13_lv_pmos w=5u l=0.13u ; as xsa1p
xsa3n topp phi1 refp vss sg13_lv_nmos w=5u l=0.13u ; as xsa1n
xsa3p topp phi1b refp vdda sg13_lv_pmos w=5u l=0.13u ; as xsa1p
xsa4n botp phi1 ib vss sg13_lv_nmos w=5u l=0.13u ; as xsa1n
xsa4p botp phi1b ib vdda sg13_lv_pmos w=5u l=0.13u ; as xsa1p

* refresh switches, negative side
xsb1n topn phi2 outn vss sg13_lv_nmos w=5u l=0.13u ; as xsa1n
xsb1p topn phi2b outn vdda sg13_lv_pmos w=5u l=0.13u ; as xsa1p
xsb2n botn phi2 cmfb vss sg13_lv_nmos w=5u l=0.13u ; as xsa2n
xsb2p botn phi2b cmfb vdda sg13_lv_pmos w=5u l=0.13u ; as xsa2p
xsb3n topn phi1 refn vss sg13_lv_nmos w=5u l=0.13u ; as xsa3n
xsb3p topn phi1b refn vdda sg13_lv_pmos w=5u l=0.13u ; as xsa3p
xsb4n botn phi1 ib vss sg13_lv_nmos w=5u l=0.13u ; as xsa4n
xsb4p botn phi1b ib vdda sg13_lv_pmos w=5u l=0.13u ; as xsa4p

* reset while sampling
* Both the outputs and the first-stage outputs are shorted. With the outputs alone shorted, the
* Miller capacitor keeps the first stage's difference for tens of ns and the input pair's gate-drain
* charge carries it into the next sample. Mid-rail levels need boosted gates at 1.08 V.
* ctlb must move before ctl, else the discharge device and the follower short the node to
* ground at each edge, so ctl is phi1 inverted twice.
xmi3n phi1d phi1b vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives two small gates
xmi3p phi1d phi1b vdda vdda sg13_lv_pmos w=1u l=0.13u ; twice the nmos for equal edges
xresetfirst firstp firstn phi1d phi1b vdda vss bootsw
xresetout outp outn phi1d phi1b vdda vss bootsw
.ends
