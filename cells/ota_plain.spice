.subckt ota_plain inp inn outp outn refp refn ib phi1 phi2 vdda vss

* bias and tail
xmbias ib ib vdda vdda sg13_lv_pmos w=5u l=0.25u ng=1 ; 2 uA/um at 10 uA, as in ota_cal
xmtail tail ib vdda vdda sg13_lv_pmos w=5u l=0.25u ng=1 ; 1x for 10 uA, same density as the diode

* input stage
xminp firstp inp tail tail sg13_lv_pmos w=10u l=0.18u ng=2 ; 0.5 uA/um for weak inversion, 0.3 cu of input load
xminn firstn inn tail tail sg13_lv_pmos w=10u l=0.18u ng=2 ; matches xminp
xmloadp firstp mid vss vss sg13_lv_nmos w=1.3u l=0.18u ng=1 ; 4 uA/um as in ota_cal, its vgs biases the output devices
xmloadn firstn mid vss vss sg13_lv_nmos w=1.3u l=0.18u ng=1 ; matches xmloadp
xrmidp firstp mid vss rppd w=0.5u l=270u b=0 ; 140 kohm, the first-stage gain at a sixth of the current
xrmidn firstn mid vss rppd w=0.5u l=270u b=0 ; matches xrmidp

* output stage
xmoutp outp firstp vss vss sg13_lv_nmos w=1.8u l=0.18u ng=1 ; 1.4x the load device with its higher vds gives 10 uA
xmoutn outn firstn vss vss sg13_lv_nmos w=1.8u l=0.18u ng=1 ; matches xmoutp
xmsrcp outp cmfb vdda vdda sg13_lv_pmos w=5u l=0.25u ng=1 ; 1x the bias diode
xmsrcn outn cmfb vdda vdda sg13_lv_pmos w=5u l=0.25u ng=1 ; matches xmsrcp

* miller compensation
xrzp firstp zp vss rppd w=0.5u l=12u b=0 ; about 6 kohm, near 1/gm of xmoutp
xrzn firstn zn vss rppd w=0.5u l=12u b=0 ; matches xrzp
xccp zp outp cap_cmim w=9u l=9u ; 120 fF for about 45 MHz crossover
xccn zn outn cap_cmim w=9u l=9u ; matches xccp

* common-mode sense and refresh
* The refresh caps charge from refp (p side) and refn (n side) to the ib diode, whose mean is the
* ladder's vcm. Charged from vcm itself they drew about 1 fC a period from its 10 kohm tap for each
* mV of output common mode off vcm.
xcsp outp cmfb cap_cmim w=2.5u l=2.5u ; 10 fF against a 0.15 pF load
xcsn outn cmfb cap_cmim w=2.5u l=2.5u ; matches xcsp
xcrp topp botp cap_cmim w=2.5u l=2.5u ; equal to xcsp, corrects half the error per cycle
xcrn topn botn cap_cmim w=2.5u l=2.5u ; matches xcrp
* phase inverters
* the refresh switches pass 0.4 to 0.8 V, which a lone nmos on a 1.08 V phase
* cannot do at slow, so they are transmission gates and their pmos halves take
* phases inverted here on vdda
xmi1n phi1b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives four small gates
xmi1p phi1b phi1 vdda vdda sg13_lv_pmos w=1u l=0.13u ; twice the nmos for equal edges
xmi2n phi2b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives four small gates
xmi2p phi2b phi2 vdda vdda sg13_lv_pmos w=1u l=0.13u ; twice the nmos for equal edges

* refresh switches, positive side
xsa1n topp phi2 outp vss sg13_lv_nmos w=0.5u l=0.13u ; minimum size, 30 fF needs no speed
xsa1p topp phi2b outp vdda sg13_lv_pmos w=1u l=0.13u ; twice the nmos to balance injection
xsa2n botp phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ; minimum size
xsa2p botp phi2b cmfb vdda sg13_lv_pmos w=1u l=0.13u ; twice the nmos
xsa3n topp phi1 refp vss sg13_lv_nmos w=0.5u l=0.13u ; minimum size
xsa3p topp phi1b refp vdda sg13_lv_pmos w=1u l=0.13u ; twice the nmos
xsa4n botp phi1 ib vss sg13_lv_nmos w=0.5u l=0.13u ; minimum size
xsa4p botp phi1b ib vdda sg13_lv_pmos w=1u l=0.13u ; twice the nmos

* refresh switches, negative side
xsb1n topn phi2 outn vss sg13_lv_nmos w=0.5u l=0.13u ; as xsa1n
xsb1p topn phi2b outn vdda sg13_lv_pmos w=1u l=0.13u ; as xsa1p
xsb2n botn phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ; as xsa2n
xsb2p botn phi2b cmfb vdda sg13_lv_pmos w=1u l=0.13u ; as xsa2p
xsb3n topn phi1 refn vss sg13_lv_nmos w=0.5u l=0.13u ; as xsa3n
xsb3p topn phi1b refn vdda sg13_lv_pmos w=1u l=0.13u ; as xsa3p
xsb4n botn phi1 ib vss sg13_lv_nmos w=0.5u l=0.13u ; as xsa4n
xsb4p botn phi1b ib vdda sg13_lv_pmos w=1u l=0.13u ; as xsa4p
.ends
