.subckt cmp inp inn thp thn latch outp outn vdda vss

* tail
xtail tail latch vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; wide so the pairs, not the switch, set the speed at ss

* signal and threshold pairs
xsigp drain_p inp tail vss sg13_lv_nmos w=2u l=0.4u ng=2 ; 0.8 um2 a gate for pelgrom matching
xsign drain_n inn tail vss sg13_lv_nmos w=2u l=0.4u ng=2 ; matches xsigp
xthp drain_n thp tail vss sg13_lv_nmos w=2u l=0.4u ng=2 ; equal to the signal pair so the threshold tracks over corners
xthn drain_p thn tail vss sg13_lv_nmos w=2u l=0.4u ng=2 ; equal to the signal pair

* regeneration
xlatp set_n clear_n drain_p vss sg13_lv_nmos w=1u l=0.3u ; longer than minimum to trim its share of offset
xlatn clear_n set_n drain_n vss sg13_lv_nmos w=1u l=0.3u ; matches xlatp
xloadp set_n clear_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ; wider gave no speed at ss, only current
xloadn clear_n set_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ; matches xloadp

* precharge
* the pair drains are precharged too, else the last decision leaks into the next one.
xpreop set_n latch vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; minimum, there are ns to recharge
xpreon clear_n latch vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; minimum
xpredp drain_p latch vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; minimum
xpredn drain_n latch vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; minimum

* buffers
* the latch nodes drive only these inverters, whose outputs start low whatever is held.
* driving the outputs from set_n directly made its load depend on the held state (2 to 5 mV of hysteresis).
xsetip set set_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ; small load on the latch node
xsetin set set_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak pull-down keeps the trip point low
xclrip clear clear_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ; matches xsetip
xclrin clear clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; matches xsetin
xraisepu raise_p set vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; minimum, drives one gate
xraisepd raise_p set vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xraisenu raise_n clear vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; minimum
xraisend raise_n clear vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum

* output drivers
xdrvpu outp raise_p vdda vdda sg13_lv_pmos w=0.6u l=0.13u ; one gate load within 0.1 ns
xdrvpd outp clear vss vss sg13_lv_nmos w=0.4u l=0.13u ; one gate load within 0.1 ns
xdrvnu outn raise_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ; matches xdrvpu
xdrvnd outn set vss vss sg13_lv_nmos w=0.4u l=0.13u ; matches xdrvpd

* keeper
xkeeppu outp outn vdda vdda sg13_lv_pmos w=0.3u l=0.4u ; weak so the drivers win
xkeeppd outp outn vss vss sg13_lv_nmos w=0.3u l=0.4u ; weak so the drivers win
xkeepnu outn outp vdda vdda sg13_lv_pmos w=0.3u l=0.4u ; weak
xkeepnd outn outp vss vss sg13_lv_nmos w=0.3u l=0.4u ; weak

.ends cmp
