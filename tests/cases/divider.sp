* Resistor divider for the runner's tests: out is half of a 0 to 1 V ramp over 10 ns.
* half_time can be measured (out reaches 0.25 V at 5 ns); never_time cannot (out stays below 0.9 V).
vin in 0 pwl(0 0 10n 1)
r1 in out 1k
r2 out 0 1k
.option klu
.control
tran 0.1n 10n
meas tran half_time when v(out)=0.25 rise=1
meas tran never_time when v(out)=0.9 rise=1
quit
.endc
.end
