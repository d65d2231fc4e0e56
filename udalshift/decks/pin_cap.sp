* udal-shift pin_cap: @cell@ at @corner@, input capacitance of @pin@ as charge over swing, and the
* supply energy of its edges when the output does not switch. Inputs start low (a clean operating
* point); D goes to its first level (20 ps), a clock pulse (40 to 110 ps) stores it, the clock goes
* to its first level (150 ps); the pin then rises at 300 ps and falls at 700 ps with a straight
* ramp of @slew@ s (10% to 90%). In the clock's deck D may move at 450 ps, with the clock high, so
* that the falling clock edge opens the master latch onto a value other than the stored one.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@
.param tr='@slew@/0.8'
* levels of each input: the clock before and after its rising edge at 300 ps; D before 300 ps (d0),
* from 300 ps (d1), from 450 ps (d2) and from 700 ps (d3). A held input has all its levels equal.
.param clk0=@clk0@ clk1=@clk1@ d0=@d0@ d1=@d1@ d2=@d2@ d3=@d3@

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 40p 0 50p {vdd} 100p {vdd} 110p 0 150p 0 160p {clk0*vdd}
+ 300p {clk0*vdd} {300p+tr} {clk1*vdd} 700p {clk1*vdd} {700p+tr} {clk0*vdd})
vd D 0 pwl(0 0 20p 0 30p {d0*vdd} 300p {d0*vdd} {300p+tr} {d1*vdd} 450p {d1*vdd} {450p+tr} {d2*vdd}
+ 700p {d2*vdd} {700p+tr} {d3*vdd})
cl QN 0 @cload@
xdut @ports@ @cell@

.control
set num_threads=1
tran 1p 1100p 0 @tmax@
* charge drawn from the pin's source and from the supply over each edge's window (a source's
* current is negative while it drives current into the cell), and the output's level
meas tran q_rise integ i(v@pin@) from=@w0@ to=@w1@
meas tran q_fall integ i(v@pin@) from=@w1@ to=@w2@
meas tran qdd_rise integ i(vdd) from=@w0@ to=@w1@
meas tran qdd_fall integ i(vdd) from=@w1@ to=@w2@
meas tran out_min min v(QN) from=@w0@ to=@w2@
meas tran out_max max v(QN) from=@w0@ to=@w2@
quit
.endc
.end
