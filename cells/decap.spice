.subckt decap vdda vddd vss
* local supply decoupling, 4 pF on each supply
* The series rppd damps the resonance with the package inductance.
xca1 vdda ra cap_cmim w=36.5u l=36.5u
xca2 vdda ra cap_cmim w=36.5u l=36.5u
xra ra vss vss rppd w=20u l=0.5u b=0 ; 10 ohm, below the 16 ohm of sqrt(l/c) for 1 nH on 4 pF
xcd1 vddd rd cap_cmim w=36.5u l=36.5u
xcd2 vddd rd cap_cmim w=36.5u l=36.5u
xrd rd vss vss rppd w=20u l=0.5u b=0
.ends
