* udal-shift leakage states of @cell@ at @corner@
* Each state's node voltages at 3 ns seed the operating point of decks/leakage_op.sp, because some
* inner nodes of a stack settle far later than a transient can run.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@ clk=0 d=0 q=0

vdd VDD 0 {vdd}
vss VSS 0 0
* D to the value to store, a clock edge, then CLK and D to the state's levels
vclk @clock@ 0 pwl(0 0 100p 0 110p {vdd} 200p {vdd} 210p {clk*vdd})
vd @data@ 0 pwl(0 0 50p 0 60p {q*vdd} 250p {q*vdd} 260p {d*vdd})
xdut @ports@ @cell@

.control
set num_threads=1
* state s = 4*clk + 2*d + q
foreach s 0 1 2 3 4 5 6 7
  let st = $s
  let clk = floor(st/4)
  let d = floor((st - 4*clk)/2)
  let q = st - 4*clk - 2*d
  alterparam clk = $&clk
  alterparam d = $&d
  alterparam q = $&q
  reset
  tran 1p 3n 0 @tmax@
  meas tran out_$s find v(@out@) at=2.9n
  wrnodev state_{$s}.ns
end
* the node voltages of every state, in order (each file starts with a comment line)
shell cat state_0.ns state_1.ns state_2.ns state_3.ns state_4.ns state_5.ns state_6.ns state_7.ns
quit
.endc
.end
