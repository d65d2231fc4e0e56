* gate voltage of @model@ at which |Id| reaches @current@ A, found by bisection at one drain voltage
.include @models@
.temp @temp@
.option klu

* SUPPLIES
vd d 0 @drain@
vg g 0 0

* DEVICE
N1 d g 0 0 @model@ L=20n nfin=@nfin@

* ANALYSIS
.control
set num_threads=1
set numdgt=12

* Keep the bracket in shell variables, because every op opens a new plot and the vectors of the
* last one are out of reach.
set low = 0
set high = @limit@
repeat @halvings@
  let middle = ($low + $high) / 2
  let gate = @gate_sign@ * middle
  alter vg dc = $&gate
  op
  let magnitude = abs(i(vd))
  if magnitude >= @current@
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end

* the bracket's centre as |Vgs|
let vth = ($low + $high) / 2
let width = $high - $low
print vth width
quit
.endc
.end
