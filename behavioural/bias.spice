* Bias reference, behavioural
.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc vss

* 100 uA gives 0.89 V on the lines
rref iref vss 8.9k
e0 ib0 vss iref vss 1
e1 ib1 vss iref vss 1
e2 ib2 vss iref vss 1
e3 ib3 vss iref vss 1
e4 ib4 vss iref vss 1
e5 ib5 vss iref vss 1
e6 ib6 vss iref vss 1
e7 ib7 vss iref vss 1
.ends bias
