* udal-shift constraint trial: @cell@ at @corner@, @timing_type@ @constraint@ at offset @offset@ s.
* All inputs start low (a clean operating point); D goes to @d_init@ and the flop stores it (clock
* edge at 20 ps); D then sits at @d_before@ and makes its
* constrained edge with its 50% point @offset@ s @relation@ the 50% point of the measured clock edge.
* The trial is judged from node voltages at fixed times: the output must be past 50% toward its
* expected level by the judging time, stay there, and end within 10% of the rail.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@
.param trc='@clk_slew@/0.8'
.param trd='@d_slew@/0.8'
* measured clock edge: starts at tc0, its 50% point at tc
.param tc0=@tc0@
.param tc='tc0 + trc/2'
* constrained data edge: its 50% point at td50
.param td50=@td50@

vdd VDD 0 {vdd}
vss VSS 0 0
vclk @clock@ 0 pwl(0 0 20p 0 30p {vdd} 100p {vdd} 110p 0 {tc0} 0 {tc0+trc} {vdd})
vd @data@ 0 pwl(0 0 5p 0 15p {@d_init@*vdd} 150p {@d_init@*vdd} 160p {@d_before@*vdd}
+ {td50-trd/2} {@d_before@*vdd} {td50+trd/2} {(1-@d_before@)*vdd})
cl @out@ 0 @cload@
xdut @ports@ @cell@

.control
set num_threads=1
tran 1p @tstop@ 0 @tmax@
meas tran before find v(@out@) at=@t_before@
meas tran judged find v(@out@) at=@t_judge@
meas tran vmax max v(@out@) from=@t_judge@ to=@t_end@
meas tran vmin min v(@out@) from=@t_judge@ to=@t_end@
meas tran final find v(@out@) at=@t_end@
meas tran clock_to_out trig v(@clock@) val=@vmid@ td=@t_before@ rise=1 targ v(@out@) val=@vmid@ td=@t_before@ @out_edge@=1
quit
.endc
.end
