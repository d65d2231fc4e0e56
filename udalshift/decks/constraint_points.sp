* udal-shift constraint points: @cell@ at @corner@, clock-to-@out@ at a list of D offsets, one
* transient each. The stimulus is decks/constraint.sp's: all inputs start low, D goes to d_init and
* the flop stores it (clock edge at 20 ps), D then sits at d_before and makes its constrained edge
* with its 50% point at td50; the measured clock edge starts at tc0. Each trial sets these by
* alterparam from the lists below, element k for trial k.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@ trc=10p trd=10p tc0=300p td50=250p d_init=0 d_before=0

vdd VDD 0 {vdd}
vss VSS 0 0
vclk @clock@ 0 pwl(0 0 20p 0 30p {vdd} 100p {vdd} 110p 0 {tc0} 0 {tc0+trc} {vdd})
vd @data@ 0 pwl(0 0 5p 0 15p {d_init*vdd} 150p {d_init*vdd} 160p {d_before*vdd}
+ {td50-trd/2} {d_before*vdd} {td50+trd/2} {(1-d_before)*vdd})
cl @out@ 0 @cload@
xdut @ports@ @cell@

.control
set num_threads=1
* per trial: clock and data ramps (full swing, slew/0.8), clock edge start, data 50% point, the
* stored and the pre-edge level of D, and the stop time (all in s); each list ends with an unused 0,
* so that a list of one trial is still a vector
compose trcs values @trcs@
compose trds values @trds@
compose tc0s values @tc0s@
compose td50s values @td50s@
compose d_inits values @d_inits@
compose d_befores values @d_befores@
compose tstops values @tstops@
* before_k is the output at the clock edge's start, final_k 10 ps before the stop time,
* clock_to_out_k from the clock's 50% point to the output's first 50% crossing after the edge's start
let n = @count@
let k = 0
while k < n
  let a = trcs[k]
  alterparam trc = $&a
  let a = trds[k]
  alterparam trd = $&a
  let a = tc0s[k]
  alterparam tc0 = $&a
  let a = td50s[k]
  alterparam td50 = $&a
  let a = d_inits[k]
  alterparam d_init = $&a
  let a = d_befores[k]
  alterparam d_before = $&a
  reset
  let ts = tstops[k]
  let tb = tc0s[k]
  let te = ts - 10e-12
  tran 1p $&ts 0 @tmax@
  meas tran before_$&k find v(@out@) at=$&tb
  meas tran final_$&k find v(@out@) at=$&te
  meas tran clock_to_out_$&k trig v(@clock@) val=@vmid@ td=$&tb rise=1 targ v(@out@) val=@vmid@ td=$&tb cross=1
  let k = k + 1
end
quit
.endc
.end
