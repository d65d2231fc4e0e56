* udal-shift delay_points: @cell@ at @corner@, @clock@ rising to @out@, every slew x load point.
* Edge 1 clocks in D = 1 (the inverting output falls), edge 2 clocks in D = 0 (it rises); both
* have the point's slew, a straight ramp of full swing slew/0.8. Between them the clock falls in
* 10 ps and stays low 190 ps while D falls, long enough for the master. Edge 1's window (tw) is
* 100 ps plus the ramp plus 8 ps per fF of load, and edge 2's (tl) 100 ps plus the ramp plus 16 ps
* per fF, so that each holds the output's whole edge on the mean-shift netlist and on check sigma's
* samples: at eol_125c, 5 ps and 92.16 fF, QN falls to 10% about 380 ps into its window of 843 ps and
* rises to 90% about 600 ps into its window of 1,580 ps, and the rise is the edge a sample's PMOS
* slows most. No supply energy is measured here (decks/arc_delay.sp does that for the power tables).
* Edge 1 waits 300 ps plus 8 ps per fF after the first edge, because a shifted netlist whose
* operating point needs source stepping loses its .nodeset and can start with the output low.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@ slew=10p cload=1f
.param tr='slew/0.8'
.param tw='100p + tr + cload*8e3'
.param ta='300p + cload*8e3'
.param tb='ta + tr + tw + 200p'
.param tl='100p + tr + cload*16e3'
.param tstop='tb + tr + tl'

vdd VDD 0 {vdd}
vss VSS 0 0
* clock: one fast edge to store D = 0, then the two measured edges
vclk @clock@ 0 pwl(0 0 20p 0 30p {vdd} 100p {vdd} 110p 0 {ta} 0 {ta+tr} {vdd} {ta+tr+tw} {vdd}
+ {ta+tr+tw+10p} 0 {tb} 0 {tb+tr} {vdd})
* data: low for the first edge, high for edge 1, low again while the clock is low before edge 2
vd @data@ 0 pwl(0 0 150p 0 160p {vdd} {ta+tr+tw+20p} {vdd} {ta+tr+tw+30p} 0)
cl @out@ 0 {cload}
xdut @ports@ @cell@

.control
set num_threads=1
* each point's figures are named by k = slew index * number of loads + load index
let k = 0
foreach s @slews@
  foreach c @loads@
    alterparam slew = $s
    alterparam cload = $c
    reset
    let tr = $s/0.8
    let tw = 100e-12 + tr + $c*8e3
    let ta = 300e-12 + $c*8e3
    let ta_end = ta + tr + tw
    let tb = ta_end + 200e-12
    let tl = 100e-12 + tr + $c*16e3
    let te = tb + tr + tl
    let tend = te - 1e-12
    tran 1p $&te 0 @tmax@
    meas tran before1_$&k find v(@out@) at=$&ta
    meas tran after1_$&k find v(@out@) at=$&ta_end
    meas tran before2_$&k find v(@out@) at=$&tb
    meas tran after2_$&k find v(@out@) at=$&tend
    meas tran cell_fall_$&k trig v(@clock@) val=@vmid@ td=$&ta rise=1 targ v(@out@) val=@vmid@ td=$&ta fall=1
    meas tran fall_transition_$&k trig v(@out@) val=@vhigh@ td=$&ta fall=1 targ v(@out@) val=@vlow@ td=$&ta fall=1
    meas tran cell_rise_$&k trig v(@clock@) val=@vmid@ td=$&tb rise=1 targ v(@out@) val=@vmid@ td=$&tb rise=1
    meas tran rise_transition_$&k trig v(@out@) val=@vlow@ td=$&tb rise=1 targ v(@out@) val=@vhigh@ td=$&tb rise=1
    let k = k + 1
  end
end
quit
.endc
.end
