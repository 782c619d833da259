* Electrodes, reference current and converter load shared by the benches

* electrode and its wire, one per input
.subckt electrodes sp sn inp inn
rep sp inp 10k noisy=0
cep inp 0 10p
ren sn inn 10k noisy=0
cen inn 0 10p
.ends electrodes

* chip bias distribution feeding iref
.subckt reference iref
ir 0 iref dc 1u
rr iref 0 10meg
cr iref 0 0.5p
.ends reference

* converter input
.subckt load outp outn
clp outp 0 10p
cln outn 0 10p
.ends load
