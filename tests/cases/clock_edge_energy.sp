* clock_edge_energy: @cell@ at @corner@, supply energy of one rising @clock@ edge (D from @d0@ to @d1@)
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@ d0=@d0@ d1=@d1@
.param tr='@slew@/0.8'
.param t0=500p

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* a clock pulse stores d0, D moves to d1 while the clock is low, then the measured edge
vclk @clock@ 0 pwl(0 0 40p 0 50p {vdd} 100p {vdd} 110p 0 {t0} 0 {t0+tr} {vdd})
vd @data@ 0 pwl(0 0 20p 0 30p {d0*vdd} 200p {d0*vdd} 210p {d1*vdd})

* cell and load
xdut @ports@ @cell@
cl @out@ 0 @cload@

.control
set num_threads=1
let t0 = 500e-12
let te = t0 + @slew@/0.8 + 300e-12 + @cload@*2e4
let tq = te + 200e-12
tran 1p $&tq 0 @tmax@

* output levels, the edge's supply charge, and the leakage current after it settles
meas tran out_before find v(@out@) at=$&t0
meas tran out_after find v(@out@) at=$&te
meas tran q_edge integ i(vdd) from=$&t0 to=$&te
meas tran i_quiet avg i(vdd) from=$&te to=$&tq
let window = te - t0
echo "window = $&window"
quit
.endc
.end
