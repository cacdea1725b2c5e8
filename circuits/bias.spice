* Bias reference
.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc vss
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* reference device and beta helper
xqref cref line eref vss npn13G2 Nx=1 selft=0           ; unit device, 100 uA like every 1k-degenerated tail
xrref eref vss vss rppd w=1u l=3.5u b=0          ; 1 kohm, 0.1 V drop sets the line's mirror law
xqhelp chelp iref line vss npn13G2 Nx=1 selft=0         ; beta helper, carries the tails' base current

* breakdown protection
* Both devices would see VCE near 1.6 V, above BVCEO, so a cascode and a diode split the drop.
xqcasc iref casc cref vss npn13G2 Nx=1 selft=0          ; cascode, leaves about 0.75 V on the reference
xrtop vcc casc vss rhigh w=0.5u l=18u b=0        ; upper divider leg, about 50 kohm
xrbottom casc vss vss rhigh w=0.5u l=36u b=0     ; lower leg puts the cascode base near 0.66 VCC
xqdiode vcc vcc chelp vss npn13G2 Nx=1 selft=0          ; one VBE off the helper's collector
xrbleed line vss vss rppd w=0.5u l=8.5u b=0      ; about 4.3 kohm, 220 uA keeps the helper fast
xcline line vss cap_cmim w=20u l=20u             ; 0.6 pF, holds the line against kickback

* isolated outputs, one per block group
xr0 line ib0 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 0
xr1 line ib1 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 1
xr2 line ib2 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 2
xr3 line ib3 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 3
xr4 line ib4 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 4
xr5 line ib5 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 5
xr6 line ib6 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 6
xr7 line ib7 vss rppd w=2u l=0.5u b=0            ; about 100 ohm, isolates group 7
xc0 ib0 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
xc1 ib1 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
xc2 ib2 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
xc3 ib3 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
xc4 ib4 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
xc5 ib5 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
xc6 ib6 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
xc7 ib7 vss cap_cmim w=15u l=15u                 ; 0.35 pF local decoupling
.ends bias
