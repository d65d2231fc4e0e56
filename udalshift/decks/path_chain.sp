* udal-shift path_chain: three @cell@ in a chain at @corner@, clock to each capturing D.
* D toggles each period midway through the clock's low phase, so every flop output makes both edges.
* Edge 4 clocks in D = 1 (n1, n2 and n3 fall) and edge 5 clocks in D = 0 (they rise); the three
* edges before fill the chain.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@ slew=@slew@ period=@period@
.param tr='slew/0.8'
.param tsupply=50p
.param t0=200p
.param t4='t0 + 3*period'
.param t5='t0 + 4*period'
.param t6='t0 + 5*period'

* SUPPLIES
* VDD ramps up from 0 V so that the operating point is the trivial all-zero one. From a directly
* solved operating point the eol_125c chain needed tens of Newton iterations a step even with its
* inputs still, and crawled in femtosecond steps to the hung-run limit.
vdd VDD 0 pwl(0 0 {tsupply} {vdd})
vss VSS 0 0

* STIMULUS
* clock: straight ramps of full swing slew/0.8 (10% to 90% slew derate 1), high for half a period
vclk CLK 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2 - tr} {period})
vd D 0 pulse(0 {vdd} {t0 + 0.75*period} {tr} {tr} {period - tr} {2*period})

* CHAIN
xff1 @ff1@ @cell@
xff2 @ff2@ @cell@
xff3 @ff3@ @cell@

* WIRES
cn1 n1 0 @wire1@
cn2 n2 0 @wire2@
cn3 n3 0 @wire3@

.tran 1p {t6 + 10p} 0 @tmax@

* MEASURE CLOCK TO D
.meas tran ff1_ff2_fall trig v(CLK) val=@vmid@ td={t4} rise=1 targ v(n1) val=@vmid@ td={t4} fall=1
.meas tran ff2_ff3_fall trig v(CLK) val=@vmid@ td={t4} rise=1 targ v(n2) val=@vmid@ td={t4} fall=1
.meas tran ff1_ff2_rise trig v(CLK) val=@vmid@ td={t5} rise=1 targ v(n1) val=@vmid@ td={t5} rise=1
.meas tran ff2_ff3_rise trig v(CLK) val=@vmid@ td={t5} rise=1 targ v(n2) val=@vmid@ td={t5} rise=1

* RAILS BEFORE AND AFTER EACH EDGE
.meas tran n1_t4 find v(n1) at={t4}
.meas tran n2_t4 find v(n2) at={t4}
.meas tran n3_t4 find v(n3) at={t4}
.meas tran n1_t5 find v(n1) at={t5}
.meas tran n2_t5 find v(n2) at={t5}
.meas tran n3_t5 find v(n3) at={t5}
.meas tran n1_t6 find v(n1) at={t6}
.meas tran n2_t6 find v(n2) at={t6}
.meas tran n3_t6 find v(n3) at={t6}
.end
