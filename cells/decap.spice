.subckt decap vdda vddd vss
* local supply decoupling, 4 pF on each supply
* The series rppd damps the resonance with the package inductance. Six stages in parallel give
* 24 pF behind 6.5 ohm, which is sqrt(l/c) for 1 nH; at 10 ohm each the supplies rang near 1 GHz on
* every clock edge.
xca1 vdda ra cap_cmim w=36.5u l=36.5u
xca2 vdda ra cap_cmim w=36.5u l=36.5u
xra ra vss vss rppd w=20u l=2.7u b=0 ; 39 ohm
xcd1 vddd rd cap_cmim w=36.5u l=36.5u
xcd2 vddd rd cap_cmim w=36.5u l=36.5u
xrd rd vss vss rppd w=20u l=2.7u b=0 ; 39 ohm
.ends
