* udal-shift pin_cap: @cell@ at @corner@, input capacitance of @pin@ as charge over swing.
* Inputs start low (a clean operating point) and move to their held levels by 40 ps; the pin then
* rises at 200 ps and falls at 600 ps with a straight ramp of @slew@ s (10% to 90%).
.include @models@
.include @netlist@
.temp @temp@
.option reltol=1e-4 method=gear

.param vdd=@vdd@
.param tr='@slew@/0.8'
* levels of each input before and after the edges: a held input has both equal
.param clk0=@clk0@ clk1=@clk1@ d0=@d0@ d1=@d1@

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 20p 0 30p {clk0*vdd} 200p {clk0*vdd} {200p+tr} {clk1*vdd} 600p {clk1*vdd} {600p+tr} {clk0*vdd})
vd D 0 pwl(0 0 20p 0 30p {d0*vdd} 200p {d0*vdd} {200p+tr} {d1*vdd} 600p {d1*vdd} {600p+tr} {d0*vdd})
cl QN 0 @cload@
xdut @ports@ @cell@

.control
set num_threads=1
tran 1p 1000p 0 @tmax@
* charge drawn from the pin's source on each edge (the source's current is negative while it
* charges the pin)
meas tran q_rise integ i(v@pin@) from=150p to=550p
meas tran q_fall integ i(v@pin@) from=550p to=999p
quit
.endc
.end
