* udal-shift arc_delay: @cell@ at @corner@, @clock@ rising to @out@, every slew x load point.
* Edge 1 clocks in D = 1 (the inverting output falls), edge 2 clocks in D = 0 (it rises); both
* clock edges have the point's slew.
* A straight input ramp of full swing slew/0.8 (10% to 90% thresholds, slew derate 1).
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@ slew=10p cload=1f
.param tr='slew/0.8'
.param tw='200p + tr + cload*1.2e4'
.param ta=300p
.param tb='ta + 2*tr + 2*tw'
.param tstop='tb + tr + tw'

vdd VDD 0 {vdd}
vss VSS 0 0
* clock: one fast edge to store D = 0, then the two measured edges
vclk @clock@ 0 pwl(0 0 20p 0 30p {vdd} 100p {vdd} 110p 0 {ta} 0 {ta+tr} {vdd} {ta+tr+tw} {vdd}
+ {ta+2*tr+tw} 0 {tb} 0 {tb+tr} {vdd})
* data: low for the first edge, high for edge 1, low again for edge 2 (it falls while the clock is
* low, outside both measured windows)
vd @data@ 0 pwl(0 0 150p 0 160p {vdd} {ta+2*tr+1.5*tw} {vdd} {ta+2*tr+1.5*tw+10p} 0)
cl @out@ 0 {cload}
xdut @ports@ @cell@

.control
set num_threads=1
* each point's figures are named by k = slew index * number of loads + load index; q1 and q2 are
* the supply charge over each measured edge's window, w1 and w2 the windows' lengths
let k = 0
foreach s @slews@
  foreach c @loads@
    alterparam slew = $s
    alterparam cload = $c
    reset
    let tr = $s/0.8
    let tw = 200e-12 + tr + $c*1.2e4
    let ta = 300e-12
    let tb = ta + 2*tr + 2*tw
    let te = tb + tr + tw
    let tend = te - 1e-12
    let ta_end = ta + tr + tw
    tran 1p $&te 0 @tmax@
    meas tran before1_$&k find v(@out@) at=$&ta
    meas tran after1_$&k find v(@out@) at=$&ta_end
    meas tran before2_$&k find v(@out@) at=$&tb
    meas tran after2_$&k find v(@out@) at=$&tend
    meas tran q1_$&k integ i(vdd) from=$&ta to=$&ta_end
    meas tran q2_$&k integ i(vdd) from=$&tb to=$&tend
    let w1 = ta_end - ta
    let w2 = tend - tb
    echo "w1_$&k = $&w1"
    echo "w2_$&k = $&w2"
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
