* reference and feedback clock from a gate of the receiver
.subckt bench_clock OUT VSS delay=1n period=2n
vedge raw VSS pulse(0 {vdd} {delay} 30p 30p {period/2-30p} {period})
rgate raw OUT 250 $ output resistance of the driving gate
.ends bench_clock
