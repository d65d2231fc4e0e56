* clock_fall_energy: @cell@ at @corner@, supply energy of one falling @clock@ edge after a rising edge
* that stores @d0@ and a move of @data@ to @d1@ while the clock is high (no move when d1 = d0)
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@ d0=@d0@ d1=@d1@
.param tr='@slew@/0.8'
* the rising edge, D's move and the measured falling edge
.param t0=300p t1=450p t2=700p

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* D settles at d0, the clock rises (5 ps ramp) and stores it, D moves to d1 (5 ps ramp) with the
* clock high, then the clock falls with a straight ramp of @slew@ s (10% to 90%)
vclk @clock@ 0 pwl(0 0 {t0} 0 {t0+5p} {vdd} {t2} {vdd} {t2+tr} 0)
vd @data@ 0 pwl(0 0 20p 0 30p {d0*vdd} {t1} {d0*vdd} {t1+5p} {d1*vdd})

* cell and load
xdut @ports@ @cell@
cl @out@ 0 @cload@

.control
set num_threads=1
let t1 = 450e-12
let t2 = 700e-12
* the falling edge's 50% point, and a window from 25 ps before it to 200 ps after
let tm = t2 + @slew@/0.8/2
let ta = tm - 25e-12
let tb = tm + 200e-12
tran 1p $&tb 0 @tmax@

* output levels, the edge's supply charge, and the leakage current before the edge (D settled)
meas tran out_before find v(@out@) at=$&ta
meas tran out_after find v(@out@) at=$&tb
meas tran q_edge integ i(vdd) from=$&ta to=$&tb
let tl = t1 + 100e-12
meas tran i_quiet avg i(vdd) from=$&tl to=$&ta
let window = tb - ta
echo "window = $&window"
quit
.endc
.end
