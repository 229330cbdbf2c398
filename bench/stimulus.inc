* reference and feedback clock from a gate of the receiver, its first edge at delay less lead
.subckt bench_clock OUT VSS delay=1n period=2n lead=0
vedge raw VSS pulse(0 {vdd} {delay-lead} 30p 30p {period/2-30p} {period})
rgate raw OUT 250 $ output resistance of the driving gate
.ends bench_clock

* static or stepped control pin from the same kind of gate
.subckt bench_pin OUT VSS level=1 at=1 from=0
vlevel raw VSS pwl(0 {from*vdd} {at} {from*vdd} {at+30p} {level*vdd})
rgate raw OUT 250 $ output resistance of the driving gate
.ends bench_pin
