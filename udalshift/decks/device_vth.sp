* udal-shift constant-current Vth of @model@, @nfin@ fins, L = @length@, at @temp@ C
.include @models@
.temp @temp@
.option method=gear klu

* drain at |Vds| = @vds@ V, gate swept, at the polarity's sign (@sign@)
vd d 0 {@sign@ * @vds@}
vg g 0 0
vsh g g_sh DC @gate_shift@
N1 d g_sh 0 0 @model@ L=@length@ nfin=@nfin@

.control
set num_threads=1
save i(vd) v(g)
dc vg 0 @vgs_stop@ @vgs_step@

* |Id| into the drain, and every point of the sweep
let id = -(@sign@) * i(vd)
let vgs = v(g)
let points = length(id)
let last = points - 1
let last_vgs = vgs[last]
echo "points = $&points"
echo "last_vgs = $&last_vgs"
let k = 0
while k < points
  let a = id[k]
  echo "id_$&k = $&a"
  let k = k + 1
end
quit
.endc
.end
