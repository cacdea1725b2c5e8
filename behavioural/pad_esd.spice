* Pad and ESD, behavioural
.subckt pad_esd pad core vcc vss
cpad pad vss 100f
rpad pad core 1
ccore core vss 50f
.ends pad_esd
