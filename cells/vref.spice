* Common-mode references
.subckt vref vdd vss vcmo vcmi

* divide by four
xr1 vdd t1 vss rppd w=0.5u l=28u b=1  $ 30 kOhm each, 10 uA at 1.2 V, one size for ratio matching
xr2 t1 vcmo vss rppd w=0.5u l=28u b=1
xr3 vcmo vcmi vss rppd w=0.5u l=28u b=1
xr4 vcmi vss vss rppd w=0.5u l=28u b=1

* decouple, 20 units each
xco1 vcmo vss cap_cmim w=7u l=7u  $ 1.5 pF against the 30 kOhm source, 45 ns
xco2 vcmo vss cap_cmim w=7u l=7u
xco3 vcmo vss cap_cmim w=7u l=7u
xco4 vcmo vss cap_cmim w=7u l=7u
xco5 vcmo vss cap_cmim w=7u l=7u
xco6 vcmo vss cap_cmim w=7u l=7u
xco7 vcmo vss cap_cmim w=7u l=7u
xco8 vcmo vss cap_cmim w=7u l=7u
xco9 vcmo vss cap_cmim w=7u l=7u
xco10 vcmo vss cap_cmim w=7u l=7u
xco11 vcmo vss cap_cmim w=7u l=7u
xco12 vcmo vss cap_cmim w=7u l=7u
xco13 vcmo vss cap_cmim w=7u l=7u
xco14 vcmo vss cap_cmim w=7u l=7u
xco15 vcmo vss cap_cmim w=7u l=7u
xco16 vcmo vss cap_cmim w=7u l=7u
xco17 vcmo vss cap_cmim w=7u l=7u
xco18 vcmo vss cap_cmim w=7u l=7u
xco19 vcmo vss cap_cmim w=7u l=7u
xco20 vcmo vss cap_cmim w=7u l=7u
xci1 vcmi vss cap_cmim w=7u l=7u  $ 1.5 pF against the 30 kOhm source, 45 ns
xci2 vcmi vss cap_cmim w=7u l=7u
xci3 vcmi vss cap_cmim w=7u l=7u
xci4 vcmi vss cap_cmim w=7u l=7u
xci5 vcmi vss cap_cmim w=7u l=7u
xci6 vcmi vss cap_cmim w=7u l=7u
xci7 vcmi vss cap_cmim w=7u l=7u
xci8 vcmi vss cap_cmim w=7u l=7u
xci9 vcmi vss cap_cmim w=7u l=7u
xci10 vcmi vss cap_cmim w=7u l=7u
xci11 vcmi vss cap_cmim w=7u l=7u
xci12 vcmi vss cap_cmim w=7u l=7u
xci13 vcmi vss cap_cmim w=7u l=7u
xci14 vcmi vss cap_cmim w=7u l=7u
xci15 vcmi vss cap_cmim w=7u l=7u
xci16 vcmi vss cap_cmim w=7u l=7u
xci17 vcmi vss cap_cmim w=7u l=7u
xci18 vcmi vss cap_cmim w=7u l=7u
xci19 vcmi vss cap_cmim w=7u l=7u
xci20 vcmi vss cap_cmim w=7u l=7u
.ends vref
