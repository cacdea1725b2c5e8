* Far end, behavioural
.subckt far_end light pad vcc vss

* VCSEL response, about 5 GHz
eopt optin vss light vss 1
ropt optin opt 1k
copt opt vss 32f

* photodiode: 0.5 A/W, cathode at vcc
gpd vcc anode opt vss 0.5e-3
cpd anode vcc 130f

* bond wire
lwire anode wire 0.6n
rwire wire pad 2
rdamp anode pad 100
.ends far_end
